// Conversion control

module control (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        fire,
    output logic        rst_b,
    output logic [14:0] count,
    output logic        ovf,
    output logic        ovr,
    output logic        valid
);

    localparam logic [14:0] FULL_COUNT = 15'd32767;
    localparam logic [14:0] LEAST_COUNT = 15'd4;

    logic        sync_first;
    logic        run;
    logic        switch_open;
    logic [14:0] interval;
    logic [14:0] interval_next;
    logic        transfer;
    logic        done;
    logic        clock_gated;
    logic [16:0] result;
    logic [16:0] held;

    // synchronise the release of RESET_N
    // Both stages clear at once, so the assertion stays asynchronous.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync_first <= 1'b0;
            run <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run <= sync_first;
        end
    end

    // count periods since the last reset assertion
    // The reset clock counts as the first period, so the count restarts at 1 on release.
    assign interval_next = switch_open ? interval + 15'd1 : 15'd1;
    assign transfer = switch_open && (fire || interval_next == FULL_COUNT);

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            interval <= 15'd0;
        else
            interval <= interval_next;
    end

    // close the reset switch for one clock
    // A low RST_B forces the release on the next edge even while FIRE is still high.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            switch_open <= 1'b0;
            done <= 1'b0;
        end else begin
            switch_open <= run && !transfer;
            done <= transfer;
        end
    end

    // gate the output latches
    // The gate is high for the second half of the reset clock, from the rising edge in its
    // middle to the falling edge that restarts the counter, and the counter holds the
    // finished interval over that half.
    sky130_fd_sc_hd__dlclkp_1 output_gate (
        .CLK(clk),
        .GATE(done),
        .GCLK(clock_gated)
    );

    // hold the result until the next transfer
    // The register only holds between transfers, so it is the kit's latch (20 transistors
    // against 28 of a flop), which keeps the whole-channel transient cheaper. The latches
    // follow the counter from the rising edge, with VALID, and close on the falling edge,
    // before the counter's clock to output moves it.
    assign result = {interval == FULL_COUNT, interval < LEAST_COUNT, interval};

    for (genvar bit_index = 0; bit_index < 17; bit_index++) begin : output_latch
        sky130_fd_sc_hd__dlrtp_1 held_bit (
            .D(result[bit_index]),
            .GATE(clock_gated),
            .RESET_B(reset_n),
            .Q(held[bit_index])
        );
    end

    assign count = held[14:0];
    assign ovr = held[15];
    assign ovf = held[16];

    // strobe one clock from the same edge
    always_ff @(posedge clk or negedge reset_n) begin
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
