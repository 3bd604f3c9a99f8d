// Period sequencer for the two interleaved halves. Rising-edge flops hold whose
// turn it is to integrate, so every steer and hold window runs from one CLK
// rising edge to the next. Falling-edge flops open each reset halfway through
// the hold period, and the rising edge that ends the hold also ends the reset.
// RST_N clears everything at once and is released through a two-flop
// synchronizer, after which half A integrates first.

`timescale 1ns / 1ps

module sequencer (
    input  logic CLK,
    input  logic RST_N,
    output logic steer_a,
    output logic rst_a,
    output logic hold_a,
    output logic steer_b,
    output logic rst_b,
    output logic hold_b,
    output logic half
);

    logic release_meta;
    logic running;
    logic turn_b;
    logic late_a;
    logic late_b;

    // period state
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            release_meta <= 1'b0;
            running      <= 1'b0;
            turn_b       <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            running      <= release_meta;
            turn_b       <= running & ~turn_b;
        end
    end

    // reset windows open on the falling edge
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            late_a <= 1'b0;
            late_b <= 1'b0;
        end else begin
            late_a <= turn_b;
            late_b <= hold_b;
        end
    end

    // outputs
    // At any clock edge at most one input of each output gate can change its
    // result, which keeps the outputs free of glitches.
    assign steer_a = ~turn_b;
    assign hold_a  = turn_b;
    assign steer_b = turn_b;
    assign hold_b  = running & ~turn_b;
    assign rst_a   = ~running | (late_a & hold_a);
    assign rst_b   = ~running | (late_b & hold_b);
    assign half    = hold_b;

endmodule
