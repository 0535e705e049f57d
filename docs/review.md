# Review table

The architecture's design review (one round, before the first circuit) raised findings R1
to R11; each names the test or run that closes it. This table says which test or run of this
project stands for each, and its status now. Status words: **met** (the test ran and passed
at every corner it names), **open** (the test runs and misses, or part of it is not built;
listed on signoff/pending), **partial** (what is built passes; part of the test is not
built or not run yet).

Figures of R1 to R11 are from the first circuit's CI run (schematic transistors, no layout
drawn); those of C1 to C7 name their runs.

| id | finding | test or run that closes it | status |
|---|---|---|---|
| R1 | DAC switches and the DAC/ENV/idle mux stop conducting mid-rail | project row `dac_tap_resistance` (benches/dac_taps.sp at ss_cold, every code); `det_step` (all eight codes, 5 seeds at tt) and `det_step_corners` (every corner) | met: 2553 ohm worst (code 4), limit 3000; every rise at least 20 mV |
| R2 | OTA input range: complementary pairs leave a dead band | project rows `mod_bandwidth_mid`, `mod_phase_margin_mid` (drain 0.1625 and 0.8 V, every corner); the det rows | met: the thinnest is 10.14 MHz at 0.1625 V, ss_hot (the design target of 15 MHz is missed there) |
| R3 | Pout budget below the limit at ss_hot | `pout` row, every corner | met: 11.20 dBm at ss_hot, 0.2 dB of margin; the switch is W 1800 and R_E about 26 ohm, not the plan's 1100 and 18 (docs/failures.md) |
| R4 | gate edges against driver power | `supply_power` row at tt; pa prints `swg_rise_ps` | met: 114.8 mW at tt; SWG 20-80 % rise 63 ps at tt, 69 ps at ss_hot |
| R5 | drain accuracy against the function row's 20 mV | `function_tt` and `function` rows; top prints each step's error | met at every corner (steps 1 to 3 within 20 mV); no written error budget yet: the DAC's 100 ohm VREF source (about -1.2 %) and the 200 kohm divider loading (up to -13 mV at code 7, dev run) are its largest terms |
| R6 | switch gate-drain stress on large steps and at power-up | project rows `stress_vds`, `stress_vgd` (pa, every corner); the 1.45 V clamp | partial: peaks 2.79 V at ff_cold, far under 10.5 and 5.5 V; the clamp holds a steady ENV of 1.8 V at 1.43 to 1.46 V (dev runs) but not a 1 ns edge (`clamp_edge` on signoff/pending); the crossing run is not run yet |
| R7 | no carrier, idle and no load undefined | `startup` row (no carrier, every corner); project rows `mod_phase_margin_no_carrier`, `startup_ripple`; function rows (the first step starts from idle) | met: no-carrier margin 50.3 deg at worst; idle holds the OTA at its code-0 point through a replica, so the first step settles like any other |
| R8 | settling targets against the loop targets | `function` rows at every corner; `mod_bandwidth`, `mod_phase_margin` rows | met for the rows; the design targets (65 deg, 15 MHz) are missed at 0.8 V ss_cold (60.3 deg) and 0.1625 V (10.14 to 14.96 MHz at ss_hot and tt) |
| R9 | bias current varies 2.7 times over corners | `startup` row (every corner, both envelope ends); constant-gm bias | met: start-up error 11.0 mV at worst; reference current 6.5 uA (ss_cold) to 10.1 uA |
| R10 | the detector bench skipped the weakest rise | `det_step` (idle window first, eight rises, 5 seeds at tt), `det_step_corners`, `det_settled` | met: least rise 21.7 mV at ss_hot (thin), 34.2 mV over the seeds at tt; readings settled within 0.93 mV |
| R11 | CI time under-costed | README's bench-time table and CI wall time | met: the clean-clone CI run of 2026-12-24 (commit f79c806) took 26 min 28 s on 8 cores and 175.9 CPU-minutes, every bench's minutes in the README (D6: over its 160 CPU-minute aim) |

## Review of the first circuit (C1 to C7)

| id | finding | test or run that closes it | status |
|---|---|---|---|
| C1 | the output stage is hard-switched, not class E | project row `turn_on` (pa, every corner, at most 40 %); loss breakdown at tt and ss_hot (docs/class_e.md) | open: the stage was retuned on the extracted core and turns on at 62 % (tt) to 70 % (ss_hot) of its peak, from 95 to 99 % for the first cut extracted; turn-on loss at tt 12.1 to 6.0 mW; the row stands on signoff/pending after three recorded attempts (docs/class_e.md gives the bound and the trade) |
| C2 | a carrier stopped high burns the switch | project rows `stopped_carrier_power` (RFIN held high 1 us, at most 10 mW) and `stopped_vgd`, every corner; planted fault `guard_wrong_node` | met: `stopped_carrier_power` 2.0 to 3.6 mW and `stopped_vgd` 1.7 to 2.9 V over the corners (clean-clone CI run of 2026-12-23, commit 6b70b28): the guard idles the modulator at once and opens the switch after the drain supply has discharged; the planted fault `guard_wrong_node` caught |
| C3 | no margin left for extraction | the locked rows on the extracted core at every corner; each core net's extracted capacitance against its estimate (README) | met: every locked row on the extracted core at every corner in the CI run of 2026-12-23 (Pout 11.16 dBm at ss_hot, supply power 119.1 mW at tt, AM-AM at most 0.76 dB, AM-PM at most 18.8 deg); the network was retuned once on the extracted core; the margins stay thin. With the carrier's whole path drawn (D1): every locked row met at every corner in the clean-clone CI run of 2026-12-24 (commit f79c806), Pout 11.07 dBm at ss_hot and supply power 119.7 mW at tt (11.06 dBm and 119.8 mW in the CI run of commit 3d8f3fd) |
| C4 | the detector's weakest corner has no mismatch run | the locked `det_step` (5 seeds) and a project row with 5 seeds at ss_hot | met: the least rise at ss_hot over five seeds is 46.6 mV (same CI run): in test idle the guard holds the switch gate low, so idle reads the detector's zero-signal level |
| C5 | modulator offset at code 0 | project row with 5 seeds on the start-up bench's drain error at 0.26 V; the drain-accuracy budget (docs/accuracy.md) | met: offset at 0.26 V -1.4 to +1.0 mV over the corners (was -5.4 to +9.2); `startup_mismatch` 4.6 mV worst of five seeds (CI run); the budget in docs/accuracy.md closes at 19.6 mV for code 2 |
| C6 | the clamp's slow edge becomes a stress case | project row `edge_vgd` (1 ns ENV edge to VDD, carrier running, every corner, at most 5.5 V); `envstep_vgd` (0.26 to 1.3 V and back at ff_cold) | met: peak drain-gate voltage 3.69 V at ff_cold (`edge_vgd`, CI run), 3.20 V on the full-scale step (`envstep_vgd`); `clamp_edge` closed |
| C7 | tool trap for the reset test | the Icarus reset test, failing on a planted unknown | met: the Icarus reset test (benches/seq_reset_tb.sv) tests each output bit on its own, x_outputs 0 in the CI run; a test applies a planted unknown (done without reset) to a copy and expects x_outputs above 0 (tests/test_seq.py) |


The review of the drawn core, the model and the logic raised D1 to D8. Figures name their
runs; "CI run" is the clean-clone CI run of 2026-12-24 (commit 884e9d0), whose figures are
in the README; D1's and D2's first figures are from the run of commit f79c806.

| id | finding | test or run that closes it | status |
|---|---|---|---|
| D1 | the driver chain and the guard's carrier gate had no wiring, and supply power had less room than it costs | the carrier's whole path drawn in the core (design/gate.sp, drv.sp in core.sp; layout/core.py), every locked row on that extracted path; each new net's extracted capacitance in the README's table; the layout fault `drv_strap_via` (LVS) | met: the core holds the carrier gate, drv, drv_last, the switch, the neutralisers and the detector; DRC and LVS pass and both layout faults are caught (signoff/core.toml); the new nets carry 174 fF; every locked row met at every corner on that path (CI run); drawn with the old sizes the chain skipped cycles at ss_cold, and the re-taper (D2) mends it |
| D2 | the driver takes half the supply power, so the binding margins are thin | re-taper on the extracted path; targets 110 mW at tt and 11.5 dBm at ss_hot, written beside the locked rows (the Class E document) | open, targets missed: 119.7 mW at tt and 11.07 dBm at ss_hot (run of commit f79c806) with the chain drawn and the second-harmonic trap, 119.8 mW and 11.06 dBm with the ways out of idle (commit 3d8f3fd), 119.75 mW and 11.06 dBm in the CI run, whose pa bench steps 4 ps; about 400 points of a sweep found nothing under about 118 mW that kept Pout at ss_hot over 11.1 dBm and AM-AM under 1 dB (the Class E document); the stretch row h2 is met (49.8 dB at tt) by the trap |
| D3 | the drain overshoots when the modulator leaves idle | project rows on the drain's peak after the carrier returns, during power-up, and after a carrier stops low, every corner; the stopped bench judges its whole run | met: a soft start on the clamp's reference, idle held until the bias is present, and a stop load kicked on by the guard's missing-edge detector (design/mod.sp, design/guard.sp); the drain's peak 1.24 to 1.31 V after the carrier's return (return_vdrain, the stopped bench's whole run), 1.28 to 1.31 V at power-up with the switch's drain-gate at most 3.23 V (powerup_vdrain, powerup_vgd), 1.37 to 1.39 V after a carrier stops low (stoplow_vdrain), against 1.45 V at every corner (CI run); the planted fault `stop_reset_node` is caught by stoplow_vdrain |
| D4 | the mod bench's operating point came from ngspice's transient fallback | a converging operating point with the release state printed; signoff's note gone | met: the AC analyses' point is solved with the whole IP unpowered after its transient and the release state and pass gate set from it (benches/mod.sp); every point prints release_state, mls_v and pa_release_state and fails its rows if the states differ; no point of either configuration took the fallback and signoff printed no note (CI run); the mod bench stays on ngspice's default sparse solver, since on KLU, which the other benches use, its operating point at ss_cold, 0.26 V came from the fallback (dev run, 2026-12-24) |
| D5 | VREF is needed in mission mode, and the plan said it is not | the pin tables; what VREF absent does | met: the README's and the datasheet's pin tables say VREF is the clamp's reference too, needed in both modes; the bench novref (VREF open, ENV 1.3 V, carrier running) holds the drain under 0.1 V: 0.04 to 0.08 V over the corners (row novref_vdrain, at most 0.1 V; the clean-clone CI run of commit 2d62823): a missing reference turns the output off |
| D6 | CI takes 229 CPU-minutes | the model fault aimed at a short bench; the longest benches shortened where their own figures show no loss; every bench's minutes in the README; at most 160 CPU-minutes with the extracted path | partial: `net_feed_r` is caught by the pa bench's pout row; det at 12 ps and top at 8 ps, mod's transient at 5 ps, amam's levels at 30 ns; since then amam, phase, the model bench's whole-IP run and pa at 4 ps, edge at 10 ps, stopped and stoplow at 200 ps between the carrier's edges, every bench but mod on KLU (each checked against its finer step at every corner, in its deck); the README records every bench's minutes; 175.9 CPU-minutes in the run of commit f79c806, 230.5 in that of commit 3d8f3fd and 242.3 in the CI run, which adds the power-down, wake, phase and load benches (36.2 minutes): over the 160 aimed at and about 121 minutes on two cores, against CI's 120 |
| D7 | the modulator at code 0 is not run at the crossings | crossings rows at 0.1625 V and with no carrier | met: the crossings run mod at 0.1625, 0.26, 0.8 and 1.3 V and with no carrier at 0.26 and 1.3 V (rows mod_bandwidth_mid, mod_phase_margin_mid, mod_phase_margin_no_carrier); at ff_hot_1v65, 0.1625 V the bandwidth read 6.85 MHz against 10 until the OTA's input pair took its bulk on VDD (docs/failures.md): met at every crossing in the CI run: 11.14 MHz there, 13.53 MHz at ff_rc_high, the least phase margin 52.7 deg (ss_cold_1v95, 1.3 V) and 53.7 deg with no carrier (ss_rc_low, 1.3 V); every point in the Crossings document's last section |
| D8 | stale comments | one set of figures from the run that made them | met, by reading: design/sw.sp, drv.sp, drv_last.sp, core.sp and net.sp, and the Class E document, give the switch's capacitance (0.83 pF at 1.3 V), the MIMs (0.70 and 0.52 pF) and the shunt (about 2.4 pF) from the runs they name |

## Beyond the specification: power-down, the phase table, load mismatch

Project rows that no finding asked for, added with the power-down pin EN, the phase bench and
the load bench; each is met at every corner it names in the clean-clone CI run of
2026-12-24 (commit 884e9d0, extracted core; figures tt, ss_hot, ss_cold, ff_cold unless
one corner is named), whose figures are in the README.

| row or fault | what it holds | bench | figures in that run | status |
|---|---|---|---|---|
| `pdown_current` | VDD's and VREF's current with EN low and the carrier running, at most 5 uA (floor -10 nA: an unsettled window fails) | pdown | 0.38, 3.85, 0.13, 0.18 uA | met |
| `pdown_current_high` | the same with RFIN held high | pdown | 0.26, 3.69, -0.0006, 0.08 uA | met |
| `pdown_switch_gate` | the switch gate's largest \|V\| with EN low, at most 0.1 V | pdown | at most 5.2 uV | met |
| `pdown_vdrain` | the drain supply's largest \|V\| with EN low, at most 0.05 V | pdown | at most 0.28 mV (ss_hot) | met |
| `pdown_rfout` | RFOUT's largest \|V\| with EN low, at most 0.05 V | pdown | at most 0.15 uV | met |
| `wake_time` | EN's rise to Pout within 0.5 dB of its final value, carrier and ENV 1.3 V present, at most 2 us | wake | 231.6, 283.5, 341.0, 193.3 ns | met |
| `wake_vdrain` | the drain supply's peak over the wake bench, at most 1.45 V | wake | 1.308, 1.303, 1.304, 1.312 V | met |
| `wake_vgd` | the switch's peak drain-gate voltage over the wake bench, at most 5.5 V | wake | 2.92, 2.49, 2.68, 3.23 V | met |
| `pdown_entry_vdrain` | the drain supply 80 to 100 ns after EN falls with the carrier running, at most 0.05 V | wake | at most 6.4 mV (ss_hot) | met |
| `pdown_entry_switch_gate` | the switch gate then, at most 0.1 V | wake | at most 4.7 uV | met |
| `ampm_residual` | the AM-PM left with the corner's own phase table applied on RFIN, at most 3 deg | phase | 0.63, 0.95, 1.37, 0.41 deg (with the tt table: 0.64, 7.69, 8.29, 3.11 deg, no bound) | met |
| `load_vds_3to1` | the switch's peak drain-source voltage at 3:1 VSWR, eight phases, ff_cold, at most 10.5 V | load | 3.76 V (the worst phase) | met |
| `load_vgd_3to1` | its peak drain-gate voltage there, at most 5.5 V | load | 3.76 V | met |
| `function` at ff_hot_1v65 | the locked row at the crossing where test-mode idle left code 0 unsettled before the clamp amplifier's lvt mirror (docs/failures.md) | top (crossings) | steps_ok 3; code 0 +4.8 mV, DET +45.9 mV (commit 2d62823) | met |
| fault `dac_string_on` | a planted slip (tests/faults): the DAC string's power-down switch takes its gate from VDD, not EN, so the string stays on with EN low | pdown, row pdown_current | caught: 130.8 to 180.8 uA over the corners | met |

## Review of the drawn carrier path and the modes (E1 to E9)

The review of the drawn carrier path, the ways out of idle and the modes raised E1 to E9.
Only E9 (words) is closed; the circuit changes, benches and rows that E1 to E8 ask for are
not built yet. The last row records what the documents say of E2, E3 and E4 meanwhile.

| id | finding | test or run that closes it | status |
|---|---|---|---|
| E1 | the binding margins are smaller than the top level's missing wiring | the locked rows on a top level with SWD's, VDRAIN's (R, C, L) and RFOUT's runs estimated, FB a sense line of its own, VDD and VSS through a supply path; a supply bench | open, not built: SWD's run has no estimate, VDRAIN's only 60 fF, FB is VDRAIN's node, VDD and VSS are ideal (design/azodrainpa.sp) |
| E2 | the 5 uA power-down holds only because the one hot corner is slow | power-down rows at tt, 125 C and ff, 1.95 V, 125 C; figures at hot fast crossings | open, not built: no hot typical or fast row; the pin tables and limits of use say the current exceeds 5 uA at 125 C on typical and fast silicon |
| E3 | a short power-down pulse skips the soft start | a row on the drain's peak after EN-low pulses of 5, 20 and 50 ns, every corner | open, not built: not simulated here; the limits of use say so |
| E4 | thin-oxide nodes tied to the switch's drain run above their rating at ff_cold | rows on NEU's, DRVO's, NA's and SWG's extremes against the kit's 1.8 V range | open, not built: no row; the limits of use say NEU and DRVO rise above VDD every cycle |
| E5 | CI near its 120 minutes | one run of every bench at tt at most two thirds of its sum at commit 2836248, side by side; every row and fault as before | open: 201.0 CPU-minutes in the clean-clone CI run of commit 79be321 (8 cores, 32.5 minutes); no bench shortened since commit 2836248 |
| E6 | the DAC string runs in mission mode | VREF's current in the pa bench under 10 uA; supply power at tt | open, not built: the string's switch is gated by EN alone (design/dac.sp) |
| E7 | power sequencing is unstated | VREF's and ENV's currents during the power-up ramp; a limit of use | open, not built |
| E8 | the minimum-load release sits at its threshold at ss_hot | the release state printed by the amam bench, with seeds at ss_hot | open, not built |
| E9 | stale words | reading | met, by reading: the VREF port in design/dac.sp and design/azodrainpa.sp, the FB comments in design/azodrainpa.sp, design/mod.sp and the README's block table, the failures document's header, the second plan review's model case, and the flow's 100 C timing (README) now say what is built |
| words | documents: hot power-down current unqualified; NEU, DRVO above VDD unstated; production test read one rise early; phase margin given only at the rows' drain levels | README, datasheet (reading) | met by reading; E2's, E4's circuits open |

The second review of the plan (cases read from the plan, nothing simulated) is in
docs/review_cases.md, with what was done for each case.
