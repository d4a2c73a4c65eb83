// ==========================================================================
// bb_ready_reset_tb.sv   reset test of bb_ready
// ==========================================================================

`timescale 1ns / 1ps

module bb_ready_reset_tb;

    localparam real PERIOD = 200.0;     // CLK at 5 MHz
    localparam int  LIMIT  = 512;
    localparam int  AFTER  = 4;         // edges checked after EN rises

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // EN and PUMP are driven from time 0 by the stimulus below
    logic en, pump;
    logic ready, timeout;

    bb_ready dut (
        .clk (clk), .en (en), .pump (pump), .ready (ready), .timeout (timeout));

    // ----------------------------------------------------------------------
    // edge checks
    // ----------------------------------------------------------------------

    // While checking is on, both outputs are read at each CLK edge, before
    // the flops update, and again 1 ns after it.
    bit checking = 1'b0;
    int edges_checked   = 0;
    int unknown_outputs = 0;
    int high_outputs    = 0;
    int failures        = 0;

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    always @(posedge clk) if (checking) begin
        logic ready_at, timeout_at;
        bit   unknown;

        ready_at   = ready;
        timeout_at = timeout;
        #1;
        unknown = !known(ready_at) || !known(timeout_at) || !known(ready) || !known(timeout);
        edges_checked++;
        if (unknown) unknown_outputs++;
        else if (ready_at || timeout_at || ready || timeout) high_outputs++;
    end

    // set is the output that must be high before EN falls, if any
    task automatic report(input string name, input int unknown_before, input int high_before,
                          input string set = "", input bit was_set = 1'b1);
        int unknown, high;

        unknown = unknown_outputs - unknown_before;
        high    = high_outputs - high_before;
        if (unknown == 0 && high == 0 && was_set) $display("PASS %s", name);
        else begin
            if (!was_set)
                $display("FAIL %s: %s was not high before EN fell; %0d edges with an unknown output, %0d with one high",
                         name, set, unknown, high);
            else
                $display("FAIL %s: %0d edges with an unknown output, %0d with one high",
                         name, unknown, high);
            failures++;
        end
    endtask

    // ----------------------------------------------------------------------
    // stimulus
    // ----------------------------------------------------------------------

    // EN low for 10 edges, then high for the first AFTER edges, all checked
    task automatic check_reset(input string name, input string set, input bit was_set);
        int unknown_before, high_before;

        unknown_before = unknown_outputs;
        high_before    = high_outputs;
        @(negedge clk);
        en       = 1'b0;
        checking = 1'b1;
        repeat (10) @(negedge clk);
        #50 en = 1'b1;
        repeat (AFTER) @(negedge clk);
        checking = 1'b0;
        report(name, unknown_before, high_before, set, was_set);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(negedge clk);
    endtask

    initial begin
        #1_000_000;
        $display("FAIL watchdog: the run had not ended by 1 ms");
        $finish;
    end

    initial begin
        // from time 0, PUMP unknown until the comparator has settled
        en   = 1'b0;
        pump = 1'bx;
        checking = 1'b1;
        wait_edges(5);
        pump = 1'b1;
        wait_edges(5);
        #50 en = 1'b1;
        wait_edges(AFTER);
        checking = 1'b0;
        report("reset_from_time_zero", 0, 0);

        // READY high, then EN falls
        wait_edges(20);
        pump = 1'b0;
        wait_edges(10);
        check_reset("reset_after_ready", "READY", ready === 1'b1);

        // TIMEOUT high, then EN falls
        pump = 1'b1;
        wait_edges(LIMIT + 10);
        check_reset("reset_after_timeout", "TIMEOUT", timeout === 1'b1);

        $display("edges_checked %0d", edges_checked);
        $display("unknown_outputs %0d", unknown_outputs);
        $display("failures %0d", failures);
        $finish;
    end

endmodule
