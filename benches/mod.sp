azodrainpa mod bench: supply modulator closed-loop bandwidth and loop phase margin
* Two circuits in one deck. X1 is the whole IP in mission mode with ENV at vdrain and the
* carrier on: its transient gives the PA's average drain resistance at this corner and
* drain voltage, R_avg = V(VDRAIN)/I(feed) over the last 20 carrier periods (feed R
* included). XM is the modulator alone, loaded by its bypass and minimum load (inside mod),
* the feed inductor and its series R (read from X1's own network, net's LF and RF, before
* any analysis) and a resistor R_avg less the feed's R to ground, so that V/I(feed) =
* R_avg; with carrier=0 (no carrier) the transient is skipped and the resistor is open:
* minimum load only. A measure that fails leaves a sentinel that fails the rows.
* bw_mhz: -3 dB of the closed-loop response ENV -> VDRAIN (ENV through its 1 kohm).
* Loop gain: the loop is broken outside mod by a voltage injection in series between
* VDRAIN and the feedback input FB (Middlebrook): T = -v(VDRAIN)/v(FB). The impedance
* into FB (200 kohm) is far above VDRAIN's, so T is the loop gain.
* Operating point of the AC analyses. mod's minimum-load release (MLS, MLSB, LREF, with
* XMSHS's hysteresis) has two states; where the pass current lies inside the hysteresis
* both are DC solutions. Before the AC analyses the deck is read again (alterparam, reset)
* with three changes. X1 is unpowered (pa_on 0): its own DC point, carrier stopped, shares
* the matrix but nothing of XM's loop; with it in and no .nodeset, the point at ff_cold,
* 1.3 V needed gmin stepping at 15 of 16 values of R_avg from 34.0 to 35.5 ohm and came
* from ngspice's transient fallback at one (34.2 ohm), once dynamic and true gmin and
* source stepping had failed. XM's MLS and MLSB are set by .nodeset to X1's release state
* at the end of its transient (MLSB near VDD: released; load on with no carrier). XM's pass
* gate PG and the OTA's output are set by .nodeset to X1's mean pass-gate voltage over the
* same window (3 mV below XM's point there): over the same 16 values the first Newton
* solve converged at 15 and dynamic gmin stepping at one; a guess 8 or 28 mV above the
* point converged at all 16, one 32 mV below it needed gmin stepping at 6 (dev runs of
* this deck, extracted core, 2026-12-24). Each point prints release_state (1 released,
* 0 load on) and mls_v at XM's point and pa_release_state (X1's); a point whose state
* differs from X1's, or X1's release left between its states, fails the rows. At every
* point of the azodrainpa and crossings configurations the other state did not hold: an
* operating point started in it came back to X1's (dev runs, 2026-12-24).
.include ../design/azodrainpa.sp
* ngspice's default sparse solver for this bench: with KLU (the configurations' solver) the
* transient's operating point at ss_cold, 0.26 V failed gmin and source stepping and came
* from ngspice's transient fallback; with the sparse solver it converges (dev runs,
* 2026-12-24)
.option sparse
.param vdrain=1.3
.param carrier=1
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n
.csparam carrier={carrier}
.csparam vdrain={vdrain}
.csparam vdd_v={vdd}
* pa_on: X1 powered (1) for the transient, unpowered (0) for the AC analyses.
* mls_release: XM's release state, 0 load on (the state with RPA open, for the transient's
* initial point), then X1's. mod_pg: XM's pass gate, VDD (pass device off) until X1's mean
* is known; with no carrier it stays at VDD.
.param pa_on=1 mls_release=0 mod_pg={vdd}
.nodeset v(xm.mls)={(1-mls_release)*vdd} v(xm.mlsb)={mls_release*vdd}
+ v(xm.pg)={mod_pg} v(xm.out)={mod_pg}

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
XB vdd 0 ib ibdet vdd 0 bias
* detector's bias input stand-in: 10 uA into a 20 kohm from VDD
RDET vdd ibdet 20k
XM vdd 0 vin idle vdrain fb ib vref 0 vdd 0 mod
* loop break: injection source in series from VDRAIN to FB
VINJ fb vdrain dc 0 ac 0
* estimated wire capacitance of VDRAIN to the PA
CW vdrain 0 0.3p
* feed inductor and its series R: placeholders, set from X1's network in .control
LF vdrain lm 1n
RLF lm swd 1
* the PA's average drain resistance less the feed's R; set from X1's transient below
RPA swd 0 1e10

* The whole IP in mission mode at ENV = vdrain, carrier on, for R_avg; its own supply
* source, so that it can be unpowered for the AC analyses (pa_on).
VDDPA vddpa 0 {vdd*pa_on}
Vrf rfs 0 pulse(0 {vdd*pa_on} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venvpa envpas 0 {vdrain*pa_on}
Renvpa envpas envpa 1k
Vrefpa vrefpas 0 {vref*pa_on}
Rrefpa vrefpas vrefpa 100
Vtestpa testpas 0 0
Rtestpa testpas testpa 1k
Vlogic logics 0 0
Rc0 logics code0 50
Rc1 logics code1 50
Rc2 logics code2 50
Rrun logics run 50
X1 vddpa 0 rfin envpa vrefpa testpa code0 code1 code2 run rfout det vddpa azodrainpa
Rload rfout 0 50
Cdetpa det 0 10p
Rdetpa det 0 1meg

.control
set num_threads=1
* the feed as drawn in the IP's network
let lf_h = @l.x1.xnet.lf[inductance]
let rfeed = @r.x1.xnet.rf[resistance]
alter lf = lf_h
alter rlf = rfeed
let lf_nh = lf_h * 1e9
echo "lfeed_nh = $&lf_nh"
let r_avg_ohm = 1e10
let rpa_ohm = 1e10
* pa_ok stays 0 if a measure fails: the figures below are then set to fail their rows
let pa_ok = 1
* the release state for XM's operating point: load on with no carrier
let rel_set = 0
let pa_rel = 0
let pg_set = vdd_v
if carrier > 0.5
  save v(x1.vdrain) i(l.x1.xnet.lf) v(x1.xmod.mlsb) v(x1.xmod.pg)
* a step of at most 5 ps: against 2 ps, R_avg within 0.05 % and bw_mhz and pm_deg within
* 0.02 % at ss_hot 0.1625 V, tt 1.3 V and ff_cold 1.3 V (signoff sim of this bench, extracted
* core, 2026-12-24); the run takes about half the time (73 to 38 s at ss_hot 0.1625 V)
  tran 10p 60n 0 5p
  let pa_vd = -1
  let pa_if = -1
  meas tran pa_vd avg v(x1.vdrain) from=51.837n to=60n
  meas tran pa_if avg i(l.x1.xnet.lf) from=51.837n to=60n
* X1's release over the same window: MLSB near VDD released, near 0 V load on
  let pa_mlsb = -1
  meas tran pa_mlsb avg v(x1.xmod.mlsb) from=51.837n to=60n
  let pa_pg = -1
  meas tran pa_pg avg v(x1.xmod.pg) from=51.837n to=60n
  if pa_vd <= 0
    let pa_ok = 0
  end
  if pa_if <= 0
    let pa_ok = 0
  end
  if pa_mlsb < -0.5
    let pa_ok = 0
  end
  if pa_pg <= 0
    let pa_ok = 0
  end
  if pa_ok > 0.5
    let r_avg_ohm = pa_vd / pa_if
    let rpa_ohm = r_avg_ohm - rfeed
    let pg_set = pa_pg
    if pa_mlsb > 0.9 * vdd_v
      let rel_set = 1
    else
      if pa_mlsb > 0.1 * vdd_v
        echo "PA transient: X1's minimum-load release between its states (MLSB $&pa_mlsb V)"
        let pa_ok = 0
      end
    end
  end
  let pa_rel = rel_set
  echo "pa_vdrain_v = $&pa_vd"
  echo "r_avg_ohm = $&r_avg_ohm"
  echo "pa_release_state = $&pa_rel"
end
* the parameters take effect on reading the circuit again, which undoes the alters
alterparam pa_on = 0
alterparam mls_release = $&rel_set
alterparam mod_pg = $&pg_set
reset
alter lf = lf_h
alter rlf = rfeed
alter rpa = rpa_ohm
save v(vdrain) v(env) v(fb) i(lf) v(xm.mls) v(xm.mlsb)
op
let vd_op = v(vdrain)
echo "vdrain_v = $&vd_op"
let mls_v = v(xm.mls)
let mlsb_v = v(xm.mlsb)
let release_state = -1
if mlsb_v > 0.9 * vdd_v
  let release_state = 1
end
if mlsb_v < 0.1 * vdd_v
  let release_state = 0
end
echo "mls_v = $&mls_v"
echo "release_state = $&release_state"
if release_state ne rel_set
  echo "operating point: XM's release state is not the one set (MLSB $&mlsb_v V)"
  let pa_ok = 0
end
* closed loop: ENV -> VDRAIN
ac dec 50 10k 10g
let hdb = db(v(vdrain)/v(env))
let h0 = hdb[0]
let h3 = h0 - 3
let bw_hz = -1
meas ac bw_hz when hdb=h3 fall=1
let bw_mhz = bw_hz/1e6
if pa_ok < 0.5
  echo "PA transient or release state failed: bw_mhz set to fail"
  let bw_mhz = -1
end
echo "bw_mhz = $&bw_mhz"
* the closed-loop response, for the datasheet's plot
set wr_singlescale
wrdata mod_cl.dat hdb
* loop gain by injection
alter @venv[acmag]=0
alter @vinj[acmag]=1
ac dec 50 10k 10g
let lg = -v(vdrain)/v(fb)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
* the loop gain, for the datasheet's plot
wrdata mod_lg.dat lgdb lgph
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
  let lg180 = 1000
  meas ac f180 when lgph=-180 fall=1
  meas ac lg180 find lgdb at=f180
  let gm_db = -lg180
end
if pa_ok < 0.5
  echo "PA transient or release state failed: pm_deg set to fail"
  let pm_deg = -1000
end
let lg0 = lgdb[0]
echo "dc_loop_gain_db = $&lg0"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gm_db = $&gm_db"
.endc
.end
