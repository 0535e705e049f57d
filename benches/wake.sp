* wake: wake-up from power-down with the carrier and ENV present, and back into power-down
* Mission mode, ENV at 1.3 V through 1 kohm, VREF 1.3 V through 100 ohm, RFIN (0/VDD
* through 50 ohm, 30 ps edges) running from tdel. EN (through 1 kohm) is low from the start,
* so the operating point is the power-down state, and rises at ten with a 1 ns edge: the
* bias block starts, the modulator leaves idle through its soft start, and the drain rises
* to ENV's level. EN falls again at toff with the carrier still running, and the run ends
* 100 ns later. benches/measure.py wake gives wake_ns, from EN's rise through VDD/2 to the
* end of the last 10-period window of Pout outside 0.5 dB of the window that ends as EN
* falls (Pout's final value), and pout_final_dbm. The drain is still rising slowly then (the
* soft start's tail: 1.2893 V mean at 500 ns, 1.2914 V at 600 ns at ss_hot, against 1.2966 V
* in the pa bench): that window's Pout is 0.08 dB under the pa bench's at ss_hot (10.985
* against 11.064 dBm), which moves the wake-up time by a few ns (dev runs, extracted core,
* 2026-12-24). Over the whole run: vdrain_peak_v, the drain supply's peak; vgd_peak_v, the
* switch's peak drain-gate voltage, the entry into power-down included. At the end:
* vdrain_off_v and swg_off_v, the drain supply's and the switch gate's largest |V| over the
* last 20 ns. A measure that fails leaves a sentinel that fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
.param tper={1/2.45e9} tedge=30p tdel=0.1n ten=10.1n toff=600.1n tend=700n
.csparam tend={tend}
.csparam toff={toff}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 1.3
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
* Mission mode: TEST low; the sequencer's outputs rest low; EN low, high from ten to toff
Vtest tests 0 0
Rtest tests test 1k
Vlogic logics 0 0
Rc0 logics code0 50
Rc1 logics code1 50
Rc2 logics code2 50
Rrun logics run 50
Ven ens 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd} {toff} {vdd} {toff + 1n} 0)
Ren ens en 1k

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det en azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.save v(rfout) v(en) v(x1.vdrain) v(x1.swd) v(x1.xcore.swg)
.control
set num_threads=1
* steps of at most 200 ps: the carrier's edges are the source's breakpoints and ngspice's
* error control sets the steps between them. Against steps of at most 20 ps at tt: every
* figure the same to four digits (wake_ns 231.22, vgd_peak_v 2.9167 against 2.9168 V), in
* 240 against 263 s (dev runs, extracted core, 2026-12-24)
tran 20p $&tend 0 200p
let rfout = v(rfout)
let en = v(en)
let vdrain = v(x1.vdrain)
set wr_singlescale
set wr_vecnames
wrdata wake.dat rfout en vdrain
* sentinels: a failed measure fails the rows
let vpk = 1000
let vgdpk = 1000
let vdhi = 1000
let vdlo = -1000
let sghi = 1000
let sglo = -1000
let vgd = v(x1.swd) - v(x1.xcore.swg)
let tlast = tend - 20n
meas tran vpk max v(x1.vdrain)
meas tran vgdpk max vgd
meas tran vdhi max v(x1.vdrain) from=$&tlast to=$&tend
meas tran vdlo min v(x1.vdrain) from=$&tlast to=$&tend
meas tran sghi max v(x1.xcore.swg) from=$&tlast to=$&tend
meas tran sglo min v(x1.xcore.swg) from=$&tlast to=$&tend
let vdrain_off_v = max(abs(vdhi), abs(vdlo))
let swg_off_v = max(abs(sghi), abs(sglo))
echo "vdrain_peak_v = $&vpk"
echo "vgd_peak_v = $&vgdpk"
echo "vdrain_off_v = $&vdrain_off_v"
echo "swg_off_v = $&swg_off_v"
.endc
.end
