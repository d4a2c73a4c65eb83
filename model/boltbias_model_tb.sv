// ==========================================================================
// boltbias_model_tb.sv   start-up and record runs of the model
// ==========================================================================

`timescale 1ns / 1ps

module boltbias_model_tb;

    logic clk    = 0;
    logic en     = 0;
    logic range9 = 1;
    real  iload  = 1e-6;
    real  vout;
    logic pump, gclk;

    boltbias_model dut (.*);

    // ----------------------------------------------------------------------
    // stimulus, as the transistor start-up
    // ----------------------------------------------------------------------

    // 5 MHz with 1 ns edges, so each edge is taken at its midpoint. EN rises
    // at 1 us with the clock's fifth rising edge and misses it, as the
    // latch does.
    initial begin
        #0.5;
        forever begin
            clk = 1;
            #100;
            clk = 0;
            #100;
        end
    end

    initial #1000.5 en = 1;

    // ----------------------------------------------------------------------
    // samples
    // ----------------------------------------------------------------------

    // +model_out=PATH        samples "time vout pump gclk", time in s
    // +model_stop_us=T       end of the run
    // +model_stop_v=V        ends the run early once vout passes V
    // +model_sample_ns=S     sample interval
    // +model_range=9|6       RANGE
    string path;
    real   stop_us, stop_v, sample_ns;
    int    channel, range_v;

    initial begin
        if (!$value$plusargs("model_out=%s", path))
            $fatal(1, "boltbias_model_tb: no +model_out=PATH");
        if (!$value$plusargs("model_stop_us=%f", stop_us) || stop_us <= 0)
            $fatal(1, "boltbias_model_tb: no +model_stop_us=T");
        if (!$value$plusargs("model_stop_v=%f", stop_v))
            stop_v = 1e9;
        if (!$value$plusargs("model_sample_ns=%f", sample_ns) || sample_ns <= 0)
            $fatal(1, "boltbias_model_tb: no +model_sample_ns=S");
        if (!$value$plusargs("model_range=%d", range_v) || !(range_v == 9 || range_v == 6))
            $fatal(1, "boltbias_model_tb: +model_range must be 9 or 6");
        range9 = (range_v == 9);
        channel = $fopen(path, "w");
        if (channel == 0)
            $fatal(1, "boltbias_model_tb: cannot write %s", path);
        $fwrite(channel, "time vout pump gclk\n");

        #(sample_ns);
        while ($realtime < stop_us * 1e3) begin
            $fwrite(channel, "%.6e %.6f %0d %0d\n", $realtime * 1e-9, vout, pump, gclk);
            if (vout > stop_v) break;
            #(sample_ns);
        end
        $fclose(channel);
        $finish;
    end

endmodule
