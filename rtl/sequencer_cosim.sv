// d_cosim wrapper: one input vector and one output vector

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [1:0] in,
    output logic [6:0] out
);

    sequencer core (
        .CLK    (in[0]),
        .RST_N  (in[1]),
        .steer_a(out[0]),
        .rst_a  (out[1]),
        .hold_a (out[2]),
        .steer_b(out[3]),
        .rst_b  (out[4]),
        .hold_b (out[5]),
        .half   (out[6])
    );

endmodule
