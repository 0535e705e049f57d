* pa: mission mode, ENV at 1.3 V, the whole analog chain at 2.45 GHz
* The modulator follows ENV (through 1 kohm) and feeds the drain; RFIN is a 0/VDD square wave
* through 50 ohm with 30 ps edges; RFOUT drives 50 ohm and the detector its tester load.
* Figures over the last 20 whole carrier periods: pout_dbm, de_pct, ptot_mw, h2_rej_db and
* turnon_pct, V(SWD) where SWG rises through VDD/2 over that cycle's peak (from
* benches/measure.py pa), and vds_peak_v, vgd_peak_v, swg_rise_ps (meas below).
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n
.csparam vdd={vdd}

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
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.option interp
.save v(rfout) v(rfin) v(x1.vdrain) v(x1.swd) v(x1.xcore.swg) i(vdd) i(vref) i(l.x1.xnet.lf)
.control
set num_threads=1
* steps of at most 4 ps, 100 points a carrier period: against 2 ps, Pout 0.005 to 0.007 dB
* lower (11.058 against 11.064 dBm at ss_hot), supply power within 0.03 mW, drain
* efficiency within 0.06 %, turn_on within 0.13 %, h2_rej_db within 0.16 dB, the switch's
* peak drain-source voltage within 2 mV and swg_rise_ps within 0.1 ps at tt, ss_hot,
* ss_cold and ff_cold, in 83 to 94 s against 146 to 165 s (signoff sim of pa at 2 and 4 ps,
* eight runs side by side, extracted core, 2026-12-24). The lower Pout is on the safe side
* of the pout row; supply power at tt read 0.013 mW lower, a twentieth of its margin.
tran 4p 120n 0 4p
let rfout = v(rfout)
let rfin = v(rfin)
let vdrain = v(x1.vdrain)
let ifeed = i(l.x1.xnet.lf)
let idd = i(vdd)
let iref = i(vref)
let vgd = v(x1.swd) - v(x1.xcore.swg)
let swd = v(x1.swd)
let swg = v(x1.xcore.swg)
set wr_singlescale
set wr_vecnames
wrdata pa.dat rfout rfin vdrain ifeed idd iref swd swg
meas tran vds_peak_v max v(x1.swd) from=111.8n to=120n
meas tran vgd_peak_v max vgd from=111.8n to=120n
meas tran vgs_peak_v max v(x1.xcore.swg) from=111.8n to=120n
let lo = 0.2 * vdd
let hi = 0.8 * vdd
* SWG's first rise through 0.2 VDD in the last 20 periods, timed to its next crossing of
* 0.8 VDD: a fixed rise count paired crossings one period apart at the slow corners, where
* the first carrier pulse does not reach 0.8 VDD
meas tran swg_lo_t when v(x1.xcore.swg)=$&lo rise=1 td=111.8n
meas tran swg_hi_t when v(x1.xcore.swg)=$&hi rise=1 td=$&swg_lo_t
let swg_rise = swg_hi_t - swg_lo_t
let swg_rise_ps = swg_rise * 1e12
print swg_rise_ps
.endc
.end
