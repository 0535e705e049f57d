* edge: a 1 ns ENV edge from 1.3 V to VDD with the carrier running (reviews R6, C6)
* Mission mode, the whole analog chain as in pa: RFIN a 0/VDD square wave through 50 ohm
* with 30 ps edges, RFOUT into 50 ohm. ENV (through its 1 kohm) rests at 1.3 V, then rises
* to {vdd} in 1 ns at tedge_env, above the 1.3 V that the specification allows, and stays
* there: the drain clamp (1.45 V) must hold the drain supply. Figures from the ENV edge to
* the end: vgd_peak_v, the switch's peak drain-gate voltage V(SWD) - V(SWG); vds_peak_v,
* its peak drain voltage; vdrain_peak_v, the peak of V(VDRAIN); vdrain_end_v, V(VDRAIN)
* averaged over the last 10 ns; vdrain_pre_v, the same over the 10 ns before the edge.
* A measure that fails leaves a sentinel that fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints; the ENV edge comes once the PA has settled
.param tper={1/2.45e9} tedge=30p tdel=0.1n tenv=60n tend=260n
.csparam vdd={vdd}
.csparam tenv={tenv}
.csparam tend={tend}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 pwl(0 1.3 {tenv} 1.3 {tenv+1n} {vdd})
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

.save v(x1.swd) v(x1.xcore.swg) v(x1.vdrain)
.control
set num_threads=1
* steps of at most 10 ps (1/40 of a carrier period; the edges set finer ones): against 5 ps
* the switch's drain-gate peak reads 6 to 13 mV lower (3.850 against 3.857 V at ff_cold),
* the drain's peak within 0.5 mV, at tt, ss_hot, ss_cold and ff_cold, in 83 to 105 s against
* 132 to 137 s a run (signoff sim of edge at 10 ps, extracted core, 2026-12-24, against the
* clean-clone CI run of commit 845bd9c); the 13 mV is under a hundredth of the row's margin
tran 10p $&tend 0 10p
* sentinels: a failed measure fails the rows
let vgd_pk = 1000
let vds_pk = 1000
let vdr_pk = 1000
let vdr_end = 1000
let vdr_pre = 1000
let vgd = v(x1.swd) - v(x1.xcore.swg)
let t_pre = tenv - 10n
let t_end0 = tend - 10n
meas tran vgd_pk max vgd from=$&tenv to=$&tend
meas tran vds_pk max v(x1.swd) from=$&tenv to=$&tend
meas tran vdr_pk max v(x1.vdrain) from=$&tenv to=$&tend
meas tran vdr_end avg v(x1.vdrain) from=$&t_end0 to=$&tend
meas tran vdr_pre avg v(x1.vdrain) from=$&t_pre to=$&tenv
echo "vgd_peak_v = $&vgd_pk"
echo "vds_peak_v = $&vds_pk"
echo "vdrain_peak_v = $&vdr_pk"
echo "vdrain_end_v = $&vdr_end"
echo "vdrain_pre_v = $&vdr_pre"
.endc
.end
