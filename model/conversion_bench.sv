// Conversion bench of the model

`timescale 1ns / 1ps

module conversion_bench;

    localparam real HALF_PERIOD_NS = 250.0;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    logic rst_b;
    logic compare_clk;
    logic fire_reset;
    logic fire;
    logic [14:0] count;
    logic ovf;
    logic ovr;
    logic valid;
    real analyte_a = 0.0;
    real vset_v = 0.5;
    real sol_v = 0.0;
    real z_v;
    real we_v;
    real electrode_a;

    // sweep and probe settings
    real first_a = 1e-9;
    real last_a = 100e-9;
    integer points = 21;
    integer conversions = 2;
    real probe_v = 0.0;
    real probe_hz = 10.0;
    integer periods = 2;
    real settle_s = 10e-3;

    analog channel_analog (
        .clk(clk), .compare_clk(compare_clk), .fire_reset(fire_reset), .rst_b(rst_b),
        .analyte_a(analyte_a), .vset_v(vset_v), .sol_v(sol_v), .fire(fire), .z_v(z_v),
        .we_v(we_v), .electrode_a(electrode_a)
    );

    control channel_control (
        .clk(clk), .reset_n(reset_n), .fire(fire), .rst_b(rst_b), .compare_clk(compare_clk),
        .fire_reset(fire_reset), .count(count), .ovf(ovf), .ovr(ovr), .valid(valid)
    );

    // 2 MHz clock, first rising edge at 250 ns
    always #(HALF_PERIOD_NS) clk = ~clk;

    // drive the solution node
    always @(clk)
        sol_v = probe_v * $sin(2.0 * PI * probe_hz * $realtime * 1e-9);

    // wait for the next transfer, seen as VALID on CLK falling
    task automatic next_transfer(output real when_ns, output real charge_c);
        do
            @(negedge clk);
        while (!valid);
        when_ns = $realtime;
        charge_c = channel_analog.charge_c;
        if (ovf || ovr)
            $display("conversion flagged: ovf %0d ovr %0d count %0d", ovf, ovr, count);
    endtask

    // convert a steady current, and print the count of the last conversion
    // The electrode current is the mean over that conversion, from the model's charge.
    task automatic convert(input real current_a);
        real start_ns, end_ns, start_c, end_c;
        reset_n = 1'b0;
        analyte_a = current_a;
        repeat (4) @(negedge clk);
        #(HALF_PERIOD_NS / 2) reset_n = 1'b1;
        start_ns = $realtime;
        start_c = channel_analog.charge_c;
        for (int k = 1; k < conversions; k++)
            next_transfer(start_ns, start_c);
        next_transfer(end_ns, end_c);
        $display("point %0.9e %0d %0.9e", current_a, count,
                 (end_c - start_c) / ((end_ns - start_ns) * 1e-9));
    endtask

    // count conversions over whole probe periods
    task automatic probe(input real current_a);
        real start_ns, end_ns, start_c, end_c;
        integer transfers;
        reset_n = 1'b0;
        analyte_a = current_a;
        repeat (4) @(negedge clk);
        #(HALF_PERIOD_NS / 2) reset_n = 1'b1;
        #(settle_s * 1e9);
        start_ns = $realtime;
        start_c = channel_analog.charge_c;
        transfers = 0;
        fork
            forever begin
                @(negedge clk);
                if (valid)
                    transfers++;
            end
            #(periods / probe_hz * 1e9);
        join_any
        disable fork;
        end_ns = $realtime;
        end_c = channel_analog.charge_c;
        $display("probe %0d %0.9e %0.9e", transfers, (end_ns - start_ns) * 1e-9, end_c - start_c);
    endtask

    initial begin
        real current_a;
        void'($value$plusargs("first_a=%g", first_a));
        void'($value$plusargs("last_a=%g", last_a));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("probe_v=%g", probe_v));
        void'($value$plusargs("probe_hz=%g", probe_hz));
        void'($value$plusargs("periods=%d", periods));
        void'($value$plusargs("settle_s=%g", settle_s));

        if ($test$plusargs("probe")) begin
            current_a = first_a;
            probe(current_a);
        end else begin
            for (int k = 0; k < points; k++) begin
                current_a = first_a * (last_a / first_a) ** (real'(k) / (points > 1 ? points - 1 : 1));
                convert(current_a);
            end
        end
        $display("done");
        $finish;
    end

endmodule
