* load: the whole IP in mission mode as in the pa bench, into a mismatched load
* ENV at 1.3 V through 1 kohm, so that the modulator supplies the drain as in use; RFIN a
* 0/VDD square wave at 2.45 GHz through 50 ohm with 30 ps edges; the detector drives its
* tester load. RFOUT drives a lossless 50 ohm line (ngspice's T element) ended in
* 50 * vswr ohm: at every harmonic the stage sees the physical load of a line and a resistor.
* Reference plane and convention: the reflection coefficient is that of the load seen from
* the RFOUT pin into the line, against 50 ohm, at the carrier. Its magnitude is
* (vswr - 1) / (vswr + 1); its phase is `phase` in degrees, with the phasor convention
* v(t) = Re(V e^(j w t)): phase 0 is a load of 50 * vswr ohm, 180 one of 50 / vswr ohm, 90
* inductive and 270 capacitive. The end resistor's reflection (phase 0) turns by twice the
* line's electrical length, so the line is 180 - phase/2 degrees of the carrier long: half a
* wavelength at phase 0 (the same load at every harmonic as the bare resistor), a quarter at
* phase 180. Parameters (from a row's `at` or signoff sim's --at): vswr, phase (deg), and
* tend and tmax, the run's length and its largest time step.
* Figures over the last 20 whole carrier periods of the run: pout_dbm, the carrier power
* leaving RFOUT (that in the end resistor: the line is lossless), de_pct (over the drain's
* DC power, as in the pa bench), ptot_mw (VDD and VREF), vdrain_v (the drain supply's mean),
* gamma_mag and gamma_deg (the reflection at RFOUT read back from the carrier's voltages at
* both ends of the line: a check of the load that the parameters ask for), from
* benches/measure.py load; vds_peak_v and vgd_peak_v, the switch's peak drain-source and
* drain-gate voltages (meas below; a failed one leaves a sentinel that fails its rows).
* Run length: the run starts from the operating point, as pa does, with no carrier; when the
* carrier starts the drain supply sags (to about 1.03 V at ss_hot) and the modulator brings it
* back within about 90 ns at ss_hot, 50 ns at ff_cold. 100 ns of steps of at most 5 ps take
* 46 to 61 s. Against pa's 120 ns of 2 ps steps, Pout moved by at most 0.014 dB and the
* peaks by at most 0.11 % (3:1 at 0, 90, 180 and 270 deg at ff_cold; 2:1 at 0 and 180 deg at
* ss_hot, 180 and 270 deg at tt; signoff sim of this bench, the 100 ns runs at commit
* d0985d1, the longer ones with tend and tmax as parameters on the same circuit, extracted
* core, 2026-12-24); 50 ns of 2 ps steps fell 0.16 dB and 1.5 % short at ss_hot.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3 vswr=2 phase=0
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n tend=100n tmax=5p
* tline: the line's delay, 180 - phase/2 degrees of the carrier and 0.1 ps (below)
.param rterm={50*vswr} tline={tper*(0.5-phase/720)+0.1p}
.csparam tper={tper}
.csparam tend={tend}
.csparam tmax={tmax}
.csparam rterm={rterm}
.csparam tline={tline}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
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
* the mismatched load: line of 50 ohm, tline long, and its end resistor. The line is 0.1 ps
* longer than the phase asks (0.18 deg of the reflection's phase; gamma_deg reads it): the
* line sets breakpoints one delay after the carrier's edges, and at a delay of a whole
* fraction of the period they fell on the pulse's own (at 3:1, 270 deg, ff_cold the run
* stopped at 8.26 ns with a time step too small).
Tline rfout 0 nend 0 Z0=50 TD={tline}
Rterm nend 0 {rterm}
Cdet det 0 10p
Rdet det 0 1meg

.option interp
.save v(rfout) v(nend) v(x1.vdrain) v(x1.swd) v(x1.xcore.swg) i(vdd) i(vref) i(l.x1.xnet.lf)
.control
set num_threads=1
tran $&tmax $&tend 0 $&tmax
let rfout = v(rfout)
let vload = v(nend)
let vdrain = v(x1.vdrain)
let ifeed = i(l.x1.xnet.lf)
let idd = i(vdd)
let iref = i(vref)
* the load's end resistor and the line's delay, as columns, so that the figures are read
* against the load the run had
let rload = 0 * vload + rterm
let tdline = 0 * vload + tline
* sentinels: a failed measure, or a run that stopped short, fails the rows (and writes no
* waveforms, so the post script fails too)
let vds_pk = 1000
let vgd_pk = 1000
let tlast = time[length(time) - 1]
let tshort = tend - tper
if tlast lt tshort
  echo "load: the run stopped at $&tlast s, short of $&tend s"
else
  set wr_singlescale
  set wr_vecnames
  wrdata load.dat rfout vload vdrain ifeed idd iref rload tdline
  let t0 = tend - 20 * tper
  let vgd = v(x1.swd) - v(x1.xcore.swg)
  meas tran vds_pk max v(x1.swd) from=$&t0 to=$&tend
  meas tran vgd_pk max vgd from=$&t0 to=$&tend
end
echo "vds_peak_v = $&vds_pk"
echo "vgd_peak_v = $&vgd_pk"
.endc
.end
