# Review table

The architecture's design review (one round, before the first circuit) raised findings R1
to R11; each names the test or run that closes it. This table says which test or run of this
project stands for each, and its status now. Status words: **met** (the test ran here and
passed at every corner it names), **open** (the test runs and misses, or part of it is not
built; the row is on signoff/pending), **partial** (the test runs and passes where it is
built; part of it is not built yet).

The figures behind each status are those of the CI run recorded in the README (schematic
transistors; no layout is drawn yet).

| id | finding | test or run that closes it | status |
|---|---|---|---|
| R1 | DAC switches and the DAC/ENV/idle mux stop conducting mid-rail | project row `dac_tap_resistance` (benches/dac_taps.sp at ss_cold, every code) and the `det_step` row (all eight codes, every corner) | see README results |
| R2 | OTA input range: complementary pairs leave a dead band | project rows `mod_bandwidth_mid`, `mod_phase_margin_mid` (drain 0.1625 and 0.8 V, every corner) and the `det_step` row | see README results |
| R3 | Pout budget below the limit at ss_hot | `pout` row at ss_hot, printed from the first landing | see README results |
| R4 | gate edges against driver power | `supply_power` row at tt; pa prints `swg_rise_ps` | see README results |
| R5 | drain accuracy against the function row's 20 mV | `function_tt` and `function` rows; top prints each step's error | see README results |
| R6 | switch gate-drain stress on large steps and at power-up | project rows `stress_vds`, `stress_vgd` (pa, every corner); the crossing run (full-scale ENV step at ff_cold) is not run yet | partial |
| R7 | no carrier, idle and no load undefined | `startup` row (no carrier, every corner); project rows `mod_phase_margin_no_carrier`, `startup_ripple`; function rows (first step from idle) | see README results |
| R8 | settling targets against the loop targets | `function` rows at every corner; `mod_bandwidth`, `mod_phase_margin` rows | see README results |
| R9 | bias current varies 2.7 times over corners | `startup` row (every corner, both envelope ends); bias is a constant-gm reference | see README results |
| R10 | the detector bench skipped the weakest rise | `det_step` row (idle window first, eight rises, every corner and 5 mismatch seeds) and the project row `det_settled` | see README results |
| R11 | CI time under-costed | README's bench-time table and CI wall time | see README |

The second review of the plan (cases read from the plan, nothing simulated) is in
doc/design_review.rst, with what was done for each case.
