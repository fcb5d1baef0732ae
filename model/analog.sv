// Real-number model of the analog channel

`timescale 1ns / 1ps

module analog (
    input  logic clk,
    input  logic compare_clk,
    input  logic fire_reset,
    input  logic rst_b,
    input  real  analyte_a,
    input  real  vset_v,
    input  real  sol_v,
    output logic fire,
    output real  z_v,
    output real  we_v,
    output real  electrode_a
);

    // block figures, overridden by plusargs from the extraction
    real capacitance_f = 20e-12;
    real gain = 1.0;
    real offset_a = 0.0;
    real leakage_a = 0.0;
    real reset_v = 1.3;
    real recovery_s = 0.0;
    real trip_v = 0.8;
    real delay_ns = 5.0;
    real electrode_offset_v = 0.0;

    // Randles cell
    real ci_f = 10e-9;
    real rct_ohm = 100e9;

    real capacitor_v;
    real last_ns;

    // electrode charge since time zero, read by the benches
    real charge_c = 0.0;
    logic switch_open;

    initial begin
        void'($value$plusargs("capacitance_f=%g", capacitance_f));
        void'($value$plusargs("gain=%g", gain));
        void'($value$plusargs("offset_a=%g", offset_a));
        void'($value$plusargs("leakage_a=%g", leakage_a));
        void'($value$plusargs("reset_v=%g", reset_v));
        void'($value$plusargs("recovery_s=%g", recovery_s));
        void'($value$plusargs("trip_v=%g", trip_v));
        void'($value$plusargs("delay_ns=%g", delay_ns));
        void'($value$plusargs("electrode_offset_v=%g", electrode_offset_v));
        void'($value$plusargs("ci_f=%g", ci_f));
        void'($value$plusargs("rct_ohm=%g", rct_ohm));

        // start polarised, with the switch closed
        fire = 1'b0;
        switch_open = 1'b0;
        z_v = reset_v;
        electrode_a = 0.0;
        #0;
        we_v = vset_v + electrode_offset_v;
        capacitor_v = we_v - sol_v;
        last_ns = $realtime;
    end

    // advance the electrode and the capacitor node to now
    task automatic advance();
        real step_s;
        real target_v;
        real demand_c;
        step_s = ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        if (step_s <= 0.0)
            return;

        // The pass device sources current only. When holding WE would need a negative
        // current, it cuts off and the cell discharges Ci on its own.
        target_v = vset_v + electrode_offset_v - sol_v;
        demand_c = ci_f * (target_v - capacitor_v) + (analyte_a + capacitor_v / rct_ohm) * step_s;
        if (demand_c >= 0.0) begin
            electrode_a = demand_c / step_s;
            capacitor_v = target_v;
        end else begin
            electrode_a = 0.0;
            capacitor_v = capacitor_v - (analyte_a + capacitor_v / rct_ohm) * step_s / ci_f;
        end
        we_v = sol_v + capacitor_v;
        charge_c = charge_c + electrode_a * step_s;

        if (switch_open)
            z_v = z_v - (gain * electrode_a + offset_a + leakage_a) * step_s / capacitance_f;
        else
            z_v = reset_v;
    endtask

    // step at the falling edge of the free clock and at each switch change
    // The free clock keeps charge_c current while the comparator's clock is stopped.
    always @(negedge clk)
        advance();

    // The loop's recovery from the closing edge's kick draws the current of recovery_s less
    // out of Z, so the ramp starts above the reset level.
    always @(rst_b) begin
        advance();
        switch_open = rst_b;
        if (rst_b)
            z_v = reset_v + gain * electrode_a * recovery_s / capacitance_f;
    end

    // decide on the rising edge of the comparator's clock
    // The SR latch holds the decision through the low phase, and RESET clears it and holds it
    // low. A decision taken while RESET is high is lost.
    always @(posedge compare_clk) begin
        logic decision;
        advance();
        decision = z_v < trip_v;
        #(delay_ns);
        fire = decision && fire_reset !== 1'b1;
    end

    always @(posedge fire_reset)
        fire = 1'b0;

endmodule
