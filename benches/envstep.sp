* envstep: a full-scale ENV step, 0.26 V to 1.3 V and back, with the carrier running (R6)
* Mission mode, the whole analog chain as in pa: RFIN a 0/VDD square wave through 50 ohm
* with 30 ps edges, RFOUT into 50 ohm. ENV (through its 1 kohm) rests at 0.26 V while the PA
* settles, rises to 1.3 V in 1 ns at tup, is held for 200 ns, falls back to 0.26 V in 1 ns
* at tdown and is held for 200 ns more.
* The drain is read as its mean over one whole carrier period, slid along the run (the
* carrier's ripple on V(VDRAIN), about 30 mV peak to peak at 1.3 V, cancels in it):
* overshoot_mv, the highest mean above 1.3 V while ENV is high; undershoot_mv, the lowest
* below 0.26 V after the fall; settle_up_ns and settle_down_ns, from the start of each ENV
* edge to the end of the last period whose mean lies more than 20 mV from the level (10000,
* not settled, if that is the last period before the next edge or the end);
* vdrain_low_v, vdrain_high_v and vdrain_end_v, the mean over the last 10 ns before the
* rise, before the fall and before the end. From the raw waveforms over the whole run:
* vds_peak_v, the switch's peak drain-source voltage V(SWD); vgd_peak_v, its peak
* drain-gate voltage V(SWD) - V(SWG); vdrain_peak_v, the peak of V(VDRAIN).
* A measure that fails leaves a sentinel that fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods) and 1 ns after it
.param tper={1/2.45e9} tedge=30p tdel=0.1n
.param vlo=0.26 vhi=1.3 tup=80n tdown=280n tend=480n
.csparam tper={tper}
.csparam vlo={vlo}
.csparam vhi={vhi}
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tend={tend}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 pwl(0 {vlo} {tup} {vlo} {tup+1n} {vhi} {tdown} {vhi} {tdown+1n} {vlo})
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
* output step: 1/80 of a carrier period, so that one period is 80 points of the
* linearised drain below; steps of at most 5 ps, no coarser than that output step
let nper = 80
let tst = tper / nper
tran $&tst $&tend 0 5p
* sentinels: a failed measure fails the rows
let vgd_pk = 1000
let vds_pk = 1000
let vdr_pk = 1000
let vgd = v(x1.swd) - v(x1.xcore.swg)
meas tran vgd_pk max vgd
meas tran vds_pk max v(x1.swd)
meas tran vdr_pk max v(x1.vdrain)
echo "vds_peak_v = $&vds_pk"
echo "vgd_peak_v = $&vgd_pk"
echo "vdrain_peak_v = $&vdr_pk"
* (the peaks are printed first: linearize makes a new plot, without the tran's vectors)
* one-period mean: the running integral on a uniform grid, differenced over nper points
linearize v(x1.vdrain)
let vd = v(x1.vdrain)
let npt = length(vd)
let vint = integ(vd)
let vm = (vint[nper,npt-1] - vint[0,npt-1-nper]) / tper
* tw: the start of each one-period window
let tw = time[0,npt-1-nper]
let nw = length(vm)
let idx = vector(nw)
* windows wholly inside each level's hold
let tlast_up = tdown - tper
let tlast_dn = tend - tper
let win_up = (tw ge tup) and (tw le tlast_up)
let win_dn = (tw ge tdown) and (tw le tlast_dn)
let win_lo = (tw ge tup - 10n) and (tw le tup - tper)
let win_hi = (tw ge tdown - 10n) and (tw le tdown - tper)
let win_end = (tw ge tend - 10n) and (tw le tend - tper)
let overshoot_mv = 1000 * (vecmax(vm * win_up - 1000 * (1 - win_up)) - vhi)
let undershoot_mv = 1000 * (vlo - vecmin(vm * win_dn + 1000 * (1 - win_dn)))
let vdrain_low_v = mean(vm * win_lo) / mean(win_lo)
let vdrain_high_v = mean(vm * win_hi) / mean(win_hi)
let vdrain_end_v = mean(vm * win_end) / mean(win_end)
* settling: the last window out of the 20 mV band; not settled if it is the last one
let out_up = abs(vm - vhi) gt 0.02
let out_dn = abs(vm - vlo) gt 0.02
let k_up = vecmax(out_up * win_up * idx)
let k_dn = vecmax(out_dn * win_dn * idx)
let kend_up = vecmax(win_up * idx)
let kend_dn = vecmax(win_dn * idx)
let settle_up_ns = 1e9 * (tw[k_up] + tper - tup)
let settle_down_ns = 1e9 * (tw[k_dn] + tper - tdown)
if k_up >= kend_up
  let settle_up_ns = 10000
end
if k_dn >= kend_dn
  let settle_down_ns = 10000
end
if settle_up_ns < 0
  let settle_up_ns = 0
end
if settle_down_ns < 0
  let settle_down_ns = 0
end
echo "overshoot_mv = $&overshoot_mv"
echo "undershoot_mv = $&undershoot_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "vdrain_low_v = $&vdrain_low_v"
echo "vdrain_high_v = $&vdrain_high_v"
echo "vdrain_end_v = $&vdrain_end_v"
.endc
.end
