// ==========================================================================
// bb_ready.sv   start-up watch of the loop: READY and TIMEOUT
// ==========================================================================

`timescale 1ns / 1ps

// Counts are CLK edges at 5 MHz, from transistor runs at commit faaa27a
// (schematic, extracted pump core).
//   SETTLE  With EN rising with the supply, PUMP rose, fell and settled
//           high within 1.06 us at every corner (scratch copy of reg9), so
//           16 edges (3.2 us) are three times that, against the 60 to
//           300 us that PUMP stays low on an output above its set point.
//   DROP    The longest burst in regulation is 21 GCLK pulses, at ff_hot
//           with 6 uA, the largest load held there (loadreg bench; 9 at
//           ff_cold 5 uA, 8 at tt 4 uA, 7 at ss_cold 2 uA). 64 is three
//           times that.
//   LIMIT   102.4 us, against 60 us for start-up.
module bb_ready #(
    parameter int unsigned SETTLE = 16,    // PUMP low in a row: output already charged
    parameter int unsigned DROP   = 64,    // PUMP high in a row: regulation lost
    parameter int unsigned LIMIT  = 512    // PUMP high in a row: start-up failed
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

    logic [1:0] release_q;
    logic       rst_n;

    always_ff @(posedge clk or negedge en)
        if (!en) release_q <= 2'b00;
        else     release_q <= {release_q[0], 1'b1};

    assign rst_n = release_q[1];

    // ----------------------------------------------------------------------
    // PUMP synchroniser
    // ----------------------------------------------------------------------

    // Left out of the reset, so that it already holds two samples of PUMP
    // when the watch is released.
    logic [1:0] pump_q;
    logic       pump_s;

    always_ff @(posedge clk)
        pump_q <= {pump_q[0], pump};

    assign pump_s = pump_q[1];

    // ----------------------------------------------------------------------
    // edges since release, and the run of equal PUMP samples
    // ----------------------------------------------------------------------

    // age counts the watch's edges since release and stops at SETTLE.
    // run_next counts the samples in a row at the present level, this
    // edge's included, and stops at LIMIT. Ternaries rather than if
    // statements, so that an unknown PUMP gives unknown counts and outputs
    // as the gates would.
    localparam int unsigned AW = $clog2(SETTLE + 1);
    localparam int unsigned W  = $clog2(LIMIT + 1);

    logic [AW-1:0] age;
    logic          level;
    logic [W-1:0]  run;
    logic [W-1:0]  run_next;

    assign run_next = (pump_s == level) ? ((run == W'(LIMIT)) ? run : run + W'(1)) : W'(1);

    // ----------------------------------------------------------------------
    // decisions
    // ----------------------------------------------------------------------

    // PUMP falls at the loop's arrival, so READY wants PUMP seen high
    // (armed) and then low on two edges in a row. While the comparator's
    // bias settles at power-up PUMP can rise and fall again, so it arms
    // nothing in the first SETTLE edges. A run of SETTLE lows outlasts that
    // settling and sets READY without arming: the output is already above
    // its set point.
    logic armed;
    logic arrival, charged, lost, failed;

    assign arrival = armed && !pump_s && run_next >= W'(2);
    assign charged = !pump_s && run_next >= W'(SETTLE);
    assign lost    = pump_s && run_next >= W'(DROP);
    assign failed  = pump_s && run_next == W'(LIMIT);

    // ----------------------------------------------------------------------
    // state and outputs
    // ----------------------------------------------------------------------

    // TIMEOUT holds until EN falls and keeps READY low while it is high.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            age     <= '0;
            level   <= 1'b0;
            run     <= '0;
            armed   <= 1'b0;
            ready   <= 1'b0;
            timeout <= 1'b0;
        end else begin
            age     <= (age == AW'(SETTLE)) ? age : age + AW'(1);
            level   <= pump_s;
            run     <= run_next;
            armed   <= (pump_s && age == AW'(SETTLE)) ? 1'b1 : armed;
            timeout <= failed ? 1'b1 : timeout;
            ready   <= (failed || timeout) ? 1'b0
                     : (arrival || charged) ? 1'b1
                     : lost ? 1'b0 : ready;
        end

endmodule
