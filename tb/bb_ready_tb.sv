// ==========================================================================
// bb_ready_tb.sv   self-checking testbench of bb_ready
// ==========================================================================

`timescale 1ns / 1ps

// --------------------------------------------------------------------------
// monitor: edges since EN rose, and when each output rose
// --------------------------------------------------------------------------

// Outputs are sampled 1 ns after each CLK edge. Edge n is the n-th CLK
// edge after EN last rose.
module ready_monitor (
    input logic clk,
    input logic en,
    input logic ready,
    input logic timeout
);
    int edges        = 0;
    int ready_edge   = -1;
    int timeout_edge = -1;
    int unknown      = 0;   // samples with an output x or z
    int not_off      = 0;   // samples with an output high while EN is low
    int both         = 0;   // samples with READY and TIMEOUT both high
    int ready_falls  = 0;   // READY falls while EN is high
    int timeout_falls = 0;  // TIMEOUT falls while EN is high

    logic ready_last   = 1'b0;
    logic timeout_last = 1'b0;

    // Icarus gives $isunknown of a concatenation as 1, so one bit at a time
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    always @(posedge en) begin
        edges        = 0;
        ready_edge   = -1;
        timeout_edge = -1;
    end

    always @(posedge clk) begin
        if (en === 1'b1) edges++;
        #1;
        if (!known(ready) || !known(timeout)) unknown++;
        if (en !== 1'b1 && (ready !== 1'b0 || timeout !== 1'b0)) not_off++;
        if (ready === 1'b1 && timeout === 1'b1) both++;
        if (en === 1'b1) begin
            if (ready === 1'b1 && ready_edge < 0) ready_edge = edges;
            if (timeout === 1'b1 && timeout_edge < 0) timeout_edge = edges;
            if (ready_last === 1'b1 && ready === 1'b0) ready_falls++;
            if (timeout_last === 1'b1 && timeout === 1'b0) timeout_falls++;
        end
        ready_last   = ready;
        timeout_last = timeout;
    end

    // both outputs must fall with EN, before the next edge
    always @(negedge en) begin
        #1;
        if (ready !== 1'b0 || timeout !== 1'b0) not_off++;
        ready_last   = ready;
        timeout_last = timeout;
    end
endmodule

// --------------------------------------------------------------------------
// lane: the model, a watch and its monitor
// --------------------------------------------------------------------------

module model_lane #(
    parameter bit  RANGE9 = 1'b1,
    parameter real ILOAD  = 1.0e-6     // microphone sink, A
) (
    input logic clk
);
    logic en = 1'b0;
    real  vout;
    logic pump, gclk, ready, timeout;

    boltbias_model model (
        .clk (clk), .en (en), .range9 (RANGE9), .iload (ILOAD),
        .vout (vout), .pump (pump), .gclk (gclk));

    bb_ready watch (
        .clk (clk), .en (en), .pump (pump), .ready (ready), .timeout (timeout));

    ready_monitor monitor (
        .clk (clk), .en (en), .ready (ready), .timeout (timeout));

    // edges after which VOUT first reached level, and PUMP first fell
    // once high, since EN rose; polled every 5 ns
    real level      = 1.0e9;
    int  cross_edge = -1;
    int  fall_edge  = -1;
    bit  armed      = 1'b0;

    always @(posedge en) begin
        cross_edge = -1;
        fall_edge  = -1;
        armed      = 1'b0;
    end

    always #5 if (en === 1'b1) begin
        if (cross_edge < 0 && vout >= level) cross_edge = monitor.edges;
        if (pump === 1'b1) armed = 1'b1;
        if (armed && pump === 1'b0 && fall_edge < 0) fall_edge = monitor.edges;
    end

    // EN rises 50 ns after a CLK edge, away from both CLK edges
    task automatic rise;
        @(posedge clk);
        #50 en = 1'b1;
        #1;
    endtask

    // returns on the falling CLK edge after edge n
    task automatic wait_edge(input int n);
        while (monitor.edges < n) @(negedge clk);
    endtask
endmodule

// --------------------------------------------------------------------------
// testbench
// --------------------------------------------------------------------------

module bb_ready_tb;

    localparam real PERIOD = 200.0;     // CLK at 5 MHz
    localparam int  LIMIT  = 512;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic report(input string name, input bit ok, input string what);
        if (ok) $display("PASS %s", name);
        else begin
            $display("FAIL %s: %s", name, what);
            failures++;
        end
    endtask

    // ----------------------------------------------------------------------
    // lanes around the model
    // ----------------------------------------------------------------------

    // Each lane has its own model, so every start begins with VOUT at
    // zero. Lane start9 also carries the EN toggles after READY, lane
    // midstart drops EN in mid start, and lane overload has a load that
    // the pump cannot carry.
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_start9   (.clk(clk));
    model_lane #(.RANGE9(1'b0), .ILOAD(1.0e-6))  lane_start6   (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_midstart (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(50.0e-6)) lane_overload (.clk(clk));

    // ----------------------------------------------------------------------
    // unit lane, PUMP driven here
    // ----------------------------------------------------------------------

    logic en_unit = 1'b0, pump_unit = 1'b0;
    logic ready_unit, timeout_unit;

    bb_ready watch_unit (
        .clk (clk), .en (en_unit), .pump (pump_unit),
        .ready (ready_unit), .timeout (timeout_unit));

    ready_monitor monitor_unit (
        .clk (clk), .en (en_unit), .ready (ready_unit), .timeout (timeout_unit));

    // ----------------------------------------------------------------------
    // upper threshold of the comparator, referred to VOUT
    // ----------------------------------------------------------------------

    real upper9, upper6;

    initial begin
        if (!$value$plusargs("upper9=%f", upper9) || !$value$plusargs("upper6=%f", upper6)) begin
            $display("FAIL thresholds: +upper9 and +upper6 not given");
            $finish;
        end
        lane_start9.level   = upper9;
        lane_start6.level   = upper6;
        lane_midstart.level = upper9;
        lane_overload.level = upper9;
    end

    // EN rises 50 ns after a CLK edge, away from both CLK edges
    task automatic unit_rise;
        @(posedge clk);
        #50 en_unit = 1'b1;
        #1;
    endtask

    // returns on the falling CLK edge after edge n
    task automatic unit_wait(input int n);
        while (monitor_unit.edges < n) @(negedge clk);
    endtask

    // ----------------------------------------------------------------------
    // unit cases
    // ----------------------------------------------------------------------

    // EN low for four periods with PUMP as given, then EN rises.
    task automatic unit_start(input logic pump_at_rise);
        en_unit = 1'b0;
        @(negedge clk) pump_unit = pump_at_rise;
        repeat (4) @(negedge clk);
        unit_rise;
    endtask

    task automatic unit_glitch_power_up;
        int not_off_before;

        // PUMP moving while EN is low must do nothing
        not_off_before = monitor_unit.not_off;
        @(negedge clk) pump_unit = 1'b1;
        @(negedge clk) pump_unit = 1'b0;
        repeat (3) @(negedge clk);
        pump_unit = 1'b1;
        repeat (2) @(negedge clk);

        // armed on edge 5, then low on edge 5 only
        unit_start(1'b1);
        unit_wait(4);
        pump_unit = 1'b0;
        unit_wait(5);
        pump_unit = 1'b1;
        unit_wait(40);
        report("unit_glitch_power_up",
               monitor_unit.ready_edge < 0 && monitor_unit.timeout_edge < 0
                   && monitor_unit.not_off == not_off_before,
               $sformatf("READY edge %0d, TIMEOUT edge %0d, %0d samples high with EN low",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge,
                         monitor_unit.not_off - not_off_before));

        // first real fall after edge 40: READY on the fourth edge after it
        pump_unit = 1'b0;
        unit_wait(60);
        report("unit_arrival_after_glitch",
               monitor_unit.ready_edge == 44 && monitor_unit.timeout_edge < 0,
               $sformatf("READY on edge %0d, expected 44; TIMEOUT edge %0d",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge));
    endtask

    // PUMP low on edge 3 only, the first edge the synchroniser passes
    task automatic unit_glitch_en_rise;
        unit_start(1'b1);
        unit_wait(2);
        pump_unit = 1'b0;
        unit_wait(3);
        pump_unit = 1'b1;
        unit_wait(30);
        report("unit_glitch_en_rise",
               monitor_unit.ready_edge < 0 && monitor_unit.timeout_edge < 0,
               $sformatf("READY edge %0d, TIMEOUT edge %0d",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge));

        pump_unit = 1'b0;
        unit_wait(50);
        report("unit_arrival_after_rise_glitch",
               monitor_unit.ready_edge == 34 && monitor_unit.timeout_edge < 0,
               $sformatf("READY on edge %0d, expected 34", monitor_unit.ready_edge));
    endtask

    // PUMP low at EN rise and never high: never armed
    task automatic unit_never_armed;
        unit_start(1'b0);
        unit_wait(LIMIT + 20);
        report("unit_never_armed",
               monitor_unit.ready_edge < 0 && monitor_unit.timeout_edge == LIMIT,
               $sformatf("READY edge %0d, TIMEOUT edge %0d, expected none and %0d",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge, LIMIT));
    endtask

    // PUMP low at EN rise, high after edge 50, low after edge 100
    task automatic unit_late_arm;
        unit_start(1'b0);
        unit_wait(50);
        pump_unit = 1'b1;
        unit_wait(100);
        pump_unit = 1'b0;
        unit_wait(120);
        report("unit_late_arm",
               monitor_unit.ready_edge == 104 && monitor_unit.timeout_edge < 0,
               $sformatf("READY on edge %0d, expected 104; TIMEOUT edge %0d",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge));
    endtask

    // PUMP high and never falling; after TIMEOUT it falls, READY stays low
    task automatic unit_stuck_high;
        unit_start(1'b1);
        unit_wait(LIMIT + 10);
        report("unit_stuck_high",
               monitor_unit.ready_edge < 0 && monitor_unit.timeout_edge == LIMIT,
               $sformatf("READY edge %0d, TIMEOUT edge %0d, expected none and %0d",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge, LIMIT));

        pump_unit = 1'b0;
        unit_wait(LIMIT + 40);
        report("unit_timeout_held",
               monitor_unit.ready_edge < 0 && timeout_unit === 1'b1
                   && monitor_unit.timeout_falls == 0,
               $sformatf("READY edge %0d, TIMEOUT %b, %0d TIMEOUT falls",
                         monitor_unit.ready_edge, timeout_unit, monitor_unit.timeout_falls));
    endtask

    // after READY, PUMP keeps regulating past edge 512
    task automatic unit_ready_held;
        int falls_before;

        falls_before = monitor_unit.ready_falls;
        unit_start(1'b1);
        unit_wait(20);
        pump_unit = 1'b0;
        while (monitor_unit.edges < LIMIT + 60) begin
            repeat (5) @(negedge clk);
            pump_unit = ~pump_unit;
        end
        report("unit_ready_held",
               monitor_unit.ready_edge == 24 && monitor_unit.timeout_edge < 0
                   && ready_unit === 1'b1 && monitor_unit.ready_falls == falls_before,
               $sformatf("READY edge %0d, TIMEOUT edge %0d, READY %b, %0d READY falls",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge, ready_unit,
                         monitor_unit.ready_falls - falls_before));
    endtask

    // EN high across a single CLK edge, then a full start: the count
    // begins at the second rise
    task automatic unit_short_en;
        int not_off_before;

        not_off_before = monitor_unit.not_off;
        en_unit = 1'b0;
        pump_unit = 1'b0;
        repeat (4) @(negedge clk);
        #20 en_unit = 1'b1;
        @(negedge clk);
        #20 en_unit = 1'b0;
        repeat (3) @(negedge clk);
        report("unit_short_en_pulse",
               ready_unit === 1'b0 && timeout_unit === 1'b0
                   && monitor_unit.not_off == not_off_before,
               $sformatf("READY %b, TIMEOUT %b after the pulse", ready_unit, timeout_unit));

        unit_rise;
        unit_wait(LIMIT + 5);
        report("unit_count_after_short_en",
               monitor_unit.timeout_edge == LIMIT && monitor_unit.ready_edge < 0,
               $sformatf("TIMEOUT on edge %0d, expected %0d", monitor_unit.timeout_edge, LIMIT));
    endtask

    // ----------------------------------------------------------------------
    // cases around the model
    // ----------------------------------------------------------------------

    // Normal start: READY within 4 to 5 edges of VOUT first reaching the
    // upper threshold (the comparator's delay may carry PUMP's fall past
    // one edge), and on exactly the fourth edge after PUMP first falls.
    `define MODEL_START(LANE, NAME) \
        LANE.rise; \
        LANE.wait_edge(LIMIT + 10); \
        report({NAME, "_ready"}, \
               LANE.monitor.ready_edge > 0 && LANE.monitor.timeout_edge < 0 \
                   && LANE.ready === 1'b1 && LANE.timeout === 1'b0, \
               $sformatf("READY edge %0d, TIMEOUT edge %0d", \
                         LANE.monitor.ready_edge, LANE.monitor.timeout_edge)); \
        report({NAME, "_after_threshold"}, \
               LANE.cross_edge >= 0 && LANE.monitor.ready_edge - LANE.cross_edge >= 4 \
                   && LANE.monitor.ready_edge - LANE.cross_edge <= 5, \
               $sformatf("VOUT reached %.3f V after edge %0d, READY on edge %0d", \
                         LANE.level, LANE.cross_edge, LANE.monitor.ready_edge)); \
        report({NAME, "_after_pump"}, \
               LANE.fall_edge >= 0 && LANE.monitor.ready_edge - LANE.fall_edge == 4, \
               $sformatf("PUMP fell after edge %0d, READY on edge %0d", \
                         LANE.fall_edge, LANE.monitor.ready_edge));

    // EN low after READY for 2 us, then a 50 ns low pulse between edges
    task automatic model_toggles;
        @(negedge lane_start9.clk) #30 lane_start9.en = 1'b0;
        #2 report("model_en_low_after_ready",
                  lane_start9.ready === 1'b0 && lane_start9.timeout === 1'b0,
                  $sformatf("READY %b, TIMEOUT %b 2 ns after EN fell",
                            lane_start9.ready, lane_start9.timeout));
        repeat (10) @(negedge clk);
        lane_start9.rise;
        lane_start9.wait_edge(200);
        report("model_ready_again",
               lane_start9.monitor.ready_edge >= 4 && lane_start9.monitor.timeout_edge < 0
                   && lane_start9.ready === 1'b1,
               $sformatf("READY edge %0d, TIMEOUT edge %0d after EN rose again",
                         lane_start9.monitor.ready_edge, lane_start9.monitor.timeout_edge));

        @(negedge clk) lane_start9.en = 1'b0;
        #2 report("model_short_en_low",
                  lane_start9.ready === 1'b0 && lane_start9.timeout === 1'b0,
                  $sformatf("READY %b, TIMEOUT %b 2 ns into the pulse",
                            lane_start9.ready, lane_start9.timeout));
        #48 lane_start9.en = 1'b1;
        lane_start9.wait_edge(LIMIT + 10);
        report("model_ready_after_short_en",
               lane_start9.monitor.ready_edge >= 4 && lane_start9.monitor.timeout_edge < 0
                   && lane_start9.ready === 1'b1,
               $sformatf("READY edge %0d, TIMEOUT edge %0d after the pulse",
                         lane_start9.monitor.ready_edge, lane_start9.monitor.timeout_edge));
    endtask

    // EN low on edge 60 of the start, for 5 us
    task automatic model_midstart;
        lane_midstart.rise;
        lane_midstart.wait_edge(60);
        report("model_midstart_before",
               lane_midstart.ready === 1'b0 && lane_midstart.timeout === 1'b0,
               $sformatf("READY %b, TIMEOUT %b on edge 60",
                         lane_midstart.ready, lane_midstart.timeout));
        lane_midstart.en = 1'b0;
        repeat (25) @(negedge clk);
        lane_midstart.rise;
        lane_midstart.wait_edge(LIMIT + 10);
        report("model_midstart_restart",
               lane_midstart.monitor.ready_edge > 0 && lane_midstart.monitor.timeout_edge < 0
                   && lane_midstart.ready === 1'b1,
               $sformatf("READY edge %0d, TIMEOUT edge %0d after EN rose again",
                         lane_midstart.monitor.ready_edge, lane_midstart.monitor.timeout_edge));
    endtask

    // load beyond the pump: EN low on edge 300, then TIMEOUT on edge 512
    // of the second start
    task automatic model_overload;
        lane_overload.rise;
        lane_overload.wait_edge(300);
        lane_overload.en = 1'b0;
        repeat (3) @(negedge clk);
        lane_overload.rise;
        lane_overload.wait_edge(LIMIT + 20);
        report("model_overload_timeout",
               lane_overload.monitor.timeout_edge == LIMIT
                   && lane_overload.monitor.ready_edge < 0,
               $sformatf("TIMEOUT on edge %0d after the second rise, expected %0d; READY edge %0d",
                         lane_overload.monitor.timeout_edge, LIMIT,
                         lane_overload.monitor.ready_edge));
    endtask

    // ----------------------------------------------------------------------
    // run
    // ----------------------------------------------------------------------

    // A lane that never reaches its edge would wait for ever, so the run
    // stops at 1 ms of simulated time with its checks unprinted.
    initial begin
        #1_000_000;
        $display("FAIL watchdog: the run had not ended by 1 ms");
        $finish;
    end

    initial begin
        #1;
        fork
            begin
                unit_glitch_power_up;
                unit_glitch_en_rise;
                unit_never_armed;
                unit_late_arm;
                unit_stuck_high;
                unit_ready_held;
                unit_short_en;
            end
            begin
                `MODEL_START(lane_start9, "model_start9")
                model_toggles;
            end
            begin
                `MODEL_START(lane_start6, "model_start6")
            end
            model_midstart;
            model_overload;
        join

        // sampled over the whole run, every lane
        report("outputs_known",
               monitor_unit.unknown + lane_start9.monitor.unknown + lane_start6.monitor.unknown
                   + lane_midstart.monitor.unknown + lane_overload.monitor.unknown == 0,
               "an output was x or z on a CLK edge");
        report("outputs_exclusive",
               monitor_unit.both + lane_start9.monitor.both + lane_start6.monitor.both
                   + lane_midstart.monitor.both + lane_overload.monitor.both == 0,
               "READY and TIMEOUT high together");
        report("outputs_low_with_en",
               monitor_unit.not_off + lane_start9.monitor.not_off + lane_start6.monitor.not_off
                   + lane_midstart.monitor.not_off + lane_overload.monitor.not_off == 0,
               "an output high while EN was low or just after EN fell");

        $display("failures %0d", failures);
        $finish;
    end

endmodule
