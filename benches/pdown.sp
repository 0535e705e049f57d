* pdown: power-down (EN low) with the carrier running, then with RFIN held high
* Mission mode, ENV at 1.3 V through 1 kohm, VREF 1.3 V through 100 ohm, EN low through
* 1 kohm from the start (the operating point is the power-down state). RFIN (0/VDD through
* 50 ohm, 30 ps edges) rests high before tdel, runs ncyc whole periods (40 ns) and then rests
* high again. Figures, each a mean over 20 ns (49 whole carrier periods while it runs):
* pd_run_ua, the supply current from VDD and VREF together with the carrier running, from
* 20 ns after its start (the guard's 10 ns filter settles in it), and pd_high_ua with RFIN
* held high, from 60 ns after the carrier stops: the charge that the stop moves returns to
* VDD over tens of ns (19 nA into VDD 20 to 40 ns after it, 2 nA 40 to 80 ns after, under
* 0.5 nA later, ss_cold, dev run of this bench, extracted core, 2026-12-24);
* pd_vdd_run_ua, pd_vref_run_ua, pd_vdd_high_ua and pd_vref_high_ua, each supply's share.
* Over the whole run: pd_swg_v, the switch gate's largest |V|; pd_vdrain_v, the drain
* supply's; pd_rfout_v, RFOUT's. A measure that fails leaves a sentinel that fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
.param tper={1/2.45e9} tedge=30p tdel=0.1n ncyc=98
.param t1={tdel + 20n} t2={tdel + 40n} t3={tdel + 100n} t4={tdel + 120n}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}

Vdd vdd 0 {vdd}
* pulse(V1 V2 ...): V1 (VDD) is RFIN's level before the first and after the last period
Vrf rfs 0 pulse({vdd} 0 {tdel} {tedge} {tedge} {tper/2-tedge} {tper} {ncyc})
Rrf rfs rfin 50
Venv envs 0 1.3
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
* Mission mode: TEST low; the sequencer's outputs rest low; EN low (power-down)
Vtest tests 0 0
Rtest tests test 1k
Vlogic logics 0 0
Rc0 logics code0 50
Rc1 logics code1 50
Rc2 logics code2 50
Rrun logics run 50
Ven ens 0 0
Ren ens en 1k

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det en azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.save v(x1.xcore.swg) v(x1.vdrain) v(rfout) i(vdd) i(vref)
.control
set num_threads=1
tran 10p $&t4 0 10p
* sentinels: a failed measure fails the rows
let idd_r = 1
let iref_r = 1
let idd_h = 1
let iref_h = 1
let swg_pk = 1000
let swg_lo = -1000
let vd_pk = 1000
let vd_lo = -1000
let ro_pk = 1000
let ro_lo = -1000
meas tran idd_r avg i(vdd) from=$&t1 to=$&t2
meas tran iref_r avg i(vref) from=$&t1 to=$&t2
meas tran idd_h avg i(vdd) from=$&t3 to=$&t4
meas tran iref_h avg i(vref) from=$&t3 to=$&t4
meas tran swg_pk max v(x1.xcore.swg)
meas tran swg_lo min v(x1.xcore.swg)
meas tran vd_pk max v(x1.vdrain)
meas tran vd_lo min v(x1.vdrain)
meas tran ro_pk max v(rfout)
meas tran ro_lo min v(rfout)
* ngspice's source current is negative when the source delivers it
let pd_vdd_run_ua = -1e6 * idd_r
let pd_vref_run_ua = -1e6 * iref_r
let pd_vdd_high_ua = -1e6 * idd_h
let pd_vref_high_ua = -1e6 * iref_h
let pd_run_ua = pd_vdd_run_ua + pd_vref_run_ua
let pd_high_ua = pd_vdd_high_ua + pd_vref_high_ua
let pd_swg_v = max(abs(swg_pk), abs(swg_lo))
let pd_vdrain_v = max(abs(vd_pk), abs(vd_lo))
let pd_rfout_v = max(abs(ro_pk), abs(ro_lo))
echo "pd_run_ua = $&pd_run_ua"
echo "pd_high_ua = $&pd_high_ua"
echo "pd_vdd_run_ua = $&pd_vdd_run_ua"
echo "pd_vref_run_ua = $&pd_vref_run_ua"
echo "pd_vdd_high_ua = $&pd_vdd_high_ua"
echo "pd_vref_high_ua = $&pd_vref_high_ua"
echo "pd_swg_v = $&pd_swg_v"
echo "pd_vdrain_v = $&pd_vdrain_v"
echo "pd_rfout_v = $&pd_rfout_v"
.endc
.end
