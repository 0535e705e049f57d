* amam: ENV staircase 0.26 to 1.3 V in 0.13 V steps, mission mode, through the modulator
* Nine levels: 0.26 V from 0 to 60 ns, then one level every 40 ns (1 ns ramps through
* ENV's 1 kohm), the last (1.3 V) from 340 to 380 ns. benches/measure.py amam takes each
* level's last 10 carrier periods (windows ending at 60, 100, ... 380 ns): output amplitude
* and phase against RFIN's and the mean V(VDRAIN); amam_err_db is the largest deviation from
* proportional, normalised at the 1.3 V level, and ampm_deg the spread of the phases.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 pwl(0 0.26 60n 0.26 61n 0.39 100n 0.39 101n 0.52 140n 0.52 141n 0.65
+ 180n 0.65 181n 0.78 220n 0.78 221n 0.91 260n 0.91 261n 1.04 300n 1.04 301n 1.17
+ 340n 1.17 341n 1.3)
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

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.option interp
.save v(rfout) v(rfin) v(x1.vdrain)
.control
set num_threads=1
tran 2p 380n 0 2p
let rfout = v(rfout)
let rfin = v(rfin)
let vdrain = v(x1.vdrain)
set wr_singlescale
set wr_vecnames
wrdata amam.dat rfout rfin vdrain
meas tran vdrain_low_v avg v(x1.vdrain) from=56n to=60n
meas tran vdrain_high_v avg v(x1.vdrain) from=376n to=380n
.endc
.end
