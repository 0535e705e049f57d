* amam: ENV staircase 0.26 to 1.3 V in 0.13 V steps, mission mode, through the modulator
* Nine levels: 0.26 V from 0 to 60 ns, then one level every 30 ns (1 ns ramps through
* ENV's 1 kohm), the last (1.3 V) from 270 to 300 ns. benches/measure.py amam takes each
* level's last 10 carrier periods (windows ending at 60, 90, ... 300 ns): output amplitude
* and phase against RFIN's and the mean V(VDRAIN); amam_err_db is the largest deviation from
* proportional, normalised at the 1.3 V level, and ampm_deg the spread of the phases.
* Levels of 30 ns read as the earlier 40 ns: amam_err_db 0.752 against 0.754 dB and
* ampm_deg 18.60 against 18.61 deg at ss_hot, 0.1719 against 0.1723 dB and 14.185 against
* 14.187 deg at tt (signoff sim of amam, extracted core, 2026-12-24, against the CI run of
* commit 6b70b28 and a run at tt the same day); the drain settles within each level, whose
* own mean drain voltage the figures use. Steps of 4 ps (on ngspice's KLU solver) read as
* 2 ps: amam_err_db within 0.001 dB and ampm_deg within 0.014 deg at tt, ss_hot, ss_cold
* and ff_cold (0.1715 against 0.1709 dB and 10.548 against 10.556 deg at tt), in 190 to
* 203 s against 340 to 353 s a run (signoff sim of amam at 2 and 4 ps, eight runs side by
* side, extracted core, 2026-12-24); on the default solver the design before the power-down
* pin had diverged at 4 ps at ss_hot (the design failures' note).
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 pwl(0 0.26 60n 0.26 61n 0.39 90n 0.39 91n 0.52 120n 0.52 121n 0.65 150n 0.65
+ 151n 0.78 180n 0.78 181n 0.91 210n 0.91 211n 1.04 240n 1.04 241n 1.17 270n 1.17 271n 1.3)
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
Vtest tests 0 0
Rtest tests test 1k
Vlogic logics 0 0
Rc0 logics code0 50
Rc1 logics code1 50
Rc2 logics code2 50
Rrun logics run 50

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det vdd azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.option interp
.save v(rfout) v(rfin) v(x1.vdrain)
.control
set num_threads=1
tran 4p 300n 0 4p
let rfout = v(rfout)
let rfin = v(rfin)
let vdrain = v(x1.vdrain)
set wr_singlescale
set wr_vecnames
wrdata amam.dat rfout rfin vdrain
meas tran vdrain_low_v avg v(x1.vdrain) from=56n to=60n
meas tran vdrain_high_v avg v(x1.vdrain) from=296n to=300n
.endc
.end
