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

    localparam int N     = 7;
    localparam int BOOST = N + 1;

    // ----------------------------------------------------------------------
    // parameters, read from +model_params=PATH at time 0
    // ----------------------------------------------------------------------

    localparam int STAGED  = 7;
    localparam int SCALARS = 55;
    localparam int COUNT   = STAGED * N + SCALARS;

    string staged [STAGED] = '{"c_u", "c_par", "c_aux", "c_auxpar", "init_v", "init_aux",
                               "init_gate"};
    string scalars [SCALARS] = '{
        "vdd", "vref", "swing", "c_boost", "c_boostpar", "c_load", "r_div",
        "ratio9", "ratio6", "step9", "step6", "tau_div",
        "comp_up", "comp_down", "t_comp_fall", "t_comp_rise",
        "t_icg_rise", "t_icg_fall", "t_buf_rise", "t_buf_fall", "t_d_rise", "t_d_fall",
        "sw_i0", "sw_vt", "sw_slope", "sw_theta", "sw_body",
        "ti_i0", "ti_vt", "ti_slope", "ti_theta", "bd_is", "bd_slope", "bd_g", "bd_v0",
        "md_i0", "md_vt", "md_slope", "md_body", "md1_i0", "md1_vt", "md1_slope", "md1_body",
        "pm_i0", "pm_vt", "pm_slope", "pm_theta",
        "scale_out", "scale_boost", "scale_pj", "scale_inv", "scale_mdj", "c_gate", "init_boost", "init_vout"};

    string names [COUNT];
    real   values [COUNT];
    bit    seen [COUNT];

    real vdd, vref, swing;
    real c_u [1:N];
    real c_par [1:N];
    real c_aux [1:N];
    real c_auxpar [1:N];
    real init_v [1:N];
    real init_aux [1:N];
    real init_gate [1:N];
    real c_boost, c_boostpar, c_load, r_div;
    real ratio9, ratio6, step9, step6, tau_div;
    real comp_up, comp_down, t_comp_fall, t_comp_rise;
    real t_icg_rise, t_icg_fall, t_buf_rise, t_buf_fall, t_d_rise, t_d_fall;
    real sw_i0, sw_vt, sw_slope, sw_theta, sw_body, ti_i0, ti_vt, ti_slope, ti_theta;
    real bd_is, bd_slope, bd_g, bd_v0, bd_knee;
    real md_i0, md_vt, md_slope, md_body, md1_i0, md1_vt, md1_slope, md1_body;
    real pm_i0, pm_vt, pm_slope, pm_theta;
    real scale_out, scale_boost, scale_pj, scale_inv, scale_mdj, c_gate, init_boost, init_vout;

    function automatic int lookup(string name);
        for (int i = 0; i < COUNT; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real get(string name);
        return values[lookup(name)];
    endfunction

    function automatic real staged_get(string name, int k);
        return values[lookup($sformatf("%s%0d", name, k))];
    endfunction

    initial begin
        string path, line, name, rest;
        real   value;
        int    channel, fields, index, row;
        for (int j = 0; j < STAGED; j++)
            for (int k = 1; k <= N; k++)
                names[j * N + k - 1] = $sformatf("%s%0d", staged[j], k);
        for (int i = 0; i < SCALARS; i++) names[STAGED * N + i] = scalars[i];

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
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(channel);
        for (int i = 0; i < COUNT; i++)
            if (!seen[i]) $fatal(1, "boltbias_model: %s does not set %s", path, names[i]);

        for (int k = 1; k <= N; k++) begin
            c_u[k]       = staged_get("c_u", k);
            c_par[k]     = staged_get("c_par", k);
            c_aux[k]     = staged_get("c_aux", k);
            c_auxpar[k]  = staged_get("c_auxpar", k);
            init_v[k]    = staged_get("init_v", k);
            init_aux[k]  = staged_get("init_aux", k);
            init_gate[k] = staged_get("init_gate", k);
            if (c_u[k] <= 0 || c_par[k] < 0 || c_aux[k] <= 0 || c_auxpar[k] < 0)
                $fatal(1, "boltbias_model: stage %0d capacitances must be positive", k);
        end
        vdd         = get("vdd");
        vref        = get("vref");
        swing       = get("swing");
        c_boost     = get("c_boost");
        c_boostpar  = get("c_boostpar");
        c_load      = get("c_load");
        r_div       = get("r_div");
        ratio9      = get("ratio9");
        ratio6      = get("ratio6");
        step9       = get("step9");
        step6       = get("step6");
        tau_div     = get("tau_div");
        comp_up     = get("comp_up");
        comp_down   = get("comp_down");
        t_comp_fall = get("t_comp_fall");
        t_comp_rise = get("t_comp_rise");
        t_icg_rise  = get("t_icg_rise");
        t_icg_fall  = get("t_icg_fall");
        t_buf_rise  = get("t_buf_rise");
        t_buf_fall  = get("t_buf_fall");
        t_d_rise    = get("t_d_rise");
        t_d_fall    = get("t_d_fall");
        sw_i0       = get("sw_i0");
        sw_vt       = get("sw_vt");
        sw_slope    = get("sw_slope");
        sw_theta    = get("sw_theta");
        sw_body     = get("sw_body");
        ti_i0       = get("ti_i0");
        ti_vt       = get("ti_vt");
        ti_slope    = get("ti_slope");
        ti_theta    = get("ti_theta");
        bd_is       = get("bd_is");
        bd_slope    = get("bd_slope");
        bd_g        = get("bd_g");
        bd_v0       = get("bd_v0");
        md_i0       = get("md_i0");
        md_vt       = get("md_vt");
        md_slope    = get("md_slope");
        md_body     = get("md_body");
        pm_i0       = get("pm_i0");
        pm_vt       = get("pm_vt");
        pm_slope    = get("pm_slope");
        pm_theta    = get("pm_theta");
        scale_out   = get("scale_out");
        scale_boost = get("scale_boost");
        scale_pj    = get("scale_pj");
        scale_inv   = get("scale_inv");
        scale_mdj   = get("scale_mdj");
        md1_i0      = get("md1_i0");
        md1_vt      = get("md1_vt");
        md1_slope   = get("md1_slope");
        md1_body    = get("md1_body");
        c_gate      = get("c_gate");
        init_boost  = get("init_boost");
        init_vout   = get("init_vout");
        if (c_boost <= 0 || c_load <= 0 || r_div <= 0 || tau_div <= 0 || c_gate <= 0)
            $fatal(1, "boltbias_model: c_boost, c_load, r_div, tau_div and c_gate must be positive");
        if (sw_i0 <= 0 || sw_slope <= 0 || sw_theta < 0 || ti_i0 <= 0 || ti_slope <= 0
                || ti_theta < 0 || bd_is <= 0 || bd_slope <= 0
                || md_i0 <= 0 || md_slope <= 0 || md1_i0 <= 0 || md1_slope <= 0
                || pm_i0 <= 0 || pm_slope <= 0 || pm_theta < 0 || bd_g <= 0)
            $fatal(1, "boltbias_model: device law parameters out of range");

        // knee of the body diode, where its exponential meets its line
        begin
            real low, high, middle;
            low  = bd_v0;
            high = bd_v0 + 3.0;
            if (bd_is * ($exp(high / bd_slope) - 1.0) < bd_g * (high - bd_v0))
                $fatal(1, "boltbias_model: the body diode's exponential never meets its line");
            repeat (60) begin
                middle = 0.5 * (low + high);
                if (bd_is * ($exp(middle / bd_slope) - 1.0) < bd_g * (middle - bd_v0)) low = middle;
                else high = middle;
            end
            bd_knee = 0.5 * (low + high);
        end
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
    // device laws
    // ----------------------------------------------------------------------

    // ln(1 + e^x) without overflow
    function automatic real softplus(real x);
        if (x > 40.0) return x;
        if (x < -40.0) return $exp(x);
        return $ln(1.0 + $exp(x));
    endfunction

    function automatic real ekv(real x);
        real s;
        s = softplus(x / 2.0);
        return s * s;
    endfunction

    // Switch law: channel current from a to b, the switch's p-well on a,
    // with gate vg. Continuous from weak to strong inversion, with the
    // source the lower terminal and the threshold lowered by the p-well's
    // forward bias, up to 0.5 V of it.
    function automatic real channel(real va, real vb, real vg);
        real high, low, sign, threshold, forward, reverse, over;
        if (va >= vb) begin
            high = va; low = vb; sign = 1.0;
            threshold = sw_vt - sw_body * ((va - vb < 0.5) ? va - vb : 0.5);
        end else begin
            high = vb; low = va; sign = -1.0;
            threshold = sw_vt;
        end
        forward = ekv((vg - low - threshold) / sw_slope);
        reverse = ekv((vg - high - threshold) / sw_slope);
        over    = 2.0 * sw_slope * softplus((vg - low - threshold) / (2.0 * sw_slope));
        return sign * sw_i0 * (forward - reverse) / (1.0 + sw_theta * over);
    endfunction

    // Tied law: the switch's kind with gate and p-well on a, scaled
    function automatic real tied(real va, real vb, real scale);
        real over;
        if (va <= vb) return 0.0;
        over = 2.0 * ti_slope * softplus((va - vb - ti_vt) / (2.0 * ti_slope));
        return scale * ti_i0 * (ekv((va - vb - ti_vt) / ti_slope) - ekv(-ti_vt / ti_slope))
               / (1.0 + ti_theta * over);
    endfunction

    // PMOS law: channel current from a to b of the aux inverter's PMOS
    // with gate vg, the source the higher terminal
    function automatic real pchannel(real va, real vb, real vg);
        real high, low, sign, forward, reverse, over;
        if (va >= vb) begin
            high = va; low = vb; sign = 1.0;
        end else begin
            high = vb; low = va; sign = -1.0;
        end
        forward = ekv((high - vg - pm_vt) / pm_slope);
        reverse = ekv((low - vg - pm_vt) / pm_slope);
        over    = 2.0 * pm_slope * softplus((high - vg - pm_vt) / (2.0 * pm_slope));
        return sign * pm_i0 * (forward - reverse) / (1.0 + pm_theta * over);
    endfunction

    // Aux diode law: drain and gate at va, source at vb, p-well at vbody.
    // Stage 1's diode is longer and has a law of its own.
    function automatic real aux_diode(real va, real vb, real vbody, int k);
        real i0, vt, slope, body, threshold;
        if (va <= vb) return 0.0;
        if (k == 1) begin
            i0 = md1_i0; vt = md1_vt; slope = md1_slope; body = md1_body;
        end else begin
            i0 = md_i0; vt = md_vt; slope = md_slope; body = md_body;
        end
        threshold = vt + body * (vb - vbody);
        return i0 * (ekv((va - vb - threshold) / slope) - ekv(-threshold / slope));
    endfunction

    // ----------------------------------------------------------------------
    // pump ladder, aux nodes, output and load
    // ----------------------------------------------------------------------

    // node[k] is stage node k, node[0] stands for VDD, then VBOOST, VOUT,
    // the aux nodes and the switch gates. Odd stages sit on CLK and even
    // stages on CLKB. Switch k joins node[k-1] to node[k] with its gate
    // driven by the aux inverter: its PMOS pulls the gate to aux k while
    // the stage's clock is low, its NMOS to node[k-1] while it is high.
    // Aux k is kicked on the early phase of stage k+1's clock and refilled
    // from node[k+1] through its diode.
    localparam int OUT   = N + 2;
    localparam int AUX   = N + 2;     // aux k is node[AUX + k]
    localparam int GATE  = AUX + N;   // gate k is node[GATE + k]
    localparam int NODES = GATE + N + 1;

    localparam int STAGE = 0;
    localparam int TIED  = 1;
    localparam int FEED  = 2;
    localparam int PULL  = 3;
    localparam int PUSH  = 4;

    real node [0:NODES - 1];
    real cap [0:NODES - 1];
    real vslow, vfb, t_last;
    logic state_e, state_p, request;

    localparam real H_FIRST = 0.25e-9;
    localparam real H_LAST  = 100e-9;
    real h_next = H_FIRST;

    // p-well of stage k's aux diode: V(k-2), VSS for stage 1, VDD for
    // stage 2, V2 for stage 3
    function automatic int md_node(int k);
        return (k == 3) ? 2 : k - 2;
    endfunction

    function automatic real md_well(int k);
        return (k == 1) ? 0.0 : node[md_node(k)];
    endfunction

    // channel current from a to b: a stage switch, a device with its gate
    // on a (boost diode, output device), an aux diode, or the aux
    // inverter's PMOS and NMOS, each with its gate on node[k]
    function automatic real path_current(int kind, int k, real va, real vb, real scale);
        case (kind)
            STAGE:   return channel(va, vb, node[GATE + k]);
            TIED:    return tied(va, vb, scale);
            FEED:    return aux_diode(va, vb, md_well(k), k);
            PULL:    return pchannel(va, vb, node[k]);
            default: return scale * channel(va, vb, node[k]);
        endcase
    endfunction

    // Moves charge from node a to node b over h through a channel, with
    // the conductance i/dv frozen at its value after half a step. The
    // exact exponential of a frozen conductance never overshoots.
    task automatic pass(int kind, int k, int a, int b, real scale, real h);
        real da, cs, i, q, pa, pb, g;
        da = node[a] - node[b];
        if (da == 0.0) return;
        cs = (cap[a] == 0.0) ? cap[b] : cap[a] * cap[b] / (cap[a] + cap[b]);
        i  = path_current(kind, k, node[a], node[b], scale);
        if (i == 0.0) return;
        q  = da * cs * (1.0 - $exp(-0.5 * h * (i / da) / cs));
        pa = (cap[a] == 0.0) ? node[a] : node[a] - q / cap[a];
        pb = node[b] + q / cap[b];
        i  = path_current(kind, k, pa, pb, scale);
        g  = (pa == pb) ? i / da : i / (pa - pb);
        if (g <= 0.0) return;
        q  = da * cs * (1.0 - $exp(-h * g / cs));
        if (cap[a] != 0.0) node[a] = node[a] - q / cap[a];
        node[b] = node[b] + q / cap[b];
    endtask

    // Drop left on a body diode after t on its exponential, solved
    // exactly: with w = exp(-dv/s), dw/dt = (Is / (s Cs)) (1 - w).
    function automatic real exponential_drop(real drop, real cs, real scale, real t);
        real x, m, w;
        x = scale * bd_is * t / (bd_slope * cs);
        m = (x < 1e-6) ? x * (1.0 - 0.5 * x) : 1.0 - $exp(-x);
        w = $exp(-drop / bd_slope) * (1.0 - m) + m;
        return -bd_slope * $ln(w);
    endfunction

    // Body diode from node a (p-well) to node b over h: on its line down to
    // the knee, then on its exponential.
    task automatic junction(int a, int b, real scale, real h);
        real da, cs, rate, t1, left, q;
        da = node[a] - node[b];
        if (da < -20.0 * bd_slope) return;
        cs = (cap[a] == 0.0) ? cap[b] : cap[a] * cap[b] / (cap[a] + cap[b]);
        if (da > bd_knee) begin
            rate = scale * bd_g / cs;
            t1   = $ln((da - bd_v0) / (bd_knee - bd_v0)) / rate;
            if (t1 >= h) left = bd_v0 + (da - bd_v0) * $exp(-rate * h);
            else left = exponential_drop(bd_knee, cs, scale, h - t1);
        end else begin
            left = exponential_drop(da, cs, scale, h);
        end
        q = (da - left) * cs;
        if (cap[a] != 0.0) node[a] = node[a] - q / cap[a];
        node[b] = node[b] + q / cap[b];
    endtask

    task automatic advance(real h);
        for (int k = 1; k <= N; k++) begin
            pass(PULL, k, AUX + k, GATE + k, 1.0, h);
            junction(GATE + k, AUX + k, scale_pj, h);
            pass(PUSH, k, k - 1, GATE + k, scale_inv, h);
            pass(STAGE, k, k - 1, k, 1.0, h);
            junction(k - 1, k, 1.0, h);
        end
        pass(TIED, 0, N, BOOST, scale_boost, h);
        junction(N, BOOST, scale_boost, h);
        pass(TIED, 0, N, OUT, scale_out, h);
        junction(N, OUT, scale_out, h);
        for (int k = 1; k <= N; k++) begin
            pass(FEED, k, k + 1, AUX + k, 1.0, h);
            if (k > 1) junction(md_node(k), AUX + k, scale_mdj, h);
        end
    endtask

    // microphone sink and divider string, exact over dt
    task automatic drain(real dt);
        real sink;
        sink = (node[OUT] > 0) ? iload : 0.0;
        node[OUT] = (node[OUT] + sink * r_div) * $exp(-dt / (r_div * c_load)) - sink * r_div;
        if (node[OUT] < 0) node[OUT] = 0;
    endtask

    // divider with its ladder, and the comparator with its two thresholds
    // and delays; a crossing is placed between updates by interpolation
    task automatic compare(real dt, real now);
        real ratio, ladder, previous, level, crossed, delay;
        ratio    = range9 ? ratio9 : ratio6;
        ladder   = range9 ? step9 : step6;
        previous = vfb;
        vslow    = node[OUT] + (vslow - node[OUT]) * $exp(-dt / tau_div);
        vfb      = ratio * (vslow + ladder * (node[OUT] - vslow));
        level    = request ? vref + comp_up : vref + comp_down;
        if ((request && vfb > level) || (!request && vfb < level)) begin
            crossed = now - dt * (vfb - level) / (vfb - previous);
            delay   = (request ? t_comp_fall : t_comp_rise) - (now - crossed);
            if (delay < 0) delay = 0;
            request = !request;
            pump <= #(delay * 1e9) request;
        end
    endtask

    // Steps restart short after every phase edge, when the transfers are
    // fastest, and double up to H_LAST while no edge comes, so that a
    // stopped clock costs one step a CLK edge.
    task automatic update;
        real now, dt, h, done;
        now = $realtime * 1e-9;
        dt  = now - t_last;
        if (dt > 0) begin
            done = 0.0;
            h    = h_next;
            while (done < dt) begin
                if (h > dt - done) h = dt - done;
                advance(h);
                drain(h);
                done   = done + h;
                h_next = (2.0 * h_next < H_LAST) ? 2.0 * h_next : H_LAST;
                h      = h_next;
            end
            compare(dt, now);
        end
        if (clkp !== state_p || clke !== state_e) h_next = H_FIRST;
        if (clkp !== state_p) begin
            for (int k = 1; k <= N; k++)
                node[k] = node[k] + ((k % 2 == 1) == clkp ? 1.0 : -1.0) * swing * c_u[k] / cap[k];
            node[BOOST] = node[BOOST] + (clkp ? -1.0 : 1.0) * swing * c_boost / cap[BOOST];
            state_p = clkp;
        end
        if (clke !== state_e) begin
            for (int k = 1; k <= N; k++)
                node[AUX + k] = node[AUX + k]
                    + ((k % 2 == 0) == clke ? 1.0 : -1.0) * swing * c_aux[k] / cap[AUX + k];
            state_e = clke;
        end
        vout   = node[OUT];
        t_last = now;
    endtask

    // The nodes start where the transistors stand when EN rises, with
    // CLKB and CLKEB high.
    initial begin
        #0;
        node[0] = vdd;
        cap[0]  = 0.0;
        for (int k = 1; k <= N; k++) begin
            node[k]       = init_v[k];
            cap[k]        = c_u[k] + c_par[k];
            node[AUX + k] = init_aux[k];
            cap[AUX + k]  = c_aux[k] + c_auxpar[k];
            node[GATE + k] = init_gate[k];
            cap[GATE + k]  = c_gate;
        end
        node[BOOST] = init_boost;
        cap[BOOST]  = c_boost + c_boostpar;
        node[OUT]   = init_vout;
        cap[OUT]    = c_load;
        vout     = init_vout;
        vslow    = vout;
        vfb      = (range9 ? ratio9 : ratio6) * vout;
        t_last   = 0;
        state_e  = 0;
        state_p  = 0;
        request  = 1;
        pump     = 1;
    end

    always @(clk or clke or clkp) update();

endmodule
