`timescale 1ns / 1ps

// Test input for tests/test_seq.py: a channel whose output sits at LEVEL whenever it is on
module rs_model (
    input  logic       pd,
    input  logic       acq,
    input  logic [3:0] g1,
    input  logic       g2,
    input  real        vin,
    output real        vout
);

    localparam real LEVEL = 25.0e-3;

    initial vout = 0.0;
    always @(pd) vout = (pd === 1'b0) ? LEVEL : 0.0;

endmodule
