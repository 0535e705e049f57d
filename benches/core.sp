* core: the drawn core alone at 1.3 V drain, 2.45 GHz
* RFIN is a 0/VDD square wave through 50 ohm with 30 ps edges, as the pa bench drives it
* from its pad; it enters the core's carrier gate, then drv's three stages and drv_last,
* all drawn, so SWG's edges are the real chain's. OK (the guard's output, schematic) is held
* high through 2 kohm, about its pull-up's on-resistance (the guard's inverter O, P 2:
* 1.8 kohm at tt with 0.1 V across it). The drain feed is the IP's own network
* (design/net.sp) from a 1.3 V bench supply through 0.5 ohm and the modulator's 200 pF
* bypass; RFOUT drives 50 ohm; IBDET is sunk by the bias block's 10 uA (here a bench
* source); DET drives the tester's 10 pF and 1 Mohm.
* Figures: swg_rise_ps and swg_fall_ps, the switch gate's 20-80 % edges, the slowest of the
* first five cycles after 8 ns (about 20 carrier periods). A failed measure leaves a
* sentinel of about 1 s, which fails the row.
.include ../design/net.sp
.param vdd=1.8
.param tper={1/2.45e9} tedge=30p tdel=0.1n
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Vok oks 0 {vdd}
Rok oks ok 2k
Vdrain vds 0 1.3
Rdrain vds vdrain 0.5
Cbyp vdrain 0 200p
Ibdet ibdet 0 10u

X1 vdd 0 rfin ok swd rfout ibdet det core
Xnet swd vdrain rfout 0 net
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.save v(rfin) v(x1.drvo) v(x1.swg) v(swd)
.control
set num_threads=1
tran 1p 11n 0 1p
let lo = 0.2 * vdd
let hi = 0.8 * vdd
* Each edge is found after 8 ns by its first threshold and then timed to the other
* threshold's next crossing, so a short pulse in the chain's first cycles cannot pair
* thresholds of two edges. A failed measure keeps its sentinel (0 s for the first
* threshold, 1 s for the second), which fails the row.
let tl1 = 0
let th1 = 1
let fh1 = 0
let fl1 = 1
let tl2 = 0
let th2 = 1
let fh2 = 0
let fl2 = 1
let tl3 = 0
let th3 = 1
let fh3 = 0
let fl3 = 1
let tl4 = 0
let th4 = 1
let fh4 = 0
let fl4 = 1
let tl5 = 0
let th5 = 1
let fh5 = 0
let fl5 = 1
meas tran tl1 when v(x1.swg)=$&lo rise=1 td=8n
meas tran th1 when v(x1.swg)=$&hi rise=1 td=$&tl1
meas tran fh1 when v(x1.swg)=$&hi fall=1 td=8n
meas tran fl1 when v(x1.swg)=$&lo fall=1 td=$&fh1
meas tran tl2 when v(x1.swg)=$&lo rise=2 td=8n
meas tran th2 when v(x1.swg)=$&hi rise=1 td=$&tl2
meas tran fh2 when v(x1.swg)=$&hi fall=2 td=8n
meas tran fl2 when v(x1.swg)=$&lo fall=1 td=$&fh2
meas tran tl3 when v(x1.swg)=$&lo rise=3 td=8n
meas tran th3 when v(x1.swg)=$&hi rise=1 td=$&tl3
meas tran fh3 when v(x1.swg)=$&hi fall=3 td=8n
meas tran fl3 when v(x1.swg)=$&lo fall=1 td=$&fh3
meas tran tl4 when v(x1.swg)=$&lo rise=4 td=8n
meas tran th4 when v(x1.swg)=$&hi rise=1 td=$&tl4
meas tran fh4 when v(x1.swg)=$&hi fall=4 td=8n
meas tran fl4 when v(x1.swg)=$&lo fall=1 td=$&fh4
meas tran tl5 when v(x1.swg)=$&lo rise=5 td=8n
meas tran th5 when v(x1.swg)=$&hi rise=1 td=$&tl5
meas tran fh5 when v(x1.swg)=$&hi fall=5 td=8n
meas tran fl5 when v(x1.swg)=$&lo fall=1 td=$&fh5
let r1 = th1 - tl1
let f1 = fl1 - fh1
let r2 = th2 - tl2
let f2 = fl2 - fh2
let r3 = th3 - tl3
let f3 = fl3 - fh3
let r4 = th4 - tl4
let f4 = fl4 - fh4
let r5 = th5 - tl5
let f5 = fl5 - fh5
let rise = r1
if r2 > rise
  let rise = r2
end
if r3 > rise
  let rise = r3
end
if r4 > rise
  let rise = r4
end
if r5 > rise
  let rise = r5
end
let fall = f1
if f2 > fall
  let fall = f2
end
if f3 > fall
  let fall = f3
end
if f4 > fall
  let fall = f4
end
if f5 > fall
  let fall = f5
end
let swg_rise_ps = rise * 1e12
let swg_fall_ps = fall * 1e12
print swg_rise_ps
print swg_fall_ps
.endc
.end
