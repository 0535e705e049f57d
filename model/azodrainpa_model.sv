// azodrainpa_model: real-number model of azodrainpa for system and logic benches.
//
//   code, run, test, env --> [test DAC / ENV mux] --> vin --> [modulator] --> vdrain
//   vdrain --> [class-E stage, classe.sv] --> RFOUT fundamental: amplitude, phase
//   amplitude --> [detector] --> det
//
// Test DAC and mux: with test high, vin = (code + 1) VREF / 8 while run is high, and the
//   modulator idles (drain at its idle level) while run is low; with test low, vin = env.
// Modulator: its static transfer vdrain = M(vin), measured with the PA's DC load, and one
//   pole of its closed-loop bandwidth: tau_mod dvdrain/dt = M(vin) - vdrain.
// Class-E stage: the steady state of its state equations (classe.sv) at the drain supply,
//   solved at init on a grid of drain voltages and interpolated: Pout = A^2 / (2 RL), phase
//   relative to its value at 1.3 V drain (the phase table's definition).
// Detector: its static transfer D(A), DET against the fundamental amplitude at RFOUT, and
//   one pole: tau_det ddet/dt = D(A) - det. With the carrier stopped, A = 0; so too in test
//   mode with run low, where the carrier-loss guard holds the switch gate low.
//
// Parameters: one file of the block runs at one corner (benches/model.py writes it; the
// typical corner's is model/params_tt.txt), named by +params=FILE.
`timescale 1ns / 1ps
module azodrainpa_model (
    input  logic       carrier,   // 1: RFIN carries the 2.45 GHz carrier; 0: held low
    input  logic       test,      // 1: the test DAC drives the modulator; 0: ENV does
    input  logic [2:0] code,      // the sequencer's code
    input  logic       run,       // the sequencer's run; in test mode, run low idles the modulator
    input  real        env,       // envelope input, V (mission mode)
    output real        vdrain,    // drain supply, V
    output real        pout_dbm,  // carrier power into the load
    output real        phase_deg, // output phase relative to its value at 1.3 V drain
    output real        det        // detector DC output, V
);
    localparam real    VD_STEP = 0.05;  // grid of the class-E solutions, V
    localparam integer NVD     = 31;    // 0 to 1.5 V
    localparam real    TICK    = 0.1;   // ns, time step of the envelope equations

    classe stage();

    // ---- parameters of the modulator, the DAC and the detector
    real vref, mod_idle, tau_mod, tau_det;
    integer nmod, ndet;
    real mod_v0, mod_dv, det_a0, det_da;
    real mod_m [0:127];
    real det_d [0:127];

    // ---- class-E solutions on the drain-voltage grid
    real vd_amp [0:NVD-1];
    real vd_ph  [0:NVD-1];
    real vd_idc [0:NVD-1];
    real ph_ref;
    logic ready = 1'b0;

    params_file file();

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
                    else if (key == "vref")     begin vref = file.vals[0]; seen = seen | 1; end
                    else if (key == "mod_idle") begin mod_idle = file.vals[0]; seen = seen | 2; end
                    else if (key == "mod_tau")  begin tau_mod = file.vals[0]; seen = seen | 4; end
                    else if (key == "mod")      begin  // v0 dv M(v0) M(v0+dv) ...
                        mod_v0 = file.vals[0]; mod_dv = file.vals[1]; nmod = n - 2;
                        if (nmod < 2 || nmod > 128) $fatal(1, "azodrainpa_model: mod has %0d points", nmod);
                        for (k = 0; k < nmod; k = k + 1) mod_m[k] = file.vals[k + 2];
                        seen = seen | 8;
                    end
                    else if (key == "det")      begin  // a0 da D(a0) D(a0+da) ...
                        det_a0 = file.vals[0]; det_da = file.vals[1]; ndet = n - 2;
                        if (ndet < 2 || ndet > 128) $fatal(1, "azodrainpa_model: det has %0d points", ndet);
                        for (k = 0; k < ndet; k = k + 1) det_d[k] = file.vals[k + 2];
                        seen = seen | 16;
                    end
                    else if (key == "det_tau")  begin tau_det = file.vals[0]; seen = seen | 32; end
            end
        end
        if (seen != 63) $fatal(1, "azodrainpa_model: %s lacks parameters (mask %0d of 63)", path, seen);
    endtask

    // a uniform table, linear between points, held at the ends
    function automatic real lookup(input real x, input real x0, input real dx,
                                  input integer n, input integer which);
        real u, a, b; integer k;
        u = (x - x0) / dx;
        if (u < 0.0) u = 0.0;
        if (u > n - 1) u = n - 1;
        k = $rtoi(u);
        if (k > n - 2) k = n - 2;
        case (which)
            0: begin a = mod_m[k]; b = mod_m[k + 1]; end
            1: begin a = det_d[k]; b = det_d[k + 1]; end
            2: begin a = vd_amp[k]; b = vd_amp[k + 1]; end
            default: begin a = vd_ph[k]; b = vd_ph[k + 1]; end
        endcase
        return a + (u - k) * (b - a);
    endfunction

    // the modulator's static transfer
    function automatic real mod_static(input real v);
        return lookup(v, mod_v0, mod_dv, nmod, 0);
    endfunction

    // the detector's static transfer
    function automatic real det_static(input real a);
        return lookup(a, det_a0, det_da, ndet, 1);
    endfunction

    // the stage at a drain supply, from its grid of solutions
    function automatic real amp_at(input real v);
        return lookup(v, 0.0, VD_STEP, NVD, 2);
    endfunction
    function automatic real phase_at(input real v);
        return lookup(v, 0.0, VD_STEP, NVD, 3) - ph_ref;
    endfunction

    // the drain supply that the inputs ask for
    function automatic real vdrain_target();
        if (!test) return mod_static(env);
        if (!run) return mod_idle;
        return mod_static((code + 1) * vref / 8.0);
    endfunction

    string path;
    integer k;
    real a, p, i, vp;
    initial begin : init
        if (!$value$plusargs("params=%s", path)) path = "model/params_tt.txt";
        stage.load(path);
        load(path);
        // +static: static points only (model_run), no grid and so no envelope outputs
        if ($test$plusargs("static")) begin
            ready = 1'b1;
            disable init;
        end
        for (k = 0; k < NVD; k = k + 1) begin
            stage.steady(k * VD_STEP, a, p, i, vp);
            vd_amp[k] = a; vd_ph[k] = p; vd_idc[k] = i;
        end
        // phases unwrapped along the grid, referred to 1.3 V
        for (k = 1; k < NVD; k = k + 1) begin
            while (vd_ph[k] - vd_ph[k - 1] > 180.0) vd_ph[k] = vd_ph[k] - 360.0;
            while (vd_ph[k] - vd_ph[k - 1] < -180.0) vd_ph[k] = vd_ph[k] + 360.0;
        end
        ph_ref = lookup(1.3, 0.0, VD_STEP, NVD, 3);
        vdrain = vdrain_target();
        det = det_static((carrier && !(test && !run)) ? amp_at(vdrain) : 0.0);
        ready = 1'b1;
    end

    // the envelope equations, one TICK at a time
    real amp_now;
    always #(TICK) if (ready && !$test$plusargs("static")) begin
        vdrain = vdrain + (vdrain_target() - vdrain) * (1.0 - $exp(-TICK * 1e-9 / tau_mod));
        amp_now = (carrier && !(test && !run)) ? amp_at(vdrain) : 0.0;
        pout_dbm = (amp_now > 0.0) ? 10.0 * $log10(amp_now * amp_now / (2.0 * stage.rl) / 1e-3) : -200.0;
        phase_deg = phase_at(vdrain);
        det = det + (det_static(amp_now) - det) * (1.0 - $exp(-TICK * 1e-9 / tau_det));
    end
endmodule
