* stoplow: the carrier stops low at ENV 1.3 V, a load step from the PA's drain current to
* the minimum load (review D3). Mission mode, ENV at 1.3 V through 1 kohm. RFIN (through 50
* ohm, 30 ps edges) is low at the operating point; the carrier (0/VDD, 50 %) starts at tdel,
* runs ncyc whole periods (70 ns: the drain settles at its running level within about 60
* ns of the carrier's start) and stops low;
* the run goes on for tafter. Figures: vdrain_peak_v, the drain supply's peak over the whole
* run; vdrain_run_v, its mean over the last 10 ns before the stop; vdrain_end_v, its value at
* the end; vgd_peak_v, the switch's peak drain-gate voltage over the whole run. A measure
* that fails leaves a sentinel that fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, off the bench's own breakpoints
.param tper={1/2.45e9} tedge=30p tdel=0.1n ncyc=171 tafter=300n
.param tstop={tdel + ncyc*tper} tend={tdel + ncyc*tper + tafter}
.csparam tstop={tstop}
.csparam tend={tend}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper} {ncyc})
Rrf rfs rfin 50
Venv envs 0 1.3
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
* Mission mode: TEST low; the sequencer's outputs rest low.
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

.save v(x1.swd) v(x1.xcore.swg) v(x1.vdrain) v(x1.stop) v(x1.xmod.dg) v(x1.xmod.pg) i(vdd)
.control
set num_threads=1
* steps of at most 200 ps: the carrier's edges are the source's breakpoints and ngspice's
* error control sets the steps between them, and after the stop they grow. Against steps of
* at most 20 ps at ss_cold: vdrain_peak_v 1.3883 against 1.3883 V, vgd_peak_v 2.8353
* against 2.8317 V, vdrain_run_v 1.2889 against 1.2885 V, in 43 against 63 s (dev runs,
* extracted core, 2026-12-24)
tran 20p $&tend 0 200p
write stoplow.raw
* sentinels: a failed measure fails the rows
let vpk = 1000
let vgdpk = 1000
let vrun = -1
let vend = -1
let t_run0 = tstop - 10n
let vgd = v(x1.swd) - v(x1.xcore.swg)
meas tran vpk max v(x1.vdrain)
meas tran vgdpk max vgd
meas tran vrun avg v(x1.vdrain) from=$&t_run0 to=$&tstop
meas tran vend find v(x1.vdrain) at=$&tend
echo "vdrain_peak_v = $&vpk"
echo "vdrain_run_v = $&vrun"
echo "vdrain_end_v = $&vend"
echo "vgd_peak_v = $&vgdpk"
.endc
.end
