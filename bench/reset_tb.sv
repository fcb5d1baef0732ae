// Reset from power-up

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 500.0;

    logic        clk = 1'b0;
    logic        reset_n;
    logic        fire = 1'b0;
    wire         rst_b;
    wire         compare_clk;
    wire         fire_reset;
    wire  [14:0] count;
    wire         ovf;
    wire         ovr;
    wire         valid;

    int unknown_outputs = 0;

    control dut (
        .clk(clk), .reset_n(reset_n), .fire(fire), .rst_b(rst_b), .compare_clk(compare_clk),
        .fire_reset(fire_reset), .count(count), .ovf(ovf), .ovr(ovr), .valid(valid)
    );

    // run the 2 MHz clock
    initial begin
        #(PERIOD_NS / 2);
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    // count X and Z bits on every output
    task automatic check(input string label);
        logic [20:0] outputs;
        int unknown;
        outputs = {rst_b, compare_clk, fire_reset, count, ovf, ovr, valid};
        unknown = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        $display("%s: RST_B %b COMPARE_CLK %b FIRE_RESET %b COUNT %b OVF %b OVR %b VALID %b, %0d unknown",
                 label, rst_b, compare_clk, fire_reset, count, ovf, ovr, valid, unknown);
        unknown_outputs += unknown;
    endtask

    initial begin
        // assert RESET_N just after power-up
        // RESET_N starts unknown, so that its assertion is an edge for the flops' reset.
        #1;
        reset_n = 1'b0;
        #(PERIOD_NS * 0.1);
        check("at power-up, RESET_N low");
        #(PERIOD_NS * 2.5);
        check("after two clocks with RESET_N low");

        // release it and let the channel idle
        reset_n = 1'b1;
        #(PERIOD_NS * 4);
        check("four clocks after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
