* core: the drawn core alone at 1.3 V drain, 2.45 GHz
* DRVO (drv's output) is a 0/VDD square wave with 60 ps edges through 15 ohm: at tt that gives
* DRVO a 20-80 % fall of 45 ps and SWG a rise of 66 ps, as the real drv gives them (46 ps and
* 65 ps; dev runs at tt, 1.3 V drain, schematic core with its wire estimates, the same deck
* with drv in place of the source). The source's edges do not follow the corner, as drv's
* do: the pa bench holds the whole chain to the same budget. The drain feed is the IP's own
* network (design/net.sp) from a 1.3 V bench supply through 0.5 ohm and the modulator's
* 200 pF bypass; RFOUT drives 50 ohm; IBDET is sunk by the bias block's 10 uA (here a bench
* source); DET drives the tester's 10 pF and 1 Mohm.
* Figures: swg_rise_ps and swg_fall_ps, the switch gate's 20-80 % edges, the slowest of five
* cycles after 8 ns (about 20 carrier periods). A failed measure keeps its sentinel (1 s),
* which fails the row.
.include ../design/net.sp
.param vdd=1.8
.param tper={1/2.45e9} tedge=60p tdel=0.1n
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Vdrv drvs 0 pulse({vdd} 0 {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rdrv drvs drvo 15
Vdrain vds 0 1.3
Rdrain vds vdrain 0.5
Cbyp vdrain 0 200p
Ibdet ibdet 0 10u

X1 vdd 0 drvo swd rfout ibdet det core
Xnet swd vdrain rfout 0 net
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.save v(drvo) v(x1.swg) v(swd)
.control
set num_threads=1
tran 1p 11n 0 1p
let lo = 0.2 * vdd
let hi = 0.8 * vdd
let r1 = 1
let r2 = 1
let r3 = 1
let r4 = 1
let r5 = 1
let f1 = 1
let f2 = 1
let f3 = 1
let f4 = 1
let f5 = 1
meas tran r1 trig v(x1.swg) val=$&lo rise=20 targ v(x1.swg) val=$&hi rise=20
meas tran r2 trig v(x1.swg) val=$&lo rise=21 targ v(x1.swg) val=$&hi rise=21
meas tran r3 trig v(x1.swg) val=$&lo rise=22 targ v(x1.swg) val=$&hi rise=22
meas tran r4 trig v(x1.swg) val=$&lo rise=23 targ v(x1.swg) val=$&hi rise=23
meas tran r5 trig v(x1.swg) val=$&lo rise=24 targ v(x1.swg) val=$&hi rise=24
meas tran f1 trig v(x1.swg) val=$&hi fall=20 targ v(x1.swg) val=$&lo fall=20
meas tran f2 trig v(x1.swg) val=$&hi fall=21 targ v(x1.swg) val=$&lo fall=21
meas tran f3 trig v(x1.swg) val=$&hi fall=22 targ v(x1.swg) val=$&lo fall=22
meas tran f4 trig v(x1.swg) val=$&hi fall=23 targ v(x1.swg) val=$&lo fall=23
meas tran f5 trig v(x1.swg) val=$&hi fall=24 targ v(x1.swg) val=$&lo fall=24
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
