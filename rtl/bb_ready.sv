// ==========================================================================
// bb_ready.sv   start-up watch of the loop: READY and TIMEOUT
// ==========================================================================
//
// Clocked by CLK, the pin's 5 MHz clock, which runs whether EN is high or
// not. EN low holds everything in reset: asserted at once, released on the
// second CLK edge after EN rose, so that no flop leaves reset on an edge
// that EN itself may be moving through.
//
// PUMP comes from the comparator, asynchronous to CLK, through two flops.
// The loop's first arrival at the set point is PUMP falling for the first
// time after EN rose, so READY needs PUMP seen high (armed) and then seen
// low on two edges in a row. A one-sample low, such as the comparator
// settling while its bias comes up, does not set READY.
//
// TIMEOUT rises instead on the 512th CLK edge after EN rose if READY has
// not. READY and TIMEOUT are held once set; each excludes the other, and
// both fall with EN.

`timescale 1ns / 1ps

module bb_ready #(
    parameter int unsigned LIMIT = 512   // clock periods allowed for start-up
) (
    input  logic clk,
    input  logic en,
    input  logic pump,
    output logic ready,
    output logic timeout
);

    // ----------------------------------------------------------------------
    // reset: asynchronous assert, synchronous release
    // ----------------------------------------------------------------------

    logic [1:0] release_q;      // shifts ones in once EN is high
    logic       rst_n;

    always_ff @(posedge clk or negedge en)
        if (!en) release_q <= 2'b00;
        else     release_q <= {release_q[0], 1'b1};

    assign rst_n = release_q[1];

    // ----------------------------------------------------------------------
    // PUMP synchroniser, two flops
    // ----------------------------------------------------------------------

    logic [1:0] pump_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pump_q <= 2'b00;
        else        pump_q <= {pump_q[0], pump};

    logic pump_s;
    assign pump_s = pump_q[1];

    // ----------------------------------------------------------------------
    // arrival: armed by PUMP high, then PUMP low on two edges in a row
    // ----------------------------------------------------------------------

    logic armed;
    logic low_once;             // PUMP was low on the last edge, once armed

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            armed    <= 1'b0;
            low_once <= 1'b0;
        end else begin
            if (pump_s) armed <= 1'b1;
            low_once <= armed && !pump_s;
        end

    // ----------------------------------------------------------------------
    // periods since EN rose, and the two outputs
    // ----------------------------------------------------------------------

    // Release takes two edges, so the count starts at 2 and the edge that
    // brings it to LIMIT is the LIMIT-th edge after EN rose.
    localparam int unsigned W = $clog2(LIMIT + 1);

    logic [W-1:0] periods;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            periods <= W'(2);
            ready   <= 1'b0;
            timeout <= 1'b0;
        end else if (!ready && !timeout) begin
            periods <= periods + W'(1);
            if (low_once && armed && !pump_s) ready   <= 1'b1;
            else if (periods + W'(1) == W'(LIMIT)) timeout <= 1'b1;
        end

endmodule
