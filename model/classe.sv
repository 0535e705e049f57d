// classe: the class-E output stage of azodrainpa as its state equations, in real numbers.
//
// The stage, from the drain supply VD to the 50 ohm load:
//
//   VD --LF--RF--+-- SWD --C0--L0--R0--LM--RM--+-- RFOUT
//                |                              |
//        switch I(vg, vs) ,  shunt Cp(vs)       CO || RL
//        lossy branch RB--CB, drive i_inj(t) + i_sw(t; VD)
//
// States: vs (V(SWD)), v_b (the lossy branch's CB), i_f (feed current), v_c0 (series C0),
// i_s (series branch current), v_o (V(RFOUT)). With the gate waveform vg(t; VD) of one period:
//
//   vg(t; VD)      = vg0(t) + dvg(t; VD)
//   Cp(vs) dvs/dt  = i_f - I(vg, vs) - i_s + i_inj(t) + i_sw(t; VD) - (vs - v_b) / RB
//   CB dv_b/dt     = (vs - v_b) / RB
//   LF di_f/dt     = VD - RF i_f - vs
//   C0 dv_c0/dt    = i_s
//   (L0 + LM) di_s/dt = vs - v_c0 - (R0 + RM) i_s - v_o
//   CO dv_o/dt     = i_s - v_o / RL
//
// I(vg, vs) is the switch's own drain current (extracted device, DC sweep at the corner;
// the reverse region below 0 V, its drain junction included). Csh(vs) is everything on
// SWD with the switch off and its driven nodes held by their own drivers (AC at the
// carrier: the switch's drain and gate-drain capacitance, both neutralising MIMs, the
// drawn wiring). Part of it reaches ground through the drivers' channels and the switch's
// body: the lossy branch RB-CB, fitted to the shunt's conductance at the carrier and at
// twice it. Cp(vs) is the rest, Csh(vs) less CB's share at the carrier.
//
// The drive: vg0(t) and i_inj(t) come from one run of the guard, driver and core with SWD
// held at 0 V: i_inj is what the gate and the two neutralising nodes push into SWD as they
// switch (their feedthrough, net of neutralisation). With the drain swinging, the drive
// answers through the same capacitances: the gate's edges come later (Miller), and the
// driven nodes push a different current. dvg(t; VD) and i_sw(t; VD) are those changes,
// from the same run with SWD driven by the model's own V(SWD) at two drain levels VA and
// VB (calibration levels): dvg is the gate's change, i_sw the current into SWD that the
// terms above do not give on that waveform. Between and beyond VA and VB both are linear
// in VD.
//
// CO is the match's shunt MIM with what the core and the wiring add at RFOUT. Every value
// comes from the block runs at one corner (benches/model.py writes them); nothing here is
// fitted to the transistors' Pout.
//
// steady() integrates the equations with fourth-order Runge-Kutta, from the DC state, for
// CYCLES carrier periods, and takes the fundamental of v_o over the last AVERAGE periods
// (its phase against RFIN's fundamental, whose phase is zero at the tables' t = 0), and the
// drain supply's mean current.
`timescale 1ns / 1ps
module classe;
    localparam integer STEPS   = 800;   // RK4 steps a carrier period (0.51 ps)
    localparam integer CYCLES  = 24;    // from the DC state; the slowest mode decays in ~1
    localparam integer AVERAGE = 4;     // periods of the Fourier sum
    localparam real    PI      = 3.14159265358979;

    // ---- parameters, from the block runs at one corner
    real freq;                          // carrier, Hz
    real lf, rf;                        // DC feed: L and its series R
    real c0, l0, r0;                    // series branch
    real lm, rm;                        // L-match series L and R
    real co, rl;                        // RFOUT: shunt capacitance and the load
    real rb, cb;                        // the shunt's lossy branch
    integer ncv;                        // Csh(vs) on a uniform grid of drain voltage
    real cv_v0, cv_dv;
    real cv_c [0:127];
    integer nvg, nvd;                   // I(vg, vs) on a uniform grid, row by vg
    real sw_vg0, sw_dvg, sw_vd0, sw_dvd;
    real sw_i [0:8191];
    integer ng;                         // the drive's tables over one period, t = k T / ng
    real g_v [0:1023];                  // vg0(t)
    real g_i [0:1023];                  // i_inj(t)
    real cal_a, cal_b;                  // the calibration levels VA, VB of the drain supply
    real g_da [0:1023];                 // dvg(t) at VA and at VB
    real g_db [0:1023];
    real g_ra [0:1023];                 // i_sw(t) at VA and at VB
    real g_rb [0:1023];
    real wave_vs [0:STEPS-1];             // V(SWD) over the last period of the last solve

    // ---- reading the parameter file: lines "name count value ...", '#' lines skipped
    params_file file();

    // one of the drive's swing tables from the file's present line
    task automatic table_in(input integer which, input integer n);
        integer k;
        if (n != ng) $fatal(1, "classe: %s has %0d points, gate %0d", file.key, n, ng);
        for (k = 0; k < n; k = k + 1)
            case (which)
                0: g_da[k] = file.vals[k];
                1: g_db[k] = file.vals[k];
                2: g_ra[k] = file.vals[k];
                default: g_rb[k] = file.vals[k];
            endcase
    endtask

    task automatic load(input string path);
        integer k, ok, seen;
        seen = 0;
        file.open_file(path);
        forever begin
            file.next(ok);
            if (!ok) break;
            begin : entry
                string key;
                integer n;
                key = file.key;
                n = file.n;
                if (0) ;
                    else if (key == "freq")  begin freq = file.vals[0]; seen = seen | 1; end
                    else if (key == "lf")    begin lf = file.vals[0]; rf = file.vals[1]; seen = seen | 2; end
                    else if (key == "c0")    begin c0 = file.vals[0]; seen = seen | 4; end
                    else if (key == "l0")    begin l0 = file.vals[0]; r0 = file.vals[1]; seen = seen | 8; end
                    else if (key == "lm")    begin lm = file.vals[0]; rm = file.vals[1]; seen = seen | 16; end
                    else if (key == "co")    begin co = file.vals[0]; seen = seen | 32; end
                    else if (key == "rl")    begin rl = file.vals[0]; seen = seen | 64; end
                    else if (key == "lossy") begin rb = file.vals[0]; cb = file.vals[1]; seen = seen | 2048; end
                    else if (key == "calib") begin cal_a = file.vals[0]; cal_b = file.vals[1]; seen = seen | 8192; end
                    else if (key == "csh")   begin  // v0 dv c(v0) c(v0+dv) ...
                        cv_v0 = file.vals[0]; cv_dv = file.vals[1]; ncv = n - 2;
                        if (ncv < 2 || ncv > 128) $fatal(1, "classe: csh has %0d points", ncv);
                        for (k = 0; k < ncv; k = k + 1) cv_c[k] = file.vals[k + 2];
                        seen = seen | 128;
                    end
                    else if (key == "switch") begin // nvg nvd vg0 dvg vd0 dvd, then I row by vg
                        nvg = $rtoi(file.vals[0]); nvd = $rtoi(file.vals[1]);
                        sw_vg0 = file.vals[2]; sw_dvg = file.vals[3]; sw_vd0 = file.vals[4]; sw_dvd = file.vals[5];
                        if (nvg < 2 || nvd < 2 || n != 6 + nvg * nvd)
                            $fatal(1, "classe: switch table of %0d values for %0d x %0d", n - 6, nvg, nvd);
                        for (k = 0; k < nvg * nvd; k = k + 1) sw_i[k] = file.vals[k + 6];
                        seen = seen | 256;
                    end
                    else if (key == "gate")  begin
                        ng = n;
                        if (ng > 1024) $fatal(1, "classe: gate table of %0d points", ng);
                        for (k = 0; k < n; k = k + 1) g_v[k] = file.vals[k];
                        seen = seen | 512;
                    end
                    else if (key == "inject") begin
                        if (n != ng) $fatal(1, "classe: inject has %0d points, gate %0d", n, ng);
                        for (k = 0; k < n; k = k + 1) g_i[k] = file.vals[k];
                        seen = seen | 1024;
                    end
                    else if (key == "dgate_a") begin table_in(0, n); seen = seen | 4096; end
                    else if (key == "dgate_b") begin table_in(1, n); seen = seen | 16384; end
                    else if (key == "iswing_a") begin table_in(2, n); seen = seen | 32768; end
                    else if (key == "iswing_b") begin table_in(3, n); seen = seen | 65536; end
            end
        end
        if (seen != 131071) $fatal(1, "classe: %s lacks parameters (mask %0d of 131071)", path, seen);
    endtask

    // ---- the parts' equations
    // Csh(vs): linear between grid points, held at the ends
    function automatic real csh(input real v);
        real u; integer k;
        u = (v - cv_v0) / cv_dv;
        if (u <= 0.0) return cv_c[0];
        if (u >= ncv - 1) return cv_c[ncv - 1];
        k = $rtoi(u);
        return cv_c[k] + (u - k) * (cv_c[k + 1] - cv_c[k]);
    endfunction

    // Cp(vs): the lossless part, Csh less what the branch RB-CB shows at the carrier
    function automatic real cp(input real v);
        real x;
        x = 2.0 * PI * freq * rb * cb;
        return csh(v) - cb / (1.0 + x * x);
    endfunction

    // I(vg, vs): bilinear between grid points; vs beyond the grid extends the last slope
    function automatic real isw(input real vg, input real vs);
        real u, w, a, b; integer i, j;
        u = (vg - sw_vg0) / sw_dvg;
        if (u < 0.0) u = 0.0;
        if (u > nvg - 1) u = nvg - 1;
        i = $rtoi(u);
        if (i > nvg - 2) i = nvg - 2;
        w = (vs - sw_vd0) / sw_dvd;
        j = $rtoi(w);
        if (w < 0.0) j = 0;
        if (j > nvd - 2) j = nvd - 2;
        a = sw_i[i * nvd + j] + (w - j) * (sw_i[i * nvd + j + 1] - sw_i[i * nvd + j]);
        b = sw_i[(i + 1) * nvd + j] + (w - j) * (sw_i[(i + 1) * nvd + j + 1] - sw_i[(i + 1) * nvd + j]);
        return a + (u - i) * (b - a);
    endfunction

    // a periodic table at t (s), linear between its points
    function automatic real periodic(input integer which, input real t);
        real u, a, b; integer k, k1;
        u = t * freq;
        u = (u - $floor(u)) * ng;
        k = $rtoi(u);
        if (k >= ng) k = ng - 1;
        k1 = (k + 1) % ng;
        case (which)
            0: begin a = g_v[k]; b = g_v[k1]; end
            1: begin a = g_i[k]; b = g_i[k1]; end
            2: begin a = g_da[k]; b = g_da[k1]; end
            3: begin a = g_db[k]; b = g_db[k1]; end
            4: begin a = g_ra[k]; b = g_ra[k1]; end
            default: begin a = g_rb[k]; b = g_rb[k1]; end
        endcase
        return a + (u - k) * (b - a);
    endfunction

    // the state equations: derivatives at time t
    real vdc;                           // drain supply of the present solve
    task automatic deriv(input real t, input real vs, input real v_b, input real i_f,
                         input real v_c0, input real i_s, input real v_o,
                         output real d_vs, output real d_vb, output real d_if,
                         output real d_vc0, output real d_is, output real d_vo);
        real u, i_b, vg, i_w;
        u     = (vdc - cal_a) / (cal_b - cal_a);    // where VD lies between VA and VB
        vg    = periodic(0, t) + (1.0 - u) * periodic(2, t) + u * periodic(3, t);
        i_w   = (1.0 - u) * periodic(4, t) + u * periodic(5, t);
        i_b   = (vs - v_b) / rb;
        d_vs  = (i_f - isw(vg, vs) - i_s + periodic(1, t) + i_w - i_b) / cp(vs);
        d_vb  = i_b / cb;
        d_if  = (vdc - rf * i_f - vs) / lf;
        d_vc0 = i_s / c0;
        d_is  = (vs - v_c0 - (r0 + rm) * i_s - v_o) / (l0 + lm);
        d_vo  = (i_s - v_o / rl) / co;
    endtask

    // ---- one operating point: drain supply vd in; fundamental of V(RFOUT) (amplitude, V,
    // and phase against RFIN, degrees), mean feed current (A) and peak V(SWD) (V) out
    task automatic steady(input real vd, output real amp, output real phase,
                         output real idc, output real vpeak);
        real T, h, t, vs, v_b, i_f, v_c0, i_s, v_o;
        // Runge-Kutta slopes of the six states: a at t, b and c at t + h/2, e at t + h
        real a1, a2, a3, a4, a5, a6, b1, b2, b3, b4, b5, b6;
        real c1, c2, c3, c4, c5, c6, e1, e2, e3, e4, e5, e6;
        real re, im, isum, w;
        integer n, last;
        vdc = vd;
        T = 1.0 / freq;
        h = T / STEPS;
        w = 2.0 * PI * freq;
        vs = vd; v_b = vd; i_f = 0.0; v_c0 = vd; i_s = 0.0; v_o = 0.0;   // the DC state
        re = 0.0; im = 0.0; isum = 0.0; vpeak = vd;
        last = (CYCLES - AVERAGE) * STEPS;
        for (n = 0; n < CYCLES * STEPS; n = n + 1) begin
            t = n * h;
            if (n >= last) begin        // rectangle sums over whole periods
                re = re + v_o * $cos(w * t);
                im = im - v_o * $sin(w * t);
                isum = isum + i_f;
                if (vs > vpeak) vpeak = vs;
                if (n >= (CYCLES - 1) * STEPS) wave_vs[n - (CYCLES - 1) * STEPS] = vs;
            end
            deriv(t, vs, v_b, i_f, v_c0, i_s, v_o, a1, a2, a3, a4, a5, a6);
            deriv(t + h / 2, vs + h / 2 * a1, v_b + h / 2 * a2, i_f + h / 2 * a3,
                  v_c0 + h / 2 * a4, i_s + h / 2 * a5, v_o + h / 2 * a6, b1, b2, b3, b4, b5, b6);
            deriv(t + h / 2, vs + h / 2 * b1, v_b + h / 2 * b2, i_f + h / 2 * b3,
                  v_c0 + h / 2 * b4, i_s + h / 2 * b5, v_o + h / 2 * b6, c1, c2, c3, c4, c5, c6);
            deriv(t + h, vs + h * c1, v_b + h * c2, i_f + h * c3,
                  v_c0 + h * c4, i_s + h * c5, v_o + h * c6, e1, e2, e3, e4, e5, e6);
            vs   = vs   + h / 6 * (a1 + 2 * b1 + 2 * c1 + e1);
            v_b  = v_b  + h / 6 * (a2 + 2 * b2 + 2 * c2 + e2);
            i_f  = i_f  + h / 6 * (a3 + 2 * b3 + 2 * c3 + e3);
            v_c0 = v_c0 + h / 6 * (a4 + 2 * b4 + 2 * c4 + e4);
            i_s  = i_s  + h / 6 * (a5 + 2 * b5 + 2 * c5 + e5);
            v_o  = v_o  + h / 6 * (a6 + 2 * b6 + 2 * c6 + e6);
        end
        re = 2.0 * re / (AVERAGE * STEPS);
        im = 2.0 * im / (AVERAGE * STEPS);
        amp = $sqrt(re * re + im * im);
        phase = $atan2(im, re) * 180.0 / PI;
        idc = isum / (AVERAGE * STEPS);
    endtask
endmodule
