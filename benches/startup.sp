* startup: start-up of the self-biased reference with no carrier, from 0 V
* Mission mode, RFIN static low, ENV at venv (through 1 kohm) from the start; every node at
* 0 V (uic) and VDD ramped from 0 to vdd in 1 us. vdrain_err_mv is V(VDRAIN) against venv
* 3 us after the ramp (at 4 us); ripple_mv its peak-to-peak over the last 1 us; ibias_ua
* the current of the bias block's reference diode (MN1); iq_ua VDD's mean current over the last 1 us.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3 venv=1.3
.csparam venv={venv}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vrf rfs 0 0
Rrf rfs rfin 50
Venv envs 0 {venv}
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

.save v(x1.vdrain) i(vdd) @m.x1.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
tran 1n 4u 0 5n uic
* a failed measure keeps its sentinel, which fails the rows (1 kV error and ripple)
let vdrain_v = 1000
let vdrain_pp = 1000
let idd_avg = 0
let ibias = 0
meas tran vdrain_v find v(x1.vdrain) at=4u
meas tran vdrain_pp pp v(x1.vdrain) from=3u to=4u
meas tran idd_avg avg i(vdd) from=3u to=4u
meas tran ibias avg @m.x1.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=3u to=4u
let vdrain_err_mv = 1000 * abs(vdrain_v - venv)
let ripple_mv = 1000 * vdrain_pp
let iq_ua = -1e6 * idd_avg
let ibias_ua = 1e6 * ibias
print vdrain_err_mv ripple_mv iq_ua ibias_ua
.endc
.end
