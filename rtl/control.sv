// Conversion control

module control (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        fire,
    output logic        rst_b,
    output logic        compare_clk,
    output logic        fire_reset,
    output logic [14:0] count,
    output logic        ovf,
    output logic        ovr,
    output logic        valid
);

    localparam logic [14:0] FULL_COUNT = 15'd32767;
    localparam logic [14:0] LEAST_COUNT = 15'd153;

    logic        sync_first;
    logic        run;
    logic        clk_b;
    logic        count_clk;
    logic        load_clk;
    logic        switch_open;
    logic [14:0] interval;
    logic [14:0] interval_next;
    logic        transfer;
    logic        done;
    logic [16:0] result;
    logic [16:0] held;

    // synchronise the release of RESET_N
    // Both stages clear at once, so the assertion stays asynchronous. This pair is the only
    // logic that sees CLK while RESET_N is low.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync_first <= 1'b0;
            run <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run <= sync_first;
        end
    end

    // gate the clocks in standby
    // Each gate's latch follows its enable only while the gated edge is away, so an enable
    // that drops near an edge passes a whole pulse or none. run opens the comparator's clock
    // on the rising edge before the switch opens, one decision ahead of the first sample of
    // FIRE, and the counter's clock on the falling edge that opens the switch.
    assign clk_b = ~clk;

    sky130_fd_sc_hd__dlclkp_1 compare_gate (
        .CLK(clk),
        .GATE(run),
        .GCLK(compare_clk)
    );

    sky130_fd_sc_hd__dlclkp_1 count_gate (
        .CLK(clk_b),
        .GATE(run),
        .GCLK(count_clk)
    );

    // hold FIRE low until the comparator is clocked again
    assign fire_reset = ~run;

    // count periods since the last reset assertion
    // The reset clock counts as the first period, so the count restarts at 1 on release.
    assign interval_next = switch_open ? interval + 15'd1 : 15'd1;
    assign transfer = switch_open && (fire || interval_next == FULL_COUNT);

    always_ff @(posedge count_clk or negedge reset_n) begin
        if (!reset_n)
            interval <= 15'd0;
        else
            interval <= interval_next;
    end

    // close the reset switch for one clock
    // A low RST_B forces the release on the next edge even while FIRE is still high.
    always_ff @(posedge count_clk or negedge reset_n) begin
        if (!reset_n) begin
            switch_open <= 1'b0;
            done <= 1'b0;
        end else begin
            switch_open <= run && !transfer;
            done <= transfer;
        end
    end

    // open the output latches for the low phase after a transfer
    // The latches follow the finished interval from the transfer edge and close on the next
    // rising edge, half a clock from either counter edge, so no path needs hold repair.
    sky130_fd_sc_hd__dlclkp_1 load_gate (
        .CLK(clk_b),
        .GATE(transfer),
        .GCLK(load_clk)
    );

    // hold the result until the next transfer
    // The register only holds between transfers, so it is the kit's latch (20 transistors
    // against 28 of a flop), which keeps the whole-channel transient cheaper.
    assign result = {interval == FULL_COUNT, interval < LEAST_COUNT, interval};

    for (genvar bit_index = 0; bit_index < 17; bit_index++) begin : output_latch
        sky130_fd_sc_hd__dlrtp_1 held_bit (
            .D(result[bit_index]),
            .GATE(load_clk),
            .RESET_B(reset_n),
            .Q(held[bit_index])
        );
    end

    assign count = held[14:0];
    assign ovr = held[15];
    assign ovf = held[16];

    // strobe one clock from the rising edge that closes the latches
    always_ff @(posedge compare_clk or negedge reset_n) begin
        if (!reset_n)
            valid <= 1'b0;
        else
            valid <= done;
    end

    // drive the reset switch gate
    // buf_2 charges the switch gate and its route in under 1 ns at the slow corner.
    sky130_fd_sc_hd__buf_2 switch_driver (
        .A(switch_open),
        .X(rst_b)
    );

endmodule
