// ==========================================================================
// bb_ready_tb.sv   self-checking testbench of bb_ready
// ==========================================================================

`timescale 1ns / 1ps

// --------------------------------------------------------------------------
// monitor: edges since EN rose, PUMP on each edge, and the outputs
// --------------------------------------------------------------------------

// PUMP is sampled on each CLK edge and the outputs 1 ns after it. Edge n is
// the n-th CLK edge after EN last rose. The watch sees PUMP of edge n on
// edge n + 2, through its synchroniser, so an output that changes on edge n
// was decided by the run of equal PUMP samples that holds edge n - 2. Each
// change is kept with the edge where that run began.
module ready_monitor (
    input logic clk,
    input logic en,
    input logic pump,
    input logic ready,
    input logic timeout
);
    localparam int DEPTH = 8192;

    int edges         = 0;
    int ready_edge    = -1;     // first READY rise since EN rose
    int timeout_edge  = -1;
    int timeout_from  = -1;
    int rise_edge     = -1;     // latest READY rise since EN rose
    int rise_from     = -1;
    int fall_edge     = -1;     // latest READY fall since EN rose
    int fall_from     = -1;
    int unknown       = 0;      // samples with an output x or z
    int not_off       = 0;      // samples with an output high while EN is low
    int both          = 0;      // samples with READY and TIMEOUT both high
    int ready_falls   = 0;      // READY falls while EN is high
    int timeout_falls = 0;      // TIMEOUT falls while EN is high

    logic samples [DEPTH];
    logic ready_last   = 1'b0;
    logic timeout_last = 1'b0;

    // Icarus gives $isunknown of a concatenation as 1, so one bit at a time
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // first edge of the run of equal PUMP samples that holds edge n
    function automatic int run_start(input int n);
        int first;
        if (n < 1 || n >= DEPTH) return -1;
        first = n;
        while (first > 1 && samples[first - 1] === samples[n]) first--;
        return first;
    endfunction

    always @(posedge en) begin
        edges        = 0;
        ready_edge   = -1;
        timeout_edge = -1;
        timeout_from = -1;
        rise_edge    = -1;
        rise_from    = -1;
        fall_edge    = -1;
        fall_from    = -1;
    end

    always @(posedge clk) begin
        if (en === 1'b1) begin
            edges++;
            if (edges < DEPTH) samples[edges] = pump;
        end
        #1;
        if (!known(ready) || !known(timeout)) unknown++;
        if (en !== 1'b1 && (ready !== 1'b0 || timeout !== 1'b0)) not_off++;
        if (ready === 1'b1 && timeout === 1'b1) both++;
        if (en === 1'b1) begin
            if (ready === 1'b1 && ready_last !== 1'b1) begin
                if (ready_edge < 0) ready_edge = edges;
                rise_edge = edges;
                rise_from = run_start(edges - 2);
            end
            if (ready_last === 1'b1 && ready === 1'b0) begin
                ready_falls++;
                fall_edge = edges;
                fall_from = run_start(edges - 2);
            end
            if (timeout === 1'b1 && timeout_edge < 0) begin
                timeout_edge = edges;
                timeout_from = run_start(edges - 2);
            end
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
    logic en       = 1'b0;
    logic range9   = RANGE9;
    real  iload    = ILOAD;
    logic forced   = 1'b0;             // PUMP at the watch set by the bench
    logic pump_forced = 1'b0;
    real  vout;
    logic pump, gclk, ready, timeout;
    logic pump_seen;

    assign pump_seen = forced ? pump_forced : pump;

    boltbias_model model (
        .clk (clk), .en (en), .range9 (range9), .iload (iload),
        .vout (vout), .pump (pump), .gclk (gclk));

    bb_ready watch (
        .clk (clk), .en (en), .pump (pump_seen), .ready (ready), .timeout (timeout));

    ready_monitor monitor (
        .clk (clk), .en (en), .pump (pump_seen), .ready (ready), .timeout (timeout));

    // edges after which VOUT first reached level, PUMP first fell once
    // high, and PUMP first rose once low, since EN rose; polled every 5 ns
    real level      = 1.0e9;
    int  cross_edge = -1;
    int  fall_edge  = -1;
    int  up_edge    = -1;
    bit  armed      = 1'b0;
    bit  was_low    = 1'b0;

    always @(posedge en) begin
        cross_edge = -1;
        fall_edge  = -1;
        up_edge    = -1;
        armed      = 1'b0;
        was_low    = 1'b0;
    end

    always #5 if (en === 1'b1) begin
        if (cross_edge < 0 && vout >= level) cross_edge = monitor.edges;
        if (pump === 1'b1) armed = 1'b1;
        if (armed && pump === 1'b0 && fall_edge < 0) fall_edge = monitor.edges;
        if (pump === 1'b0) was_low = 1'b1;
        if (was_low && pump === 1'b1 && up_edge < 0) up_edge = monitor.edges;
    end

    // VOUT when READY last rose and fell
    real vout_rise = 0.0;
    real vout_fall = 0.0;

    always @(posedge ready) vout_rise = vout;
    always @(negedge ready) if (en === 1'b1) vout_fall = vout;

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

    // returns once READY has risen, or on edge n
    task automatic wait_ready(input int n);
        while (ready !== 1'b1 && monitor.edges < n) @(negedge clk);
    endtask
endmodule

// --------------------------------------------------------------------------
// testbench
// --------------------------------------------------------------------------

module bb_ready_tb;

    localparam real PERIOD = 200.0;     // CLK at 5 MHz
    localparam int  SETTLE = 16;        // PUMP low in a row: charged output
    localparam int  DROP   = 64;        // PUMP high in a row: READY falls
    localparam int  LIMIT  = 512;       // PUMP high in a row: TIMEOUT

    // PUMP on edges 1, 2 ... while the comparator's bias settles, with EN
    // rising with the supply (transistor runs at tt and ss_cold)
    localparam string POWER_UP_TT = "1100";
    localparam string POWER_UP_SS = "01000";

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // clock of lane_stop, stopped and started while CLK is low
    logic clk_run = 1'b1;
    logic clk_stop;
    assign clk_stop = clk & clk_run;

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
    // midstart drops EN in mid start, lane overload has a load that the
    // pump cannot carry, lane powerup holds PUMP low while the comparator's
    // bias settles, the range lanes move RANGE to 6 V with EN low, lane
    // collapse steps its load up after READY, and lane stop has a clock
    // that stops.
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_start9     (.clk(clk));
    model_lane #(.RANGE9(1'b0), .ILOAD(1.0e-6))  lane_start6     (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_midstart   (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(50.0e-6)) lane_overload   (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_powerup_tt (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_powerup_ss (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_range      (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_range_load (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_collapse   (.clk(clk));
    model_lane #(.RANGE9(1'b1), .ILOAD(1.0e-6))  lane_stop       (.clk(clk_stop));

    // ----------------------------------------------------------------------
    // unit lanes, PUMP driven here
    // ----------------------------------------------------------------------

    logic en_unit = 1'b0, pump_unit = 1'b0;
    logic ready_unit, timeout_unit;

    bb_ready watch_unit (
        .clk (clk), .en (en_unit), .pump (pump_unit),
        .ready (ready_unit), .timeout (timeout_unit));

    ready_monitor monitor_unit (
        .clk (clk), .en (en_unit), .pump (pump_unit),
        .ready (ready_unit), .timeout (timeout_unit));

    // PUMP unknown on some edges; its monitor is kept out of the checks
    // that all outputs stay known
    logic en_unknown = 1'b0, pump_unknown = 1'b1;
    logic ready_unknown, timeout_unknown;

    bb_ready watch_unknown (
        .clk (clk), .en (en_unknown), .pump (pump_unknown),
        .ready (ready_unknown), .timeout (timeout_unknown));

    ready_monitor monitor_unknown (
        .clk (clk), .en (en_unknown), .pump (pump_unknown),
        .ready (ready_unknown), .timeout (timeout_unknown));

    // ----------------------------------------------------------------------
    // upper threshold of the comparator, referred to VOUT
    // ----------------------------------------------------------------------

    real upper9, upper6;

    initial begin
        if (!$value$plusargs("upper9=%f", upper9) || !$value$plusargs("upper6=%f", upper6)) begin
            $display("FAIL thresholds: +upper9 and +upper6 not given");
            $finish;
        end
        lane_start9.level     = upper9;
        lane_start6.level     = upper6;
        lane_midstart.level   = upper9;
        lane_overload.level   = upper9;
        lane_powerup_tt.level = upper9;
        lane_powerup_ss.level = upper9;
        lane_range.level      = upper9;
        lane_range_load.level = upper9;
        lane_collapse.level   = upper9;
        lane_stop.level       = upper9;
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

    // PUMP low on edge 3 only, the first edge the watch decides on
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

    // PUMP low at EN rise and never high: never armed, but low for SETTLE
    // edges from edge 1, so READY on edge SETTLE + 2
    task automatic unit_never_armed;
        unit_start(1'b0);
        unit_wait(LIMIT + 20);
        report("unit_never_armed",
               monitor_unit.ready_edge == SETTLE + 2 && monitor_unit.timeout_edge < 0
                   && ready_unit === 1'b1,
               $sformatf("READY edge %0d, TIMEOUT edge %0d, expected %0d and none",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge, SETTLE + 2));
    endtask

    // PUMP low on edges 1 to SETTLE - 1, one short of READY, high for 50
    // edges, then the arrival
    task automatic unit_late_arm;
        unit_start(1'b0);
        unit_wait(SETTLE - 1);
        pump_unit = 1'b1;
        unit_wait(SETTLE + 49);
        pump_unit = 1'b0;
        unit_wait(SETTLE + 70);
        report("unit_late_arm",
               monitor_unit.ready_edge == SETTLE + 53 && monitor_unit.timeout_edge < 0,
               $sformatf("READY on edge %0d, expected %0d; TIMEOUT edge %0d",
                         monitor_unit.ready_edge, SETTLE + 53, monitor_unit.timeout_edge));
    endtask

    // PUMP high from edge 1 and never falling: TIMEOUT on edge LIMIT + 2;
    // after TIMEOUT it falls, READY stays low
    task automatic unit_stuck_high;
        unit_start(1'b1);
        unit_wait(LIMIT + 10);
        report("unit_stuck_high",
               monitor_unit.ready_edge < 0 && monitor_unit.timeout_edge == LIMIT + 2,
               $sformatf("READY edge %0d, TIMEOUT edge %0d, expected none and %0d",
                         monitor_unit.ready_edge, monitor_unit.timeout_edge, LIMIT + 2));

        pump_unit = 1'b0;
        unit_wait(LIMIT + 60);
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

    // EN high across a single CLK edge, then a full start with PUMP high:
    // the count begins at the second rise
    task automatic unit_short_en;
        int not_off_before;

        not_off_before = monitor_unit.not_off;
        en_unit = 1'b0;
        pump_unit = 1'b1;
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
               monitor_unit.timeout_edge == LIMIT + 2 && monitor_unit.ready_edge < 0,
               $sformatf("TIMEOUT on edge %0d, expected %0d", monitor_unit.timeout_edge, LIMIT + 2));
    endtask

    // READY, then PUMP high for DROP - 1 edges (held), then for DROP edges
    // (READY falls on the last one's edge + 2), then the next arrival
    task automatic unit_drop;
        int falls_before, start, fall;

        falls_before = monitor_unit.ready_falls;
        unit_start(1'b1);
        unit_wait(20);
        pump_unit = 1'b0;
        unit_wait(30);
        pump_unit = 1'b1;
        unit_wait(30 + DROP - 1);
        pump_unit = 1'b0;
        unit_wait(30 + DROP + 9);
        report("unit_drop_held",
               monitor_unit.ready_edge == 24 && ready_unit === 1'b1
                   && monitor_unit.ready_falls == falls_before,
               $sformatf("READY edge %0d, READY %b, %0d READY falls after %0d edges of PUMP high",
                         monitor_unit.ready_edge, ready_unit,
                         monitor_unit.ready_falls - falls_before, DROP - 1));

        start = 30 + DROP + 10;
        pump_unit = 1'b1;
        unit_wait(start + DROP + 5);
        report("unit_drop",
               monitor_unit.fall_edge == start + DROP + 1 && ready_unit === 1'b0
                   && monitor_unit.timeout_edge < 0,
               $sformatf("READY fell on edge %0d, expected %0d; TIMEOUT edge %0d",
                         monitor_unit.fall_edge, start + DROP + 1, monitor_unit.timeout_edge));

        fall = monitor_unit.edges;
        pump_unit = 1'b0;
        unit_wait(fall + 10);
        report("unit_drop_recovered",
               monitor_unit.rise_edge == fall + 4 && ready_unit === 1'b1
                   && monitor_unit.timeout_edge < 0,
               $sformatf("READY rose again on edge %0d, expected %0d",
                         monitor_unit.rise_edge, fall + 4));
    endtask

    // PUMP high from edge 1 to 400, low on edge 401 only, then high: the
    // count starts again at edge 402, so TIMEOUT is not on edge LIMIT + 2
    task automatic unit_timeout_in_a_row;
        unit_start(1'b1);
        unit_wait(400);
        pump_unit = 1'b0;
        unit_wait(401);
        pump_unit = 1'b1;
        unit_wait(LIMIT + 20);
        report("unit_timeout_not_since_en",
               monitor_unit.timeout_edge < 0 && monitor_unit.ready_edge < 0,
               $sformatf("TIMEOUT edge %0d, READY edge %0d, expected none by edge %0d",
                         monitor_unit.timeout_edge, monitor_unit.ready_edge, LIMIT + 20));

        unit_wait(402 + LIMIT + 5);
        report("unit_timeout_in_a_row",
               monitor_unit.timeout_edge == 402 + LIMIT + 1 && monitor_unit.ready_edge < 0,
               $sformatf("TIMEOUT on edge %0d, expected %0d",
                         monitor_unit.timeout_edge, 402 + LIMIT + 1));
    endtask

    // Armed, then PUMP unknown on edges 11 to 13. Gates could take READY
    // either way, so the RTL must not give a clean low.
    task automatic unit_unknown_pump;
        int unknown_cleared;

        repeat (4) @(negedge clk);
        @(posedge clk);
        #50 en_unknown = 1'b1;
        while (monitor_unknown.edges < 10) @(negedge clk);
        pump_unknown = 1'bx;
        while (monitor_unknown.edges < 13) @(negedge clk);
        pump_unknown = 1'b1;
        while (monitor_unknown.edges < 20) @(negedge clk);
        report("unit_unknown_pump", monitor_unknown.unknown > 0,
               $sformatf("READY %b and TIMEOUT %b stayed known with PUMP unknown on three edges",
                         ready_unknown, timeout_unknown));

        en_unknown = 1'b0;
        #2;
        unknown_cleared = monitor_unknown.unknown;
        report("unit_unknown_cleared", ready_unknown === 1'b0 && timeout_unknown === 1'b0,
               $sformatf("READY %b, TIMEOUT %b 2 ns after EN fell", ready_unknown, timeout_unknown));

        repeat (4) @(negedge clk);
        @(posedge clk);
        #50 en_unknown = 1'b1;
        #1;
        while (monitor_unknown.edges < 20) @(negedge clk);
        pump_unknown = 1'b0;
        while (monitor_unknown.edges < 30) @(negedge clk);
        report("unit_unknown_restart",
               monitor_unknown.unknown == unknown_cleared && monitor_unknown.ready_edge == 24,
               $sformatf("%0d unknown samples after EN rose again, READY edge %0d, expected 24",
                         monitor_unknown.unknown - unknown_cleared, monitor_unknown.ready_edge));
    endtask

    // ----------------------------------------------------------------------
    // cases around the model
    // ----------------------------------------------------------------------

    // Normal start: READY within 4 to 5 edges of VOUT first reaching the
    // upper threshold (the comparator's delay may carry PUMP's fall past
    // one edge), and on exactly the fourth edge after PUMP first falls.
    `define MODEL_CHECK(LANE, NAME) \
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

    `define MODEL_START(LANE, NAME) \
        LANE.rise; \
        `MODEL_CHECK(LANE, NAME)

    // EN rising with the supply: PUMP at the watch as the comparator gave
    // it while its bias settled, one character an edge, then the normal
    // start. A high followed by two lows must not pass for an arrival.
    `define MODEL_POWERUP(LANE, NAME, PATTERN) \
        LANE.forced = 1'b1; \
        LANE.pump_forced = PATTERN[0] == "1"; \
        LANE.rise; \
        for (int k = 1; k < PATTERN.len(); k++) begin \
            LANE.wait_edge(k); \
            LANE.pump_forced = PATTERN[k] == "1"; \
        end \
        LANE.wait_edge(PATTERN.len()); \
        LANE.forced = 1'b0; \
        `MODEL_CHECK(LANE, NAME)

    task automatic model_powerup_tt;
        `MODEL_POWERUP(lane_powerup_tt, "model_powerup_tt", POWER_UP_TT)
    endtask

    task automatic model_powerup_ss;
        `MODEL_POWERUP(lane_powerup_ss, "model_powerup_ss", POWER_UP_SS)
    endtask

    // EN low after READY for 2 us, then a 50 ns low pulse between edges,
    // then a 0.1 ns one
    task automatic model_toggles;
        int from;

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

        // READY returns on the next arrival or after SETTLE edges of PUMP
        // low, whichever comes first. The next arrival can be a whole
        // regulation cycle away, so the wait ends on READY or edge 200.
        @(negedge clk) lane_start9.en = 1'b0;
        #0.05 report("model_en_glitch",
                     lane_start9.ready === 1'b0 && lane_start9.timeout === 1'b0,
                     $sformatf("READY %b, TIMEOUT %b 0.05 ns into a 0.1 ns pulse",
                               lane_start9.ready, lane_start9.timeout));
        #0.05 lane_start9.en = 1'b1;
        #1 while (lane_start9.ready !== 1'b1 && lane_start9.monitor.edges < 200)
            @(negedge clk);
        from = lane_start9.monitor.rise_from;
        report("model_ready_after_en_glitch",
               lane_start9.ready === 1'b1 && lane_start9.monitor.timeout_edge < 0
                   && (lane_start9.monitor.rise_edge == from + 3
                       || lane_start9.monitor.rise_edge == from + SETTLE + 1),
               $sformatf("READY %b on edge %0d, its run of PUMP from edge %0d; TIMEOUT edge %0d",
                         lane_start9.ready, lane_start9.monitor.rise_edge, from,
                         lane_start9.monitor.timeout_edge));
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

    // load beyond the pump: EN low on edge 300, then TIMEOUT LIMIT + 1
    // edges after PUMP's run began in the second start
    task automatic model_overload;
        lane_overload.rise;
        lane_overload.wait_edge(300);
        lane_overload.en = 1'b0;
        repeat (3) @(negedge clk);
        lane_overload.rise;
        lane_overload.wait_edge(LIMIT + 20);
        report("model_overload_timeout",
               lane_overload.monitor.timeout_from > 0
                   && lane_overload.monitor.timeout_edge == lane_overload.monitor.timeout_from + LIMIT + 1
                   && lane_overload.monitor.ready_edge < 0,
               $sformatf("TIMEOUT on edge %0d, PUMP high from edge %0d; READY edge %0d",
                         lane_overload.monitor.timeout_edge, lane_overload.monitor.timeout_from,
                         lane_overload.monitor.ready_edge));
    endtask

    // RANGE moved to 6 V while EN is low after a 9 V start, with the load
    // given. PUMP stays low while VOUT decays, so READY comes on the
    // SETTLE-th edge of PUMP low, and TIMEOUT must not come once the loop
    // regulates again.
    `define MODEL_RANGE(LANE, NAME, LOAD) \
        LANE.rise; \
        LANE.wait_ready(LIMIT); \
        @(negedge clk) LANE.en = 1'b0; \
        LANE.range9 = 1'b0; \
        LANE.iload  = LOAD; \
        LANE.level  = upper6; \
        repeat (10) @(negedge clk); \
        LANE.rise; \
        while (LANE.up_edge < 0 && LANE.monitor.edges < 4000) @(negedge clk); \
        LANE.wait_edge(LANE.monitor.edges + 200); \
        report({NAME, "_ready"}, \
               LANE.monitor.ready_edge == LANE.monitor.rise_from + SETTLE + 1 \
                   && LANE.monitor.rise_from == 1 && LANE.vout_rise > upper6, \
               $sformatf("READY on edge %0d with VOUT %.3f V, PUMP low from edge %0d", \
                         LANE.monitor.ready_edge, LANE.vout_rise, LANE.monitor.rise_from)); \
        report({NAME, "_no_timeout"}, \
               LANE.up_edge > 0 && LANE.monitor.timeout_edge < 0 && LANE.ready === 1'b1 \
                   && LANE.monitor.ready_falls == 0, \
               $sformatf("PUMP rose after edge %0d, TIMEOUT edge %0d, READY %b, %0d READY falls, VOUT %.3f V", \
                         LANE.up_edge, LANE.monitor.timeout_edge, LANE.ready, \
                         LANE.monitor.ready_falls, LANE.vout));

    // load stepped beyond the pump after READY: READY falls DROP + 1 edges
    // after PUMP's run began, and TIMEOUT follows in the same run
    task automatic model_collapse;
        int mark;

        lane_collapse.rise;
        lane_collapse.wait_ready(LIMIT);
        mark = lane_collapse.monitor.edges + 50;
        lane_collapse.wait_edge(mark);
        lane_collapse.iload = 50.0e-6;
        lane_collapse.wait_edge(mark + LIMIT + 20);
        report("model_collapse_ready_falls",
               lane_collapse.monitor.fall_from > mark
                   && lane_collapse.monitor.fall_edge == lane_collapse.monitor.fall_from + DROP + 1
                   && lane_collapse.vout_fall < upper9,
               $sformatf("READY fell on edge %0d with VOUT %.3f V, PUMP high from edge %0d",
                         lane_collapse.monitor.fall_edge, lane_collapse.vout_fall,
                         lane_collapse.monitor.fall_from));
        report("model_collapse_timeout",
               lane_collapse.monitor.timeout_edge == lane_collapse.monitor.timeout_from + LIMIT + 1
                   && lane_collapse.monitor.timeout_from == lane_collapse.monitor.fall_from
                   && lane_collapse.ready === 1'b0,
               $sformatf("TIMEOUT on edge %0d, PUMP high from edge %0d, READY %b",
                         lane_collapse.monitor.timeout_edge, lane_collapse.monitor.timeout_from,
                         lane_collapse.ready));
    endtask

    // CLK stopped for 200 us in mid start, then for 100 us after READY.
    // Both outputs hold while CLK is stopped. Once it runs again, PUMP is
    // high while the pump recovers VOUT, READY falls DROP + 1 edges after
    // that run began and rises again on the next arrival.
    task automatic model_clock_stop;
        int from, stopped;

        lane_stop.rise;
        lane_stop.wait_edge(100);
        clk_run = 1'b0;
        stopped = lane_stop.monitor.edges;
        repeat (1000) @(negedge clk);
        report("model_stop_before_ready_held",
               lane_stop.ready === 1'b0 && lane_stop.timeout === 1'b0
                   && lane_stop.monitor.edges == stopped,
               $sformatf("READY %b, TIMEOUT %b, %0d edges in 200 us without CLK",
                         lane_stop.ready, lane_stop.timeout, lane_stop.monitor.edges - stopped));
        clk_run = 1'b1;
        lane_stop.wait_ready(LIMIT + 100);
        lane_stop.wait_edge(lane_stop.monitor.edges + 50);
        from = lane_stop.monitor.rise_from;
        report("model_stop_before_ready_resumes",
               lane_stop.ready === 1'b1 && lane_stop.monitor.rise_edge == from + 3
                   && lane_stop.monitor.timeout_edge < 0,
               $sformatf("READY %b on edge %0d, its run of PUMP from edge %0d; TIMEOUT edge %0d",
                         lane_stop.ready, lane_stop.monitor.rise_edge, from,
                         lane_stop.monitor.timeout_edge));

        @(negedge clk_stop) clk_run = 1'b0;
        repeat (500) @(negedge clk);
        report("model_stop_ready_held",
               lane_stop.ready === 1'b1 && lane_stop.timeout === 1'b0,
               $sformatf("READY %b, TIMEOUT %b after 100 us without CLK",
                         lane_stop.ready, lane_stop.timeout));
        clk_run = 1'b1;
        from = lane_stop.monitor.edges;
        lane_stop.wait_edge(from + 300);
        report("model_stop_ready_falls",
               lane_stop.monitor.fall_from > from
                   && lane_stop.monitor.fall_edge == lane_stop.monitor.fall_from + DROP + 1
                   && lane_stop.vout_fall < upper9,
               $sformatf("READY fell on edge %0d with VOUT %.3f V, PUMP high from edge %0d",
                         lane_stop.monitor.fall_edge, lane_stop.vout_fall,
                         lane_stop.monitor.fall_from));
        report("model_stop_ready_again",
               lane_stop.ready === 1'b1 && lane_stop.monitor.fall_edge > 0
                   && lane_stop.monitor.rise_edge > lane_stop.monitor.fall_edge
                   && lane_stop.monitor.rise_edge == lane_stop.monitor.rise_from + 3
                   && lane_stop.vout_rise >= 0.98 * 9.0 && lane_stop.monitor.timeout_edge < 0,
               $sformatf("READY rose on edge %0d with VOUT %.3f V after falling on edge %0d; TIMEOUT edge %0d",
                         lane_stop.monitor.rise_edge, lane_stop.vout_rise,
                         lane_stop.monitor.fall_edge, lane_stop.monitor.timeout_edge));
    endtask

    // ----------------------------------------------------------------------
    // run
    // ----------------------------------------------------------------------

    // A lane that never reaches its edge would wait for ever, so the run
    // stops at 2 ms of simulated time with its checks unprinted.
    initial begin
        #2_000_000;
        $display("FAIL watchdog: the run had not ended by 2 ms");
        $finish;
    end

    `define ALL_MONITORS(FIELD) \
        (monitor_unit.FIELD + lane_start9.monitor.FIELD + lane_start6.monitor.FIELD \
         + lane_midstart.monitor.FIELD + lane_overload.monitor.FIELD \
         + lane_powerup_tt.monitor.FIELD + lane_powerup_ss.monitor.FIELD \
         + lane_range.monitor.FIELD \
         + lane_range_load.monitor.FIELD + lane_collapse.monitor.FIELD \
         + lane_stop.monitor.FIELD)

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
                unit_drop;
                unit_timeout_in_a_row;
            end
            unit_unknown_pump;
            begin
                `MODEL_START(lane_start9, "model_start9")
                model_toggles;
            end
            begin
                `MODEL_START(lane_start6, "model_start6")
            end
            model_midstart;
            model_overload;
            model_powerup_tt;
            model_powerup_ss;
            begin
                `MODEL_RANGE(lane_range, "model_range6", 0.0)
            end
            begin
                `MODEL_RANGE(lane_range_load, "model_range6_load", 0.4e-6)
            end
            model_collapse;
            model_clock_stop;
        join

        // sampled over the whole run, every lane but the unknown one
        report("outputs_known", `ALL_MONITORS(unknown) == 0,
               "an output was x or z on a CLK edge");
        report("outputs_exclusive", `ALL_MONITORS(both) + monitor_unknown.both == 0,
               "READY and TIMEOUT high together");
        report("outputs_low_with_en", `ALL_MONITORS(not_off) + monitor_unknown.not_off == 0,
               "an output high while EN was low or just after EN fell");

        $display("failures %0d", failures);
        $finish;
    end

endmodule
