# Design failures

Each design failure met while building the first cut of the whole circuit: what failed,
its cause, and its fix (or "open" where it is not fixed yet). All runs named here are
schematic, transistor-level runs of single blocks or of the whole circuit; none is
extracted.

- top: RUN port and the buffered run net named "run" were one node (SPICE names are case-insensitive): the kit buffer drove its own input; run never rose. Fix: buffered nets renamed c0b..c2b, runb.
- sw at W 1100: Pout at ss_hot 9.6-10.2 dBm even with ideal 20 ps gate drive. Cause: the 6 ohm Ron is a small-signal figure (50 mV); at 1.65 V gate, 125 C the 1100 um switch saturates near 65 mA, below the class-E peak current (about 2.7 Idc in the finite-feed design). Fix: W 1800 (Ron 3.6 ohm at ss_hot, near linear to about 100 mA).
- R_E 18 ohm: total supply power at tt over 115 mW. Cause: the finite-feed design's output factor KP is about 0.93, not the infinite-choke 0.577 the budget assumed, so the drain draws far more current at 18 ohm. Fix: R_E 26 ohm.
- drv with stage tapers of 5 to 6 from a P4/N2 first stage dropped carrier pulses when the switch grew; the switch then stayed on and drew about 185 mA. Cause: each stage's delay neared half a carrier period. Fix: taper 4 or less, first stage P8/N4; checked at ss_cold, the slowest corner for thin-oxide devices (a chain that worked at ss_hot failed there).
- AM-AM 3.2 to 3.8 dB and AM-PM 32 to 39 deg at every corner (first cut). Cause: gate-drain feedthrough of the 1.8 V gate swing: at 0 V drain the output is still -1 dBm, about 81 deg from the wanted signal and as large as the proportional output at 0.26 V drain. Neutralising caps driven from DRVO (one stage early) removed only about 3.5 dB.
- mod: one pfet_01v8 of W over 1000 um: "could not find a valid modelname" (the kit's bins stop near W 1000). Fix: instances of 1000 um or less.
- mod: pfet W 0.42 L 20 at ss stopped BSIM4 ("Pclm not positive", a bad bin). Fix: L 8.
- mod: dividers to ground put the OTA input at 0.08 V, below the lvt PMOS pair's range with its mirror; loop gain collapsed. Fix: dividers end on VB about 0.26 VDD.
- mod: second stage's Vgs above the first stage's swing at low common mode: 8 dB loop gain at 0.1625 V. Fix: wider second-stage device and mirror.
- mod: no-carrier phase margin: with the output pole moving more than 20 times, the crossover jumped to 300 MHz and the margin fell to 12 deg. Fix: nulling-resistor zero, 200 pF bypass, 1 kohm minimum load.
- mod: second-stage device at L 0.5 put the Rz-gate pole near 50 MHz: margin -9 deg. Fix: L 0.15.
- mod: systematic offset of 17 mV (first-stage gain about 12 with lvt PMOS at L 0.5); start-up error 19 mV at ff_cold. Fix: pair at L 1, second stage W 105.
- mod: loop gain taken as v(INP)/(v(INN)-v(INP)) read up to 12 deg optimistic (the pair's gate-drain coupling bypasses the difference). Fix: a true break.
- mod: dropout at ss_hot, 1.3 V: 9.6 MHz with a 1200 um pass device nearly in triode. Fix: 1600 um.
- mod (whole circuit): recovery from idle took about 250 ns: in idle the feedback tap was pulled to VDD and decayed through the 48 kohm divider for about 150 ns while the OTA held the pass device off; a 0 to 0.1625 V step without idle also reached only 0.130 V (tt) and 0.071 V (ss_hot) after 80 ns.
- det: settled in 35-58 ns. Cause: bias node a diode on 70 kohm (73 kohm with 0.2 pF) took back the charge the rectifier's gate returned through RB after each step (a 20 ns tail); 2 pF hold cap with a 10 uA sink was slow too. Fix: low-impedance bias node (replica loop MD/MY), 1 pF hold cap, 20 uA sink, 200 uA follower.
- det: the code 6 to 7 rise compressed to 47-50 mV at slow corners: with an lvt output follower the hold node sat high and reached VDD at code 7. Fix: native follower and a lower idle level.
- det: native follower at L 0.5 put DET 0.37 V above the hold node, near VDD (60 mV top step at ss_hot). Fix: L 0.9 (threshold about 0.3 V higher).
- det: 1.8 V rectifier's gate swung 2.4 V peak-to-peak (Vgd -2.0 V at ff_cold). Fix: thick-oxide native rectifier (nfet_03v3_nvt).
- det: a native replica cannot be diode-connected (it sits in triode): hold node 0.19 V off target, top step 49 mV. Fix: the MY feedback loop.
- det bench: the least-step search started from 1 (volts against mV). Fix: start from a large value.
- drv (with neutralisers): marginal at ss_cold: DRVO reached 1.49 of 1.65 V and SWG stopped 0.4-0.55 V above VSS at 0-0.26 V drain (switch never fully off). Cause: chain too slow, and the neutralisers' load. Fix: stages P10/N5, P42/N21, P230/N115; SWG reaches VSS at every drain level at ss_cold.
- core: cycle skipping at ss_cold, 1.3 V drain: with the DRVO neutralising cap at 15 um or more, or stage 3 at 1.5 times smaller, SWG failed to turn off on alternate cycles (Vds 4.1 V, DE 18 %, Pout 10.4 dBm). Cause: overloaded DRVO and the feedback path SWD-DRVO-SWG through that cap. Fix: cap held at 14 um and a stronger drv; a per-cycle check shows every cycle the same.
- core: one neutraliser timed to SWG's fundamental made efficiency collapse (31-40 %) and cost 15-25 mW. Cause: only the sub-threshold part of each gate edge couples (the switch shorts SWD above it); a cancelling edge that lands while the switch is on is wasted or adds loss. Fix: one neutraliser per edge, each aligned to its own edge.
- sw: the trim MIM detuned the shunt once the neutralising MIMs (which add to it) were in. Fix: trim removed, series branch re-tuned.
- mod (second cut): injection showed 41.9 deg phase margin at tt, 1.3 V with the first cut's compensation, on the real feed inductor and R_avg (the first cut's closed-loop-derived figure said over 50). Cause: the pole of Rz with the OTA's internal node near the crossover. Fix: smaller Rz, higher first-stage gm: 74.8 deg.
- mod: divider switches W 1/2 were tens of kohm mid-rail at ss_cold (-33 mV error, 9.7 MHz UGF at 0.8 V). Fix: W 10/20.
- mod: boost load leaked 0.4 mA at 1.3 V (W 8 L 1 pair in strong inversion, 0.32 V did not switch it). Fix: W 40 L 0.5 near weak inversion, gates on VIN.
- mod: clamp landed at 1.39 V (VB taken as 0.255 VDD; it is 0.27 VDD and rises with VIN). Fix: clamp divider re-ratioed.
- mod: clamp is slow on fast edges (open): a 1 ns ENV edge to 1.8 V peaks at 1.54-1.77 V with the PA and stays above 1.5 V for 81-387 ns; the input divider's coupling cap reaches the tap before the uA-level clamp amplifier does.
- mod: ff_cold offset of +9 to +12 mV at code 0 (open): the second-stage device (L 0.15) runs 75 mV below the mirror's gate voltage (L 0.5) at ff_cold.
- top (sequencer in d_cosim): the code advanced by two on each TCLK rise. Cause: the adc_bridge with separate low and high thresholds passed the clock's edge through the unknown state, and Verilog counts 0 to x and x to 1 as two rising edges. Fix: one threshold (vdd/2) for both, so the bridge never outputs unknown.
- top: d_cosim maps an XSPICE vector most-significant bit first; with the sequencer's input vector listed least-significant first, the clock drove the reset. Fix: the deck lists in = {rstn, tclk} and out = {done, run, code[2:0]} in that order.
- det bench: every run stopped at the code 5 to 6 change (580 ns) with "Timestep too small" (timestep 2.5e-24 s), at every corner and seed, while the same change at 180 ns passed. Cause: ngspice's handling of the many-point PWL sources of the code bits near that breakpoint (shifting the carrier, the code edges by 0.5 ns or the output step did not help; the node it named changed from run to run). Fix: the code bits and RUN are pulse sources, as a counter's outputs are.
- whole circuit: total supply power 123.1 mW at tt against the 120 mW limit once the neutralisers were in (they cost about 8 mW of driver power and 10 points of efficiency). Fix: the L-match re-tuned (series L 1.542 to 1.0 nH, shunt MIM 24.69 to 20 um) so the drain draws 34.8 mA instead of 38 at tt, the feed inductor to 2.8 nH to win back Pout, and the minimum-load sink switched off while the PA draws current: 114.8 mW.
- mod: the minimum-load release sensed with a W 8 reference switched the sink off at only 15 mA at tt, inside the PA's range at 0.26 V drain. Cause: the sensing copy runs at about 1.1 V Vds against the pass device's 0.5 V and reads high. Fix: W 12 (26 mA at tt).
- mod: with a 0.8 pF filter on the release comparator the sink was still on 100 ns after the carrier started (pa read 117.4 mW). Cause: about 10 uA of current difference discharging 0.8 pF. Fix: 50 fF.
- drv_last P 540 to 460 (tried, reverted): 114.95 mW at tt but Pout 10.84 dBm at ss_hot. Cause: the slower turn-on shortens the on-time and lowers drain current and Pout together.
- net: feed inductor 2.5 nH with C0 28 um: second harmonic only 28.4 dB below the carrier at tt (stretch row 30). Cause: the smaller feed inductance puts more second harmonic on the drain. Fix: 2.8 nH, C0 25.5 um (33.4 dB).
- CI time (R11): the CI run on a clean clone of 2026-12-23 took 31 min 23 s and 195 CPU-minutes, over the 30-minute aim; det took 803 s a run at tt against its 6-minute budget (9 runs, 114 CPU-minutes), top 451 s against 6 minutes. Cause: 80 ns windows (twice the budget's) at a 2 ps step limit, with eight runs sharing the cores. Fix: det and top step at most 5 ps (82 points a carrier period); at tt the readings move by under 0.1 mV, and alone a det run takes 313 s instead of 655 s and a top run 286 s instead of 471 s (dev runs).
- mod bench: the feed inductor was typed into the bench (3.378 nH, the first cut's) and stayed there after net's LF became 2.8 nH, so the loop was judged on a feed the IP no longer has. Fix: the bench reads LF and its R from the IP's own network before any analysis; at tt the figures moved by under 0.1 deg and 0.04 MHz (dev run), since the bypass dominates the load.
- core layout: Magic's full rules failed LU.2 (n-diffusion more than 15 um from a p-tap) on the switch drawn as one row of 82 fingers with tap columns at its two ends only (about 32 um from its middle fingers). Fix: the fingers in three groups of 28, 26 and 28 with a p-tap column between groups.
- core layout: the joining plate between the two neutralising MIMs' bottom plates, when the SWD metal under CD was cut back, ended too short of CD and broke the MIM bottom-plate spacing rule capm.2b. Fix: the strip reaches 1.2 um below CD.
- core layout (partly mended): on the extracted core SWG carries about 0.42 pF of wiring and SWD about 0.44 pF, against the 40 fF each that core.sp estimated; the SWG 20-80 % rise at ss_hot is 70.27 ps against its 70 ps budget (68.6 ps on the schematic without the estimates). Cause: the fringe between the gate fingers and the source/drain contacts and strips of the switch and drv_last (the switch's gate to drain alone about 90 fF), and the side-by-side source/drain strips of drv_last's fingers (SWG to VDD about 0.11 pF). The gate straps' width hardly counts (1.5 to 0.8 um: 7 fF). Mended in part: drain and source on separate met2 strips a column with their met3 plates side by side (never stacked), the source plate pulled off the lower gate strap, drv_last's met2 bands narrowed: SWD 432 to 370 fF, SWG 420 to 392 fF; what is left lies in the finger columns themselves (about 2.1 fF a finger of SWD to VSS, 1.0 fF of SWD to SWG) and drv_last's 0.18 um column pitch (about 90 fF of SWG to VDD). With the MIMs of this cut, SWG's rise at ss_hot is 68.6 ps on the core bench (limit 70).
- guard (C2), first cut: a six-transistor Schmitt trigger as the threshold on the filtered RFIN. Its hysteresis was wide and moved with the corner (it released only below 0.22 to 0.31 VDD on its input at ss_cold, where the running carrier sits at 0.35 VDD): at ss_cold the guard would never have let the carrier back. Fix: a plain inverter as the threshold with a resistive hysteresis of 0.025 VDD from the trip node (R3).
- guard: the threshold inverter at L 1 crossed so slowly at ss_cold (both devices in weak inversion) that the carrier came back through the guard only 63 ns after it returned. Fix: L 0.5 (31 ns).
- guard: the first gate sizes (NAND P 4, N 4 over 6; inverter P 8 / N 4) lengthened SWG's on-time by 20 ps at tt and 49 ps at ss_hot, and at ss_cold the driver no longer pulled SWG below 1.14 V. Cause: the gate's rising and falling edges differ in delay, and the driver, marginal at the slow corners, stretches the difference. Fix: sizes chosen by a sweep of the on-time at SWG against the unguarded driver (NAND P 8, N 4 over 6; inverter P 8 / N 3): within 5 ps at the four corners, Pout within 0.05 dB and drain efficiency within 0.3 points (pa, schematic).
- guard (open): with RFIN held high the switch carries the feed current that the saturated modulator holds (about 0.18 A at ff_cold), and the guard's turn-off 7 to 18 ns later rings the drain up: peak V(SWD) 5.9 V and drain-gate 5.9 V at ff_cold (4.8 V at tt) on the first output stage, against 5.5 V. The guard cannot trip before the feed current has built up (it reaches the modulator's limit within about 1 ns, and a carrier detector needs several periods). Fix needed outside the guard: bound the modulator's current, or let the guard idle the modulator and open the switch only after the drain supply has discharged through it.
- mod clamp (C6): a 1 ns ENV edge to 1.95 V at ff_cold with the carrier running took the drain to 1.84 V for 70 ns, then rang between 1.30 and 1.56 V for another 100 ns (edge run, first output stage: peak drain-gate 3.9 V, which a class-E stage would multiply to 6 V or more). Cause: the edge reaches the input tap at once through the divider's MIM and the modulator follows it within about 2 ns, while the clamp amplifier (2.5 uA tail, its output on a bare 0.4 pF MIM) slewed at 3 mV/ns. Fix: 150 uA tail, the MIM behind a 60 kohm resistor (a flat fast gain above 7 MHz), a W 10 L 0.15 sink: drain peak 1.47 to 1.48 V at tt and ff_cold (modulator alone, 28 ohm load).
- mod clamp: the faster amplifier's offset put the clamp at 1.39 to 1.42 V (its output rests below its mirror diode's voltage, the gain being low). Fix: VC raised 14 mV (VREF weight 0.446 to 0.457): 1.42 to 1.45 V with ENV at VDD, and the drain at ENV 1.3 V within 1 mV of the old clamp's.
- mod clamp: the larger clamp pair on INN cut the closed-loop bandwidth at 0.26 V drain from 28.9 to 25.9 MHz (ss_hot), the input divider's high-frequency ratio having fallen 1.4 %. Fix: the input side's bottom MIM trimmed (l 17.5 to 16.7): 29.4 MHz. Against the old clamp (mod bench, schematic, the first output stage) the bandwidth is equal or higher and the phase margin within 0.4 deg at ss_hot (0.1625, 0.26, 0.8 and 1.3 V, and 1.3 V with no carrier) and at ff_cold (0.26 and 1.3 V, and 1.3 V with no carrier).
- mod (crossings, open): at ff, 1.65 V, 125 C with the drain at 1.3 V the modulator bench reads a phase margin of -90.1 deg (DC loop gain 71.6 dB; 58.3 deg or more at every other crossing point). Cause: the PA's 30.9 mA lies at the minimum-load release's threshold at that crossing, so the release comparator (MLS, MLSB, LREF) sits at its highest gain and adds a second path from the pass gate to the drain inside the loop; with MLS held at AC the same point reads 109.4 deg and 42.6 dB. A PA transient of 800 ns there settles to 1.2986 V after one 13 mV excursion while the release toggles (dev run). Fix needed in mod: hysteresis on the release, or a threshold clear of the PA's current at every corner and crossing.
- mod (crossings, open): start-up at ff, 1.65 V, 125 C leaves the drain 21.2 mV above ENV at 0.26 V with no carrier (limit 20). Cause: the OTA's systematic offset (8.6 mV at its inputs; its second stage's gate 95 mV below the mirror's with its output at 1.33 V of 1.65 V), as at ff_cold at code 0.
- core (crossings, open): the SWG 20-80 % rise on the extracted core is 72.8 ps with slow transistors and low passives at 1.8 V, 27 C, and 71.4 ps at ff, 1.65 V, 125 C, against the 70 ps budget (R4; 64.9 and 68.2 ps at the other two crossings). Cause: drv_last's drive into the extracted gate wiring (about 0.39 pF on SWG) at the slower of these crossings.
- guard turn-off (the open guard note above), on the re-centred output stage (feed 1.86 nH): the drain-gate peak as the guard opens the switch on the held feed current is 5.29 V at ff_cold and 4.18 V at tt (stopped bench, extracted core): met, but only 0.21 V from the 5.5 V limit; the stopped_vgd row holds it. Bounding the modulator's current while the carrier is stopped would widen the margin (not done).
- mod clamp (C6), on the re-centred output stage at ff_cold, ENV edge to 1.95 V (edge bench, schematic core): the old clamp let the drain reach 1.86 V and the switch's drain-gate voltage 4.89 V; the new one 1.49 V and 3.92 V (3.59 V with the extracted core, after the detector and neutraliser change of the same day).
- mod, minimum-load release (crossing ff, 1.65 V, 125 C): the modulator's phase margin read -90 deg at 1.3 V drain. Cause: the PA's 30.9 mA sat at the release threshold, so the release comparator ran at its highest gain inside the loop. Fix: hysteresis on the release (a third of the reference is dropped once released): 107.7 deg there (signoff sim of the crossings configuration, mod at 1.3 V); the four corners' mod rows unchanged (tt, ss_hot, ff_cold at 0.26 and 1.3 V).
- core layout: after the detector's mirror MP1 fell from W 32 to W 16, the mirror row's n-well met drv_last's along 0.17 um only, under nwell.1's 0.84 um (KLayout and Magic DRC). Fix: a 2 um n-well bridge at the row's right end, whatever the row's length.
- mod (C5, offset repair): the second stage moved to the mirror's L 0.5 and current density (W 183) took the ff_cold offset away (drain error at 0.26 V, no carrier, +0.7 to +2.4 mV over the corners) but put about six times the gate capacitance on NX (0.07 to 0.42 pF): phase margin 42.7 deg at 1.3 V drain (ff_cold) and 45.3 deg at 0.8 V (ss_cold) with the carrier (mod bench, schematic). Fix: more first-stage gm (tail 0.25 mA, pair W 240 L 0.7) for a smaller RZ (2.0 kohm) with CC 7.0 pF, mirror and second stage both at L 0.35, second-stage current 0.37 mA.
- mod: input pair at L 0.5 (W 240 to 320, near weak inversion) left 9 to 30 mV of drain-source voltage above saturation at 0.31 V input, ss_hot; with a standard-Vt mirror the pair went into triode there (+10.9 mV drain error at 0.1625 V). Fix: pair at L 0.7 with the lvt mirror (0.25 V of drain-source voltage there).
- mod: drain-error mismatch sigma 8.7 mV at 0.26 V, tt (40 seeds, dev run): near weak inversion the mirror's gm was twice the pair's, so its threshold mismatch counted twice. Fix: a 271 ohm source resistor on each mirror device (effective gm equal to the pair's), the second stage sized for the mirror's gate plus that drop (22 to 42 mV over the corners), a larger mirror: 3.6 mV (3.9 mV at 0.1625 V).
- mod: the ff_cold offset at code 0 (open above) is closed by that repair: drain error against ENV at 0.26 V, no carrier, -1.4 to +1.0 mV over the four corners (startup bench, schematic). At the crossing ff, 1.65 V, 125 C the start-up error at 0.26 V falls from 21.2 to 0.4 mV (crossings configuration, startup bench).
- dac: tap mismatch sigma 2.3, 2.8 and 3.6 mV at codes 0, 1, 2 (40 seeds, tt, dev run) with the string's units at w 1.41 l 3.4: the contact heads' mismatch (6.3 %/sqrt(w) of about 220 ohm a unit) outweighed the body's. Fix: w 2.85 l 8.05, the same resistance at every corner within 1 %: 0.97, 1.20 and 1.52 mV.
