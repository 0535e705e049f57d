// model_run: the model's static operating points, for the model bench (benches/model.py)
// and the model's records. +params=FILE names the parameter file, +envs=E1,E2,... the
// envelope levels (V, mission mode); with +static the model builds no grid of solutions;
// +wave=FILE writes V(SWD) over the last carrier period of each level's solve there (one
// line a time step from the time RFIN's fundamental has zero phase, one column a level).
// For each level it prints one line:
//   point K env=.. vdrain=.. pout_dbm=.. phase_deg=.. de_pct=.. idc_a=.. vpeak_v=..
// vdrain is the modulator's static transfer at that ENV; the stage is solved there
// directly (not from the model's grid); phase_deg is against RFIN, not yet referred to 1.3 V.
`timescale 1ns / 1ps
module model_run;
    logic carrier = 1'b1, test = 1'b0, run = 1'b0;
    logic [2:0] code = 3'd0;
    real env = 1.3;
    real vdrain, pout_dbm, phase_deg, det;
    azodrainpa_model dut(.carrier(carrier), .test(test), .code(code), .run(run), .env(env),
                         .vdrain(vdrain), .pout_dbm(pout_dbm), .phase_deg(phase_deg), .det(det));

    string list, item;
    real level, vd, amp, phase, idc, vpeak, pout;
    string wave;
    integer k, j, start, count, fd;
    bit want_wave;
    real waves [0:15][0:799];           // V(SWD) of each level, as classe's wave_vs
    initial begin
        if (!$value$plusargs("envs=%s", list)) $fatal(1, "model_run: no +envs=");
        want_wave = $value$plusargs("wave=%s", wave);
        wait (dut.ready);
        count = 0;
        start = 0;
        for (k = 0; k <= list.len(); k = k + 1) begin
            if (k == list.len() || list.substr(k, k) == ",") begin
                item = list.substr(start, k - 1);
                if ($sscanf(item, "%f", level) != 1) $fatal(1, "model_run: unreadable level %s", item);
                vd = dut.mod_static(level);
                dut.stage.steady(vd, amp, phase, idc, vpeak);
                if (want_wave) begin
                    if (count > 15) $fatal(1, "model_run: +wave takes 16 levels at the most");
                    for (j = 0; j < dut.stage.STEPS; j = j + 1) waves[count][j] = dut.stage.wave_vs[j];
                end
                pout = amp * amp / (2.0 * dut.stage.rl);
                $display("point %0d env=%.6g vdrain=%.6g pout_dbm=%.6g phase_deg=%.6g de_pct=%.6g idc_a=%.6g vpeak_v=%.6g",
                         count, level, vd, 10.0 * $log10(pout / 1e-3), phase,
                         100.0 * pout / (vd * idc), idc, vpeak);
                count = count + 1;
                start = k + 1;
            end
        end
        if (want_wave) begin
            fd = $fopen(wave, "w");
            if (fd == 0) $fatal(1, "model_run: cannot write %s", wave);
            for (k = 0; k < dut.stage.STEPS; k = k + 1) begin
                for (j = 0; j < count; j = j + 1) $fwrite(fd, "%.6g ", waves[j][k]);
                $fwrite(fd, "\n");
            end
            $fclose(fd);
        end
        $finish;
    end
endmodule
