// Conversion control around the analog model

`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 500.0;
    localparam int FULL_COUNT = 32767;
    localparam int LEAST_COUNT = 153;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        fire;
    logic        rst_b;
    logic        compare_clk;
    logic        fire_reset;
    logic [14:0] count;
    logic        ovf;
    logic        ovr;
    logic        valid;

    real analyte_a = 100e-9;
    real vset_v = 0.5;
    real sol_v = 0.0;
    real z_v;
    real we_v;
    real electrode_a;

    int failures = 0;

    int  ovr_counts[4] = '{152, 153, 183, 230};
    real runt_offsets_ns[6] = '{2.0, 1.0, 0.01, 0.0, -0.01, -1.0};

    control dut (
        .clk(clk), .reset_n(reset_n), .fire(fire), .rst_b(rst_b), .compare_clk(compare_clk),
        .fire_reset(fire_reset), .count(count), .ovf(ovf), .ovr(ovr), .valid(valid)
    );

    analog model (
        .clk(clk), .compare_clk(compare_clk), .fire_reset(fire_reset), .rst_b(rst_b),
        .analyte_a(analyte_a), .vset_v(vset_v), .sol_v(sol_v), .fire(fire), .z_v(z_v), .we_v(we_v),
        .electrode_a(electrode_a)
    );

    // run the 2 MHz clock
    initial begin
        #(PERIOD_NS / 2);
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1e3, message);
    endtask

    // expected count from the model's equation and parameters
    // Z leaves VRST when RST_B rises and is compared on each rising edge, half a clock after
    // every falling edge. The decision is taken on the next falling edge, and the reset clock
    // is the first period, so N = round((C (VRST - VCMP) + g Ie trec) / (I T)) + 2.
    function automatic int expected_count(input real analyte, input real vset);
        real electrode;
        real current;
        real periods;
        electrode = analyte + (vset + model.electrode_offset_v - sol_v) / model.rct_ohm;
        current = model.gain * electrode + model.offset_a + model.leakage_a;
        if (current <= 0.0)
            return FULL_COUNT;
        periods = (model.capacitance_f * (model.reset_v - model.trip_v)
                   + model.gain * electrode * model.recovery_s) / (current * PERIOD_NS * 1e-9);
        if (periods + 2.0 >= FULL_COUNT)
            return FULL_COUNT;
        return $rtoi($floor(periods + 0.5)) + 2;
    endfunction

    // track reset pulses and transfers
    realtime release_ns = -1.0;
    realtime fall_ns = -1.0;
    realtime start_ns = -1.0;
    realtime valid_rise_ns = -1.0;
    int transfers = 0;
    int strobes = 0;

    int      result_count[$];
    bit      result_ovf[$];
    bit      result_ovr[$];
    realtime result_start_ns[$];
    realtime result_end_ns[$];

    always @(posedge rst_b) begin
        if (reset_n === 1'b1 && fall_ns >= 0.0) begin
            if ($realtime - fall_ns < PERIOD_NS - 2.0 || $realtime - fall_ns > PERIOD_NS + 2.0)
                fail($sformatf("RST_B low for %0.1f ns", $realtime - fall_ns));
        end
        release_ns = $realtime;
    end

    always @(negedge rst_b) begin
        if (reset_n === 1'b1) begin
            transfers++;
            start_ns = release_ns;
            fall_ns = $realtime;
        end else begin
            fall_ns = -1.0;
        end
    end

    // check every strobe and read the result
    always @(posedge valid) begin
        realtime rise_ns;
        rise_ns = $realtime;
        valid_rise_ns = rise_ns;
        strobes++;
        if (fall_ns < 0.0 || rise_ns - fall_ns > PERIOD_NS)
            fail("VALID rose with no transfer in the clock before");
        #10;
        result_count.push_back(count);
        result_ovf.push_back(ovf);
        result_ovr.push_back(ovr);
        result_start_ns.push_back(start_ns);
        result_end_ns.push_back(fall_ns);
        @(negedge valid);
        if (reset_n === 1'b1 && ($realtime - rise_ns < PERIOD_NS - 2.0 || $realtime - rise_ns > PERIOD_NS + 2.0))
            fail($sformatf("VALID high for %0.1f ns", $realtime - rise_ns));
    end

    // outputs move only in the half clock before a strobe
    always @(count or ovf or ovr) begin
        realtime change_ns;
        if (reset_n === 1'b1 && $realtime > 0) begin
            change_ns = $realtime;
            if (valid !== 1'b0)
                fail($sformatf("outputs changed to %0d/%b/%b while VALID was high", count, ovf, ovr));
            #(PERIOD_NS / 2 + 5.0);
            if (valid_rise_ns < change_ns)
                fail($sformatf("outputs changed to %0d/%b/%b away from a transfer", count, ovf, ovr));
        end
    end

    // no clock reaches the comparator or the counter in standby
    // An edge at the instant of assertion still belongs to the clock before it.
    realtime reset_fall_ns = 0.0;
    realtime reset_rise_ns = 0.0;
    realtime clk_rise_ns = -1.0;
    realtime compare_rise_ns = -1.0;
    int compare_pulses = 0;
    int standby_edges = 0;

    always @(negedge reset_n)
        reset_fall_ns = $realtime;

    always @(posedge reset_n)
        reset_rise_ns = $realtime;

    always @(posedge clk)
        clk_rise_ns = $realtime;

    // allow the routed cells their clear time
    // The kit's models take UNIT_DELAY (1 ns) to clear, so on the routed netlist RESET_N takes
    // effect 1 ns after it falls, and a clock edge inside that 1 ns still acts.
`ifdef ROUTED
    localparam real CLEAR_NS = 1.0;
`else
    localparam real CLEAR_NS = 0.0;
`endif

    always @(posedge compare_clk) begin
        compare_rise_ns = $realtime;
        if (reset_n !== 1'b1 && clk_rise_ns > reset_fall_ns + CLEAR_NS) begin
            standby_edges++;
            fail("comparator clock rose while RESET_N was low");
        end
    end

    always @(negedge compare_clk) begin
        realtime width_ns;
        width_ns = $realtime - compare_rise_ns;
        compare_pulses++;
        if (width_ns < PERIOD_NS / 2 - 2.0 || width_ns > PERIOD_NS / 2 + 2.0)
            fail($sformatf("comparator clock pulse of %0.3f ns", width_ns));
    end

    // the comparator decides once before the first sample of FIRE
    always @(posedge rst_b) begin
        if (reset_n === 1'b1 && compare_rise_ns < reset_rise_ns)
            fail("RST_B released before the comparator's first clock");
    end

    // read the counter inside the control
    // The routed netlist keeps each counter bit as a net of its own, so ROUTED gathers them.
`ifdef ROUTED
    wire [14:0] interval = {dut.\interval[14] , dut.\interval[13] , dut.\interval[12] , dut.\interval[11] ,
                            dut.\interval[10] , dut.\interval[9] , dut.\interval[8] , dut.\interval[7] ,
                            dut.\interval[6] , dut.\interval[5] , dut.\interval[4] , dut.\interval[3] ,
                            dut.\interval[2] , dut.\interval[1] , dut.\interval[0] };
`else
    wire [14:0] interval = dut.interval;
`endif

    always @(interval or dut.switch_open or dut.done or valid) begin
        if (reset_n !== 1'b1 && $realtime > reset_fall_ns + CLEAR_NS) begin
            standby_edges++;
            fail("counter or strobe moved while RESET_N was low");
        end
    end

    always @(fire) begin
        if (fire === 1'b1 && fire_reset !== 1'b0)
            fail("FIRE high while the comparator is held in reset");
    end

    // wait for the next result
    task automatic next_result(input real timeout_ns, output int value, output bit flag_ovf,
                               output bit flag_ovr, output realtime begin_ns, output realtime end_ns,
                               output bit ok);
        realtime deadline;
        deadline = $realtime + timeout_ns;
        while (result_count.size() == 0 && $realtime < deadline)
            #(PERIOD_NS);
        ok = result_count.size() > 0;
        if (ok) begin
            value = result_count.pop_front();
            flag_ovf = result_ovf.pop_front();
            flag_ovr = result_ovr.pop_front();
            begin_ns = result_start_ns.pop_front();
            end_ns = result_end_ns.pop_front();
        end else begin
            fail($sformatf("no transfer within %0.3f ms", timeout_ns / 1e6));
        end
    endtask

    task automatic flush_results();
        result_count.delete();
        result_ovf.delete();
        result_ovr.delete();
        result_start_ns.delete();
        result_end_ns.delete();
    endtask

    // assert RESET_N off the clock grid and release it again
    task automatic restart(input real analyte);
        #(PERIOD_NS * 0.37);
        reset_n = 1'b0;
        analyte_a = analyte;
        #(PERIOD_NS * 3.21);
        flush_results();
        reset_n = 1'b1;
    endtask

    // analyte current that gives a count, from the inverse of expected_count
    function automatic real current_for(input int counts);
        real electrode;
        electrode = (model.capacitance_f * (model.reset_v - model.trip_v)
                     / ((counts - 2) * PERIOD_NS * 1e-9) - model.offset_a - model.leakage_a) / model.gain;
        return electrode - (vset_v + model.electrode_offset_v - sol_v) / model.rct_ohm;
    endfunction

    // check a run of conversions against one expected count
    task automatic check_steady(input string label, input real analyte, input int conversions);
        int expected;
        int value;
        bit flag_ovf;
        bit flag_ovr;
        realtime begin_ns;
        realtime end_ns;
        bit ok;
        expected = expected_count(analyte, vset_v);
        for (int i = 0; i < conversions; i++) begin
            next_result(2.0 * (expected + 4) * PERIOD_NS, value, flag_ovf, flag_ovr, begin_ns, end_ns, ok);
            if (!ok)
                return;
            $display("%s: conversion %0d count %0d ovf %b ovr %b (expected %0d)",
                     label, i + 1, value, flag_ovf, flag_ovr, expected);
            if (value != expected)
                fail($sformatf("%s: count %0d, expected %0d", label, value, expected));
            if (flag_ovf !== (expected == FULL_COUNT))
                fail($sformatf("%s: OVF %b", label, flag_ovf));
            if (flag_ovr !== (expected < LEAST_COUNT))
                fail($sformatf("%s: OVR %b", label, flag_ovr));
        end
    endtask

    initial begin
        int value;
        int expected;
        bit flag_ovf;
        bit flag_ovr;
        realtime begin_ns;
        realtime end_ns;
        realtime stop_ns;
        realtime step_ns;
        realtime settle_ns;
        bit ok;
        bit found;

        // assert RESET_N at power-up
        // RESET_N starts unknown, so that its assertion is an edge for the flops' reset.
        reset_n = 1'b0;
        #1;
        $display("model: C %g F, VRST %g V, VCMP %g V, gain %g, Rct %g Ohm, Ci %g F",
                 model.capacitance_f, model.reset_v, model.trip_v, model.gain, model.rct_ohm, model.ci_f);

        // steady currents
        $display("case steady: 1, 10 and 100 nA, three conversions each after RESET_N");
        restart(1e-9);
        check_steady("1 nA", 1e-9, 3);
        restart(10e-9);
        check_steady("10 nA", 10e-9, 3);
        restart(100e-9);
        check_steady("100 nA", 100e-9, 3);

        // current that stops mid-ramp
        $display("case stall: 100 nA stops in the third conversion");
        restart(100e-9);
        check_steady("stall, before", 100e-9, 2);
        #(PERIOD_NS * 80.3);
        stop_ns = $realtime;
        analyte_a = 0.0;
        next_result(2.0 * FULL_COUNT * PERIOD_NS, value, flag_ovf, flag_ovr, begin_ns, end_ns, ok);
        if (ok) begin
            $display("stall: count %0d ovf %b ovr %b, %0.3f ms after the stop",
                     value, flag_ovf, flag_ovr, (end_ns - stop_ns) / 1e6);
            if (value != FULL_COUNT || flag_ovf !== 1'b1 || flag_ovr !== 1'b0)
                fail($sformatf("stall: count %0d ovf %b ovr %b, expected %0d with OVF",
                               value, flag_ovf, flag_ovr, FULL_COUNT));
            if (end_ns - stop_ns > 16.4e6)
                fail($sformatf("stall: OVF came %0.3f ms after the stop", (end_ns - stop_ns) / 1e6));
        end
        check_steady("stall, next", 0.0, 1);

        // current above the range
        $display("case overrange: 15 uA, then 6 uA");
        restart(15e-6);
        check_steady("15 uA", 15e-6, 3);
        analyte_a = 6e-6;
        next_result(10.0 * PERIOD_NS, value, flag_ovf, flag_ovr, begin_ns, end_ns, ok);
        check_steady("6 uA", 6e-6, 3);

        // OVR at the top of the verified range
        // 153 counts is the slow corner at 150 nA, and 100 nA reads 183 to 230 across corners.
        $display("case ovr: 152, 153, 183 and 230 counts");
        foreach (ovr_counts[i]) begin
            real current;
            current = current_for(ovr_counts[i]);
            if (expected_count(current, vset_v) != ovr_counts[i])
                fail($sformatf("ovr: %0.4g A gives %0d counts by the equation, not %0d",
                               current, expected_count(current, vset_v), ovr_counts[i]));
            restart(current);
            check_steady($sformatf("ovr, %0d counts", ovr_counts[i]), current, 2);
        end

        // RESET_N near a rising edge
        // The comparator's clock gate sees run fall just before or after its latch closes, and
        // each pulse must be a whole high phase or none. FIRE must end low.
        $display("case runt: RESET_N asserted from 2 ns before to 1 ns after a rising CLK edge");
        foreach (runt_offsets_ns[i]) begin
            int pulses;
            restart(100e-9);
            check_steady("runt, before", 100e-9, 1);
            @(posedge clk);
            #(PERIOD_NS * 60 - runt_offsets_ns[i]);
            pulses = compare_pulses;
            reset_n = 1'b0;
            #(PERIOD_NS * 2);
            $display("runt: RESET_N %+0.3f ns from the edge, %0d comparator pulse(s) from it on, FIRE %b",
                     -runt_offsets_ns[i], compare_pulses - pulses, fire);
            if (compare_pulses - pulses > 1)
                fail($sformatf("runt: %0d comparator pulses after RESET_N", compare_pulses - pulses));
            if (fire !== 1'b0)
                fail("runt: FIRE not low in standby");
            #(PERIOD_NS * 1.3);
            flush_results();
            reset_n = 1'b1;
            check_steady("runt, after", 100e-9, 1);
        end

        // RESET_N inside a conversion
        $display("case reset: RESET_N asserted in the middle of a conversion at 100 nA");
        restart(100e-9);
        check_steady("reset, before", 100e-9, 1);
        #(PERIOD_NS * 97.6);
        reset_n = 1'b0;
        #5;
        if (count !== 15'd0 || ovf !== 1'b0 || ovr !== 1'b0 || valid !== 1'b0 || rst_b !== 1'b0)
            fail($sformatf("reset: outputs %0d/%b/%b, VALID %b, RST_B %b while RESET_N is low",
                           count, ovf, ovr, valid, rst_b));
        else
            $display("reset: outputs cleared and RST_B low");
        #(PERIOD_NS * 4.4);
        flush_results();
        reset_n = 1'b1;
        check_steady("reset, after", 100e-9, 2);

        // downward VSET step
        $display("case step: VSET falls by 10 mV in a conversion at 100 nA");
        restart(100e-9);
        check_steady("step, before", 100e-9, 2);
        #(PERIOD_NS * 60.7);
        step_ns = $realtime;
        vset_v = vset_v - 0.01;
        settle_ns = (model.ci_f * 0.01 / analyte_a + 1e-3) * 1e9;
        expected = expected_count(analyte_a, vset_v);
        $display("step: conversions that start within %0.3f ms of the step are discarded", settle_ns / 1e6);
        found = 1'b0;
        for (int i = 0; i < 40 && !found; i++) begin
            next_result(2.0 * FULL_COUNT * PERIOD_NS, value, flag_ovf, flag_ovr, begin_ns, end_ns, ok);
            if (!ok)
                break;
            if (begin_ns >= step_ns + settle_ns) begin
                found = 1'b1;
                $display("step: first kept conversion starts %0.3f ms after the step, count %0d (expected %0d)",
                         (begin_ns - step_ns) / 1e6, value, expected);
                if (value < 0.99 * expected || value > 1.01 * expected || flag_ovf || flag_ovr)
                    fail($sformatf("step: count %0d ovf %b ovr %b, more than 1%% from %0d",
                                   value, flag_ovf, flag_ovr, expected));
            end else begin
                $display("step: discarded conversion from %0.3f ms, count %0d ovf %b",
                         (begin_ns - step_ns) / 1e6, value, flag_ovf);
            end
        end
        if (!found)
            fail("step: no conversion started after the settling time");

        // one strobe for every transfer
        #(PERIOD_NS * 3);
        $display("standby: %0d comparator or counter edges with RESET_N low", standby_edges);
        $display("strobes: %0d transfers, %0d VALID pulses", transfers, strobes);
        if (strobes != transfers)
            fail($sformatf("%0d VALID pulses for %0d transfers", strobes, transfers));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
