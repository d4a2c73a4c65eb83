// ==========================================================================
// bb_ready_cosim.sv   bb_ready as ngspice's d_cosim sees it
// ==========================================================================
//
// d_cosim joins a module through one input vector and one output vector,
// so this shell packs bb_ready's pins into two. Bench use only; it is not
// synthesised.
//
//   in  = {pump, en, clk}    listed in the same order on the A line
//   out = {timeout, ready}

`timescale 1ns / 1ps

module bb_ready_cosim (
    input  logic [2:0] in,
    output logic [1:0] out
);
    bb_ready u_ready (
        .clk     (in[0]),
        .en      (in[1]),
        .pump    (in[2]),
        .ready   (out[0]),
        .timeout (out[1])
    );
endmodule
