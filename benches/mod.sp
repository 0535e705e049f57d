azodrainpa mod bench: supply modulator closed-loop bandwidth and loop phase margin
* DC point with VIN = vdrain, then two AC runs.
* Load: bypass and minimum load inside mod; the feed inductor 3.378 nH (Q 15 at 2.45 GHz,
* 3.47 ohm) and R_avg to ground (carrier=1), or no PA resistor (carrier=0: no carrier,
* minimum load only). R_avg = V(VDRAIN)/I(feed), feed R included (the PA stand-in is
* R_avg - 3.47 ohm); default: the PA's figure, linear in the drain
* voltage between the first cut's 0.26 and 1.3 V points; tt at VDD 1.8 V, ss_hot at
* 1.65 V (the higher of the two ss corners), ff_cold at 1.95 V.
* bw_mhz: -3 dB of the closed-loop response ENV -> VDRAIN (ENV through its 1 kohm).
* Loop gain: the loop is broken outside mod by a voltage injection in series between
* VDRAIN and the feedback input FB (Middlebrook): T = -v(VDRAIN)/v(FB). The impedance
* into FB (200 kohm) is far above VDRAIN's, so T is the loop gain.
.param vdrain=1.3
.param carrier=1
.param ravg={vdd < 1.7 ? 34.3+8.1*(vdrain-0.26) : (vdd > 1.9 ? 24.3+8.75*(vdrain-0.26) : 27.8+7.3*(vdrain-0.26))}
.param lfeed=3.378n
.param rfeed={2*3.14159265*2.45e9*lfeed/15}
.param rpa={(ravg-rfeed)*(carrier > 0.5 ? 1 : 1e10)}
.include ../design/mod.sp

VDD vdd 0 {vdd}
* ENV source through its 1 kohm
VENV env 0 dc {vdrain} ac 1
RENV env vin 1k
* VREF through its 100 ohm
VREF vrefs 0 {vref}
RREF vrefs vref 100
* IDLE low: active, driven through 1 kohm
VIDL idl 0 0
RIDL idl idle 1k
XB vdd 0 ib ibdet bias
* detector's bias input stand-in: 10 uA into a 20 kohm from VDD
RDET vdd ibdet 20k
XM vdd 0 vin idle vdrain fb ib vref mod
* loop break: injection source in series from VDRAIN to FB
VINJ fb vdrain dc 0 ac 0
* estimated wire capacitance of VDRAIN to the PA
CW vdrain 0 0.3p
* feed inductor and its series R, then the PA's average drain resistance
LF vdrain lm {lfeed}
RLF lm swd {rfeed}
RPA swd 0 {rpa}

.control
set num_threads=1
save v(vdrain) v(env) v(fb) i(lf)
op
let vd_op = v(vdrain)
let ifeed = i(lf)
let r_avg_ohm = 0
if ifeed > 1e-6
  let r_avg_ohm = vd_op/ifeed
end
echo "vdrain_v = $&vd_op"
echo "r_avg_ohm = $&r_avg_ohm"
* closed loop: ENV -> VDRAIN
ac dec 50 10k 10g
let hdb = db(v(vdrain)/v(env))
let h0 = hdb[0]
let h3 = h0 - 3
let bw_hz = -1
meas ac bw_hz when hdb=h3 fall=1
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
* loop gain by injection
alter @venv[acmag]=0
alter @vinj[acmag]=1
ac dec 50 10k 10g
let lg = -v(vdrain)/v(fb)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
let ugf_hz = -1
let ph_ugf = -1000
meas ac ugf_hz when lgdb=0 fall=1
meas ac ph_ugf find lgph at=ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf
* gain margin: at the -180 deg crossing; if the phase stays above -180 deg up to
* 10 GHz, the loop's attenuation at 10 GHz (a lower bound)
let phmin = vecmin(lgph)
let npt = length(lgdb)
let gm_db = -lgdb[npt-1]
if phmin < -180
  meas ac f180 when lgph=-180 fall=1
  meas ac lg180 find lgdb at=f180
  let gm_db = -lg180
end
let lg0 = lgdb[0]
echo "dc_loop_gain_db = $&lg0"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gm_db = $&gm_db"
.endc
.end
