* stopped: the carrier returns after a stop high, runs, stops again and RFIN stays at one
* level for 1 us (reviews C2 and D3)
* Mission mode, ENV at 1.3 V through 1 kohm. RFIN (through 50 ohm, 30 ps edges) rests at the
* stop level from the start: VDD with rfstop = 1 (the default), 0 V with rfstop = 0. The
* carrier (0/VDD, 50 %) starts at tdel, runs ncyc whole periods (200 ns: the modulator's
* soft start has brought the drain within about 1 % of its running level at ff_cold and 6 %
* at ss_hot, vdrain_run_v, signoff sim, extracted core) and stops; RFIN then stays at the
* stop level for 1 us. With rfstop = 1 the run starts with RFIN held high, so its first
* window is the carrier's return after a stop high: the guard lets the carrier through and
* the modulator leaves idle. Every peak is taken over the whole run, that release included.
* Figures: stopped_mw, the supply power (VDD and VREF) averaged over the last 200 ns (the
* stopped state is static there; a guard that chatters, tripping and releasing with its own
* 10 to 70 ns period, idles the modulator for part of each period, and a shorter window can
* fall in that part);
* running_mw, the same over the last 10 ns before the carrier stops (the PA running);
* vdrain_run_v, the drain supply's mean there; vdrain_peak_v, its peak over the whole run;
* release_ns, the first rise of the switch gate SWG after the carrier starts; trip_ns, the
* last fall of SWG after the carrier stops; vds_stop_v and vgd_stop_v, the switch's peak
* drain and drain-gate voltages over the whole run (the guard's turn-off of the feed
* current at the stop is the highest). A measure that fails leaves a sentinel that fails
* its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3 rfstop=1
* tdel: the carrier starts 0.1 ns late, off the bench's own breakpoints
.param tper={1/2.45e9} tedge=30p tdel=0.1n ncyc=490
.param tstop={tdel + ncyc*tper} tend={tdel + ncyc*tper + 1u}
.csparam vdd={vdd}
.csparam vref={vref}
.csparam tdel={tdel}
.csparam tstop={tstop}
.csparam tend={tend}

Vdd vdd 0 {vdd}
* pulse(V1 V2 ...): V1 is the level before the first and after the last of ncyc periods
Vrf rfs 0 pulse({rfstop*vdd} {(1-rfstop)*vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper} {ncyc})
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

.save v(x1.swd) v(x1.xcore.swg) v(x1.vdrain) i(vdd) i(vref)
.control
set num_threads=1
* steps of at most 200 ps: the carrier's edges are the source's breakpoints and ngspice's
* error control sets the steps between them; in the stopped state, static, the steps grow.
* Against steps of at most 20 ps (themselves within 0.5 % of a 5 ps run on the turn-off
* peak), every figure at ss_hot moved by under 0.1 % (vgd_stop_v 2.3774 against 2.3761 V,
* vdrain_peak_v 1.2424 against 1.2426 V, stopped_mw 2.38557 against 2.38557 mW, trip_ns
* 42.235 against 42.209) in half the time (66 against 125 s; dev runs, extracted core,
* 2026-12-24)
tran 20p $&tend 0 200p
* sentinels: a failed measure fails the rows
let idd_run = 1
let iref_run = 1
let idd_end = -1
let iref_end = -1
let t_rel = 1
let t_trip = 1
let vds_stop = 1000
let vgd_stop = 1000
let vdrain_pk = 1000
let vdrain_run = -1
let hv = vdd / 2
let t_run0 = tstop - 10n
let t_end0 = tend - 200n
meas tran idd_run avg i(vdd) from=$&t_run0 to=$&tstop
meas tran iref_run avg i(vref) from=$&t_run0 to=$&tstop
meas tran idd_end avg i(vdd) from=$&t_end0 to=$&tend
meas tran iref_end avg i(vref) from=$&t_end0 to=$&tend
meas tran t_rel when v(x1.xcore.swg)=$&hv rise=1
meas tran t_trip when v(x1.xcore.swg)=$&hv fall=last
let vgd = v(x1.swd) - v(x1.xcore.swg)
meas tran vds_stop max v(x1.swd)
meas tran vgd_stop max vgd
meas tran vdrain_pk max v(x1.vdrain)
meas tran vdrain_run avg v(x1.vdrain) from=$&t_run0 to=$&tstop
let stopped_mw = -1e3 * (vdd * idd_end + vref * iref_end)
let running_mw = -1e3 * (vdd * idd_run + vref * iref_run)
let release_ns = 1e9 * (t_rel - tdel)
let trip_ns = 1e9 * (t_trip - tstop)
echo "stopped_mw = $&stopped_mw"
echo "running_mw = $&running_mw"
echo "release_ns = $&release_ns"
echo "trip_ns = $&trip_ns"
echo "vds_stop_v = $&vds_stop"
echo "vgd_stop_v = $&vgd_stop"
echo "vdrain_peak_v = $&vdrain_pk"
echo "vdrain_run_v = $&vdrain_run"
.endc
.end
