// ==========================================================================
// boltbias_model.sv   timed real-number model of boltbias
// ==========================================================================

`timescale 1ns / 1ps

module boltbias_model (
    input  logic clk,
    input  logic en,
    input  logic range9,    // RANGE high = 9 V range
    input  real  iload,     // microphone sink, A
    output real  vout,
    output logic pump,
    output logic gclk
);

    localparam int N = 7;

    // ----------------------------------------------------------------------
    // parameters, read from +model_params=PATH at time 0
    // ----------------------------------------------------------------------

    real vdd, vref, swing;
    real c_u [1:N];
    real c_par [1:N];
    real r_switch, v_drop, c_load, r_div;
    real ratio9, ratio6, step9, step6, tau_div;
    real comp_up, comp_down, t_comp_fall, t_comp_rise;
    real t_icg_rise, t_icg_fall, t_buf_rise, t_buf_fall, t_d_rise, t_d_fall;

    localparam int COUNT = 2 * N + 22;
    bit   seen [COUNT];
    string names [COUNT];
    string scalars [22] = '{"vdd", "vref", "swing", "r_switch", "v_drop", "c_load",
                            "r_div", "ratio9", "ratio6", "step9", "step6", "tau_div",
                            "comp_up", "comp_down", "t_comp_fall", "t_comp_rise",
                            "t_icg_rise", "t_icg_fall", "t_buf_rise", "t_buf_fall",
                            "t_d_rise", "t_d_fall"};

    function automatic int lookup(string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    task automatic store(int index, real value);
        if (index < N)          c_u[index + 1] = value;
        else if (index < 2 * N) c_par[index - N + 1] = value;
        else case (index - 2 * N)
            0:  vdd         = value;
            1:  vref        = value;
            2:  swing       = value;
            3:  r_switch    = value;
            4:  v_drop      = value;
            5:  c_load      = value;
            6:  r_div       = value;
            7:  ratio9      = value;
            8:  ratio6      = value;
            9:  step9       = value;
            10: step6       = value;
            11: tau_div     = value;
            12: comp_up     = value;
            13: comp_down   = value;
            14: t_comp_fall = value;
            15: t_comp_rise = value;
            16: t_icg_rise  = value;
            17: t_icg_fall  = value;
            18: t_buf_rise  = value;
            19: t_buf_fall  = value;
            20: t_d_rise    = value;
            21: t_d_fall    = value;
            default: $fatal(1, "boltbias_model: no slot for parameter %0d", index);
        endcase
    endtask

    initial begin
        string path, line, name, rest;
        real   value;
        int    channel, fields, index, row;
        for (int k = 1; k <= N; k++) begin
            names[k - 1]     = $sformatf("c_u%0d", k);
            names[N + k - 1] = $sformatf("c_par%0d", k);
        end
        for (int i = 0; i < 22; i++) names[2 * N + i] = scalars[i];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "boltbias_model: no +model_params=PATH");
        channel = $fopen(path, "r");
        if (channel == 0)
            $fatal(1, "boltbias_model: cannot read %s", path);
        row = 0;
        while ($fgets(line, channel)) begin
            row++;
            name = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "boltbias_model: %s line %0d is not 'name value': %s", path, row, line);
            index = lookup(name);
            if (index < 0)
                $fatal(1, "boltbias_model: %s line %0d: unknown parameter %s", path, row, name);
            store(index, value);
            seen[index] = 1;
        end
        $fclose(channel);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "boltbias_model: %s does not set %s", path, names[i]);
        for (int k = 1; k <= N; k++)
            if (c_u[k] <= 0 || c_par[k] < 0)
                $fatal(1, "boltbias_model: stage %0d capacitances must be positive", k);
        if (r_switch <= 0 || c_load <= 0 || r_div <= 0 || tau_div <= 0)
            $fatal(1, "boltbias_model: r_switch, c_load, r_div and tau_div must be positive");
    end

    // ----------------------------------------------------------------------
    // clock gating latch and four-phase clock
    // ----------------------------------------------------------------------

    // The latch is shut while CLK is high, so GCLK passes whole periods of
    // CLK with EN and PUMP as they stood at its rising edge.
    logic enable = 0;
    logic clke   = 0;
    logic clkp   = 0;

    initial gclk = 0;

    always @(posedge clk) begin
        enable = en & pump;
        if (enable) gclk <= #(t_icg_rise * 1e9) 1'b1;
    end

    always @(negedge clk)
        if (enable) gclk <= #(t_icg_fall * 1e9) 1'b0;

    always @(posedge en or negedge en)
        if (!en) begin
            enable = 0;
            gclk  <= #(t_icg_fall * 1e9) 1'b0;
        end

    // CLKE and CLKEB follow GCLK, CLK and CLKB follow CLKE by t_d
    always @(gclk) clke <= #((gclk ? t_buf_rise : t_buf_fall) * 1e9) gclk;
    always @(clke) clkp <= #((clke ? t_d_rise : t_d_fall) * 1e9) clke;

    // ----------------------------------------------------------------------
    // pump ladder, output and load
    // ----------------------------------------------------------------------

    // v[k] is stage node k; v[0] stands for VDD. Odd stages sit on CLK and
    // even stages on CLKB. Switch k joins v[k-1] to v[k]: odd switches
    // conduct while CLK and CLKE are both low, even switches while both are
    // high, so each turns off on its early edge, t_d before the main one.
    real v [0:N];
    real vslow, vfb, t_last;
    logic state_e, state_p, request;

    function automatic real node_c(int k);
        return c_u[k] + c_par[k];
    endfunction

    // charge sharing of two nodes through r_switch for dt, exactly
    task automatic share(int a, int b, real dt);
        real ca, cb, cs, d, q;
        cb = node_c(b);
        if (a == 0) begin
            v[b] = vdd - (vdd - v[b]) * $exp(-dt / (r_switch * cb));
        end else begin
            ca = node_c(a);
            cs = ca * cb / (ca + cb);
            d  = v[a] - v[b];
            q  = d * (1.0 - $exp(-dt / (r_switch * cs))) * cs;
            v[a] = v[a] - q / ca;
            v[b] = v[b] + q / cb;
        end
    endtask

    // output device into the load: conducts once v[N] passes vout by v_drop
    task automatic deliver(real dt);
        real cs, d, q;
        d = v[N] - vout - v_drop;
        if (d > 0) begin
            cs = node_c(N) * c_load / (node_c(N) + c_load);
            q  = d * (1.0 - $exp(-dt / (r_switch * cs))) * cs;
            v[N] = v[N] - q / node_c(N);
            vout = vout + q / c_load;
        end
    endtask

    // microphone sink and divider string, exact over dt
    task automatic drain(real dt);
        real sink;
        sink = (vout > 0) ? iload : 0.0;
        vout = (vout + sink * r_div) * $exp(-dt / (r_div * c_load)) - sink * r_div;
        if (vout < 0) vout = 0;
    endtask

    // divider with its ladder, and the comparator with its two thresholds
    // and delays; a crossing is placed between updates by interpolation
    task automatic compare(real dt, real now);
        real ratio, step, previous, level, crossed, delay;
        ratio    = range9 ? ratio9 : ratio6;
        step     = range9 ? step9 : step6;
        previous = vfb;
        vslow    = vout + (vslow - vout) * $exp(-dt / tau_div);
        vfb      = ratio * (vslow + step * (vout - vslow));
        level    = request ? vref + comp_up : vref + comp_down;
        if ((request && vfb > level) || (!request && vfb < level)) begin
            crossed = now - dt * (vfb - level) / (vfb - previous);
            delay   = (request ? t_comp_fall : t_comp_rise) - (now - crossed);
            if (delay < 0) delay = 0;
            request = !request;
            pump <= #(delay * 1e9) request;
        end
    endtask

    task automatic update;
        real now, dt;
        now = $realtime * 1e-9;
        dt  = now - t_last;
        if (dt > 0) begin
            for (int k = 1; k <= N; k++)
                if ((k % 2 == 1) ? (!state_p && !state_e) : (state_p && state_e))
                    share(k - 1, k, dt);
            deliver(dt);
            drain(dt);
            compare(dt, now);
        end
        if (clkp !== state_p) begin
            for (int k = 1; k <= N; k++)
                v[k] = v[k] + ((k % 2 == 1) == clkp ? 1.0 : -1.0) * swing * c_u[k] / node_c(k);
            state_p = clkp;
        end
        state_e = clke;
        t_last  = now;
    endtask

    // Every node starts discharged, but CLKB rests high from power-up, so
    // the even stages start one kick up.
    initial begin
        #0;
        for (int k = 0; k <= N; k++) v[k] = 0;
        for (int k = 2; k <= N; k += 2) v[k] = swing * c_u[k] / node_c(k);
        vout    = 0;
        vslow   = 0;
        vfb     = 0;
        t_last  = 0;
        state_e = 0;
        state_p = 0;
        request = 1;
        pump    = 1;
    end

    always @(clk or clke or clkp) update();

endmodule
