# azodrainpa datasheet

2.45 GHz drain-modulated class-E power amplifier for the transmitter of a polar radio, on
SKY130, with its supply modulator, a 3-bit test DAC, an RF peak detector, a test sequencer
and a real-number model.

## What it is

The radio's phase path drives RFIN with a constant-envelope CMOS carrier. The supply
modulator sets the drain supply of a class-E stage from the envelope ENV, and the output
amplitude into 50 ohm follows the drain supply. In test mode the sequencer steps the test
DAC through eight drain levels on the tester clock, and the detector reads each level back on
the DC pin DET, so that a production tester checks the PA without RF instruments. A
carrier-loss guard turns the switch off when the carrier stops. The model gives Pout and
phase against the envelope, and its phase table feeds the phase path's predistortion.

## Block diagram

```
          VREF ─────────────────────────────┐                     VDD
                           ┌─────────┐ code │ ┌─────┐              │
 TCLK,RSTN ───────────────▶│   seq   ├──────┴▶│ dac ├─┐ vin  ┌─────┴───────┐ VDRAIN
 TEST ─────────────────────┴─────────┴ run ──▶│ mux │ ├─────▶│ mod: ota +  ├──┬──▶ feed L ─┐
          ENV ───────────────────────────────▶└─────┘ │ idle │ PMOS pass + │  └ min load  │ SWD
                  bias (constant gm) ──▶ ota, det      └─────▶│ bypass,clamp│              │
                                                             └─────────────┘              │
  RFIN ─┬──────────────────▶ ┌─────────────── core (drawn) ───────────────┐              │
        └▶ guard ──OK──────▶ │ gate ▶ drv ─DRVO▶ drv_last ─SWG▶ sw ◀───────┼──────────────┘
                             │ neutralisers (DRVO, NEU) ──MIM──▶ SWD      │
                             │                   det ◀── Cc ◀─────────────┼── RFOUT ◀── net: L0 C0 + match ◀── SWD
                             └──────────────────────┬─────────────────────┘     (50 ohm load)
                                                    DET (DC pin, through the detector's output switch)
```

EN (not drawn above) enables every block: low, the bias, the modulator, the DAC string, the
guard and the detector's output switch are off (power-down).

## Pins

| pin | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.65 to 1.95 V, one rail for every block and the logic |
| RFIN | in | carrier, 0/VDD square wave at 2.45 GHz, 50 % duty |
| ENV | in | mission envelope, 0 to 1.3 V; the drain follows it, clamped at 1.45 V |
| VREF | in | 1.3 V reference of the DAC string and of the drain clamp, needed in both modes: left open (or at 0 V) the clamp's reference falls near that of a 0 V drain and the drain stays under 0.1 V (row novref_vdrain): no output |
| TCLK | in | tester clock, up to 12.5 MHz (80 ns a step) |
| RSTN | in | active-low reset of the sequencer, asynchronous assert |
| TEST | in | 1: the test DAC drives the modulator; 0: ENV does |
| RFOUT | out | 50 ohm RF output |
| DET | out | detector DC output, for a 10 pF, 1 Mohm tester input |
| EN | in | enable: 1 on; 0 power-down, every block off and at most 5 uA from VDD and VREF together at the four corners; more at 125 C on typical and fast silicon (limits of use) |

## Modes

- **Mission** (TEST low): V(VDRAIN) follows ENV with unity gain, 0.26 to 1.3 V in use; Pout
  goes as the square of the drain supply.
- **Test** (TEST high): RSTN released, the sequencer raises RUN with code 0 on the first
  TCLK rise after its two-flop release, and adds one to the code on each later rise; the
  drain steps through (code + 1) VREF/8, 0.1625 to 1.3 V, and DET rises with each step. Code 7
  is then held with DONE high. With RUN low the modulator idles the drain at 0 V and the guard
  holds the switch gate low, so DET reads the detector's zero-signal level.
- **No carrier**: RFIN held low leaves the switch gate low, and the guard's missing-edge
  detector switches the modulator's stop load on about 1 ns after the last edge: it takes
  over the PA's drain current and fades over about 110 ns, so the drain holds its level
  (row stoplow_vdrain). RFIN held high trips the guard within about 6 to 17 ns: it idles
  the modulator at once and holds the gate low 10 to 22 ns later, once the drain supply has
  discharged through the switch, until the carrier returns (about 12 to 32 ns after it
  does).
- **Power-down** (EN low): bias, OTA, modulator, clamp, detector, guard and driver are off
  and the DAC string draws nothing from VREF; the drain supply and RFOUT rest at 0 V and the
  switch gate low, with RFIN running or held and ENV at any level; every gate an off block
  leaves is held. EN falling with the carrier running is taken as a stop high: the modulator
  idles at once, the drain discharges through the switch and the switch gate is held low
  10 to 22 ns later. EN rising starts the IP as power-up does: the bias block starts, the
  modulator leaves idle through its soft start.
- **Leaving idle** (the carrier's return after a stop high, RUN rising in test mode,
  power-up, EN rising): the modulator waits for its bias (about 50 ns after the bias block
  has started) and leaves idle through a soft start: the drain steps to about 0.4 V and
  rises to ENV's level without overshoot (rows return_vdrain and powerup_vdrain; the wake
  plot), over about 150 to 300 ns at ENV 1.3 V. At code 0 (test mode) the release is the
  plain code-0 step: in idle the loop holds code 0's level on its replica (0.1625 to
  0.1655 V at the four corners and at ff, 125 C, 1.65 to 1.95 V; operating points of the
  whole IP, schematic core, dev runs on commit 2d62823's design), and at the end of the
  first 80 ns step the drain is within 5 mV of 0.1625 V (-0.4 to +3.1 mV at the four
  corners, +4.8 mV at ff, 1.65 V, 125 C: the top bench in the clean-clone CI run of commit
  2d62823, extracted core; rows function, and function at that crossing).

## Electrical characteristics

Every row of the specification at every corner (tt: 1.8 V, 27 C; ss_hot: 1.65 V, 125 C, res
and cap high; ss_cold: 1.65 V, -40 C, res and cap high; ff_cold: 1.95 V, -40 C, res and cap
low), with its limit, the view that made it and the run. The table is generated from that
run's report by tools/results_table.py.

<!-- results table: generated by tools/results_table.py, do not edit by hand -->

Figures from clean-clone CI run of 2026-12-25 (commit 2d62823), the worst over each corner's points and mismatch samples. View:
*core extracted* is Magic's capacitance extraction of the drawn core with every other
block schematic; *schematic* is transistors with no layout. A row marked *missed* or
*not built* stands on signoff/pending with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | unit | view | status |
|---|---|---|---|---|---|---|---|---|
| pout | >= 11 | 12.83 | 11.06 | 12.42 | 13.88 | dBm | core extracted | met |
| drain_efficiency | >= 25 | 43.93 | 34.59 | 41.32 | 50.77 | % | core extracted | met |
| supply_power | <= 120 | 119.8 |  |  |  | mW | core extracted | met |
| h2 | >= 30 | 49.92 |  |  |  | dB | core extracted | met (stretch) |
| am_am | <= 1 | 0.1715 | 0.6219 | 0.852 | 0.1373 | dB | core extracted | met |
| am_pm | <= 25 | 10.55 | 17.87 | 4.998 | 6.769 | deg | core extracted | met |
| mod_bandwidth | >= 10 | 138.9 | 71.77 | 146.5 | 190.2 | MHz | core extracted | met |
| mod_phase_margin | >= 50 | 66.47 | 80.33 | 73.04 | 63.53 | deg | core extracted | met |
| det_step | >= 20 | 58.32 |  |  |  | mV | core extracted | met |
| startup | <= 20 | 6.005 | 6.543 | 7.114 | 6.083 | mV | core extracted | met |
| function_tt | >= 3 | 3 |  |  |  |  | core extracted | met |
| function | >= 3 | 3 | 3 | 3 | 3 |  | core extracted | met |
| model_pout | <= 0.5 | 0.05518 | 0.09535 | 0.1241 | 0.04082 | dB | model against core extracted | met |
| seq_bench | <= 0 | 0 |  |  |  |  | model and logic | met |
| seq_reset | <= 0 | 0 |  |  |  |  | model and logic | met |
| flow_route | <= 0 | 0 |  |  |  |  | logic, routed | met |
| flow_setup_slow | >= 0 | 29.53 |  |  |  | ns | logic, routed | met |
| flow_hold_slow | >= 0 | 1.402 |  |  |  | ns | logic, routed | met |
| flow_setup_fast | >= 0 | 31.06 |  |  |  | ns | logic, routed | met |
| flow_hold_fast | >= 0 | 0.302 |  |  |  | ns | logic, routed | met |
| mod_bandwidth_mid | >= 10 | 25.64 | 15.89 | 64.72 | 33.29 | MHz | core extracted | met |
| mod_phase_margin_mid | >= 50 | 66.77 | 64.41 | 56.82 | 68.08 | deg | core extracted | met |
| mod_phase_margin_no_carrier | >= 50 | 59.3 | 58.16 | 57.34 | 63.17 | deg | core extracted | met |
| startup_ripple | <= 5 | 3.615e-06 | 4.249e-06 | 4.861e-05 | 4.933e-06 | mV | core extracted | met |
| turn_on | <= 40 | 57.36 | 64.72 | 71.61 | 54.26 | % | core extracted | *missed* |
| stress_vds | <= 10.5 | 2.937 | 2.53 | 2.7 | 3.233 | V | core extracted | met |
| stress_vgd | <= 5.5 | 2.929 | 2.507 | 2.69 | 3.229 | V | core extracted | met |
| dac_tap_resistance | <= 3000 |  |  | 2558 |  | ohm | schematic | met |
| det_step_corners | >= 20 | 61.39 | 46.87 | 88.64 | 83.69 | mV | core extracted | met |
| det_settled | <= 1 | 0.1828 | 0.4619 | 0.3142 | 0.7116 | mV | core extracted | met |
| stopped_carrier_power | <= 10 | 2.646 | 2.421 | 1.706 | 3.023 | mW | core extracted | met |
| stopped_vgd | <= 5.5 | 2.87 | 2.39 | 2.565 | 3.215 | V | core extracted | met |
| envstep_vgd | <= 5.5 |  |  |  | 3.237 | V | core extracted | met |
| edge_vgd | <= 5.5 | 3.434 | 2.766 | 3.027 | 3.885 | V | core extracted | met |
| return_vdrain | <= 1.45 | 1.288 | 1.247 | 1.247 | 1.307 | V | core extracted | met |
| powerup_vdrain | <= 1.45 | 1.306 | 1.292 | 1.28 | 1.312 | V | core extracted | met |
| powerup_vgd | <= 5.5 | 2.909 | 2.469 | 2.624 | 3.226 | V | core extracted | met |
| stoplow_vdrain | <= 1.45 | 1.368 | 1.376 | 1.388 | 1.374 | V | core extracted | met |
| novref_vdrain | <= 0.1 | 0.07496 | 0.03971 | 0.07317 | 0.08293 | V | core extracted | met |
| model_phase | <= 5 | 0.6793 | 1.12 | 1.181 | 0.4216 | deg | model against core extracted | met |
| model_pout_floor | >= 11 | 12.89 | 11.13 | 12.52 | 13.94 | dBm | model against core extracted | met |
| startup_mismatch | <= 20 | 6.12 |  |  |  | mV | core extracted | met |
| det_step_mismatch_ss_hot | >= 20 |  | 45.49 |  |  | mV | core extracted | met |
| pdown_current | >= -0.01 and <= 5 | 0.3823 | 3.852 | 0.1296 | 0.1775 | uA | core extracted | met |
| pdown_current_high | >= -0.01 and <= 5 | 0.2556 | 3.694 | -0.00062 | 0.08162 | uA | core extracted | met |
| pdown_switch_gate | <= 0.1 | 8.031e-07 | 5.164e-06 | 4.866e-07 | 3.688e-07 | V | core extracted | met |
| pdown_vdrain | <= 0.05 | 1.315e-05 | 0.000282 | 9.208e-09 | 2.645e-06 | V | core extracted | met |
| pdown_rfout | <= 0.05 | 9.588e-08 | 1.447e-07 | 7.954e-08 | 5.496e-08 | V | core extracted | met |
| wake_time | <= 2000 | 229.2 | 276.9 | 339.4 | 191.6 | ns | core extracted | met |
| wake_vdrain | <= 1.45 | 1.308 | 1.303 | 1.304 | 1.312 | V | core extracted | met |
| wake_vgd | <= 5.5 | 2.917 | 2.493 | 2.675 | 3.227 | V | core extracted | met |
| pdown_entry_vdrain | <= 0.05 | 0.00128 | 0.006406 | 0.002769 | 5.043e-05 | V | core extracted | met |
| pdown_entry_switch_gate | <= 0.1 | 7.591e-07 | 4.674e-06 | 5.978e-07 | 4.435e-07 | V | core extracted | met |
| load_vds_3to1 | <= 10.5 |  |  |  | 3.761 | V | core extracted | met |
| load_vgd_3to1 | <= 5.5 |  |  |  | 3.757 | V | core extracted | met |
| ampm_residual | <= 3 | 0.6269 | 0.9258 | 1.371 | 0.4066 | deg | core extracted | met |

Bench run times in that run (R11): wall time of one run at tt, and the runs and
CPU-minutes each bench took over all corners, points and samples (one ngspice thread
a run; signoff runs them side by side on the machine's cores).

| bench | one run at tt, s | runs | CPU-minutes in all |
|---|---|---|---|
| amam | 166 | 4 | 11.0 |
| dac_taps | | 1 | 0.1 |
| det | 255 | 14 | 54.4 |
| edge | 110 | 4 | 7.1 |
| envstep | | 1 | 4.4 |
| flow | 56 | 1 | 0.9 |
| load | | 8 | 7.8 |
| mod | 50 | 24 | 12.8 |
| model | 187 | 4 | 12.5 |
| novref | 20 | 4 | 1.2 |
| pa | 68 | 4 | 4.7 |
| pdown | 22 | 4 | 1.5 |
| phase | 123 | 4 | 7.8 |
| powerup | 172 | 4 | 11.0 |
| seq | 88 | 1 | 1.5 |
| startup | 2 | 13 | 0.5 |
| stoplow | 32 | 4 | 1.9 |
| stopped | 77 | 4 | 5.4 |
| top | 249 | 4 | 15.5 |
| wake | 233 | 4 | 14.7 |

<!-- end of results table -->

In that run every row is met but turn_on (the switch turns on at 54 to 72 % of its peak
drain voltage, row pending with its analysis); h2, a stretch row, is met by the output's
second-harmonic trap. The core there holds the carrier's whole path, drawn and extracted.
Margins are thin: Pout 11.06 dBm at ss_hot, supply power 119.75 mW at tt. Every way out of
idle that a row runs is clean (a short power-down pulse is not run: limits of use): the
drain's peak is at most 1.39 V against 1.45 V at every corner, EN's rise included. In
power-down the IP takes 0.13 to 3.85 uA from VDD and VREF with the carrier running (ss_hot
the most) and holds the drain supply, RFOUT and the switch gate within 0.3 mV of 0 V; after
EN rises, Pout is within 0.5 dB of its final value in 192 to 339 ns. The residual AM-PM with
each corner's phase table is 0.41 to 1.37 deg, and the switch's peaks into 3:1 at ff_cold at
most 3.76 V.

## Curves

Each PNG is made by a script in the project from the run named in its title.

- Pout, drain efficiency and phase against drain supply, all four corners: the real-number
  model at 50 ENV points (`make model-records`, tools/model_sweep.py; docs/model_records.md
  holds AM-AM and AM-PM and docs/model.md the model's agreement with the transistors).
  ![model](model_amam.png)
- The phase tables, one a corner: model/phase_table_C.csv (`make model-tables`): phase
  against ENV, relative to 1.3 V, and the correction, its negative; the phase bench applies
  each on the transistors (row ampm_residual, README).
- The switch's drain and gate over two carrier cycles at 1.3 V drain, tt, extracted core
  (`make plots`: the pa bench). ![switch](switch_waveforms.png)
- The detector's staircase at tt, extracted core: idle, then codes 0 to 7, 80 ns each
  (`make plots`: the det bench, nominal devices). ![det](det_staircase.png)
- The modulator's loop gain and closed-loop response at tt, 1.3 V drain, carrier on
  (`make plots`: the mod bench). ![mod](mod_loop.png)
- Wake-up from power-down and the return to it, tt, extracted core, carrier and ENV at
  1.3 V present: EN, the drain supply and Pout over 10-period windows (`make plots`: the wake
  bench). ![wake](wake.png)
- Pout against the load's reflection phase at 2:1 (tt, ss_hot) and 3:1 (ff_cold): the
  section Load mismatch.
- The drawn core (layout/render.py). ![layout](core_layout.png)

## Load mismatch

Every row of the electrical characteristics is for a 50 ohm load; the specification binds
only that. The load bench (benches/load.sp) runs the whole IP in mission mode as the pa
bench does (ENV at 1.3 V through 1 kohm, the carrier through 50 ohm, the detector's tester
load) into a lossless 50 ohm line ended in 50 VSWR ohm: the line's length sets the phase of
the load's reflection at the RFOUT pin at the carrier (0 deg: 50 VSWR ohm; 180 deg: 50/VSWR
ohm; 90 deg inductive, 270 deg capacitive), and the harmonics see the physical load of a
line and a resistor. Pout is the carrier power leaving RFOUT (the end resistor's), drain
efficiency is over the drain's DC power as in the pa bench, supply power is VDD's and
VREF's, and the drain supply is V(VDRAIN)'s mean; each over the last 20 carrier periods of
100 ns. The line is 0.1 ps longer than the phase asks, so each phase is about 0.18 deg low
in the run (the reflection read back from each run's waveforms: magnitude within 0.0001 of
1/3 and 1/2, phase 0.17 to 0.19 deg below the nominal).

2:1 at tt and ss_hot is characterisation; 3:1 at ff_cold is held by the rows load_vds_3to1
(the switch's peak drain-source voltage, at most 10.5 V) and load_vgd_3to1 (its peak
drain-gate voltage, at most 5.5 V), both met at every phase. The table and the plot are
made by `make load-pull` (tools/load_pull.py) from the runs named in them.

<!-- load table: generated by tools/load_pull.py, do not edit by hand -->

Figures from `signoff sim` of the load bench (benches/load.sp) at commit 2e7e673, ENV at 1.3 V, over the last 20 carrier periods of each run; the phase is that of the load's reflection at RFOUT at the carrier. Runs: tt, 2:1 (extracted core, 2026-12-24); ss_hot, 2:1 (extracted core, 2026-12-24); ff_cold, 3:1 (extracted core, 2026-12-24).

| corner | VSWR | figure | unit | 0 deg | 45 deg | 90 deg | 135 deg | 180 deg | 225 deg | 270 deg | 315 deg |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2:1 | Pout | dBm | 11.88 | 11.22 | 11.14 | 11.66 | 12.59 | 13.46 | 13.59 | 12.85 |
| tt | 2:1 | drain efficiency | % | 38.8 | 39.4 | 39.7 | 39.4 | 39.2 | 39.5 | 39.5 | 38.9 |
| tt | 2:1 | supply power | mW | 113.9 | 109.8 | 108.9 | 111.0 | 123.5 | 137.0 | 138.7 | 127.3 |
| tt | 2:1 | drain supply | V | 1.297 | 1.297 | 1.297 | 1.298 | 1.297 | 1.297 | 1.298 | 1.297 |
| tt | 2:1 | switch drain-source peak | V | 2.64 | 2.88 | 3.11 | 3.27 | 3.29 | 3.07 | 2.72 | 2.52 |
| tt | 2:1 | switch drain-gate peak | V | 2.64 | 2.88 | 3.10 | 3.27 | 3.27 | 3.05 | 2.70 | 2.52 |
| ss_hot | 2:1 | Pout | dBm | 10.74 | 10.15 | 9.79 | 9.91 | 10.37 | 10.90 | 11.16 | 11.15 |
| ss_hot | 2:1 | drain efficiency | % | 31.8 | 32.9 | 32.7 | 31.1 | 29.3 | 28.4 | 28.8 | 30.2 |
| ss_hot | 2:1 | supply power | mW | 102.7 | 95.8 | 92.9 | 95.5 | 102.2 | 105.7 | 108.5 | 105.8 |
| ss_hot | 2:1 | drain supply | V | 1.297 | 1.296 | 1.296 | 1.296 | 1.296 | 1.302 | 1.298 | 1.302 |
| ss_hot | 2:1 | switch drain-source peak | V | 2.22 | 2.42 | 2.64 | 2.81 | 2.83 | 2.69 | 2.42 | 2.21 |
| ss_hot | 2:1 | switch drain-gate peak | V | 2.21 | 2.42 | 2.63 | 2.79 | 2.80 | 2.64 | 2.37 | 2.18 |
| ff_cold | 3:1 | Pout | dBm | 11.31 | 10.56 | 10.73 | 11.83 | 13.66 | 15.23 | 14.71 | 12.87 |
| ff_cold | 3:1 | drain efficiency | % | 35.7 | 37.8 | 40.1 | 41.5 | 42.2 | 42.5 | 39.8 | 36.2 |
| ff_cold | 3:1 | supply power | mW | 126.2 | 119.4 | 118.6 | 124.9 | 152.3 | 187.1 | 180.4 | 149.3 |
| ff_cold | 3:1 | drain supply | V | 1.295 | 1.295 | 1.295 | 1.295 | 1.296 | 1.296 | 1.296 | 1.295 |
| ff_cold | 3:1 | switch drain-source peak | V | 3.03 | 3.32 | 3.56 | 3.75 | 3.76 | 3.30 | 2.63 | 2.69 |
| ff_cold | 3:1 | switch drain-gate peak | V | 3.03 | 3.32 | 3.56 | 3.74 | 3.76 | 3.30 | 2.63 | 2.69 |

<!-- end of load table -->

![load](load_pout.png)

What the runs show (the runs of the table; the 50 ohm figures are the pa bench's in the
clean-clone CI run of commit 2d62823, extracted core, the electrical characteristics above):

- **Switch stress**: at 3:1 at ff_cold the switch's peak drain-source voltage is 2.63 to
  3.76 V and its drain-gate voltage 2.63 to 3.76 V, highest at 135 to 180 deg (loads of
  about 19 + j18 and 17 ohm at RFOUT), against 10.5 and 5.5 V, and 3.2 V into 50 ohm at
  ff_cold (rows stress_vds and stress_vgd): rows load_vds_3to1 and load_vgd_3to1 are met,
  with 1.7 V of margin on the drain-gate limit. At 2:1 the peaks are at most 3.29 V at tt and
  2.84 V at ss_hot.
- **Pout**: 2:1 moves Pout from 11.14 dBm (90 deg) to 13.59 dBm (270 deg) at tt, against
  12.83 dBm at 50 ohm. At ss_hot it is 9.79 to 11.16 dBm, below the 11 dBm that 50 ohm is
  held to at every phase from 0 to 225 deg: the specification's Pout holds at 50 ohm only.
- **Supply power**: at 2:1 at tt it is 108.9 to 138.7 mW, over the 120 mW that 50 ohm is
  held to from 180 to 315 deg, where the stage draws more drain current; at 3:1 at
  ff_cold up to 187.1 mW (225 deg), with 78.6 mW into the drain.
- **Drain supply**: the modulator holds the drain at 1.295 to 1.302 V at every load run,
  the most current (about 61 mA of drain current at 3:1, 225 deg, ff_cold) included: no
  load in the table takes more current than it gives.
- **Drain efficiency** moves little at tt (38.8 to 39.7 %); at ss_hot it falls to 28.4 %
  (225 deg), above the 25 % of the 50 ohm row.

## Production test with the sequencer and the detector

1. Supply VDD and VREF (1.3 V) with EN low, TEST high and RSTN low, and start the carrier on
   RFIN: the current from VDD and VREF together is at most 5 uA at the four corners (rows
   pdown_current and pdown_current_high; at 27 C it reads well under 1 uA on typical
   silicon), and DET rests at the tester's level. Raise EN; the IP is ready within 0.35 us
   (row wake_time: 192 to 339 ns over the corners).
2. Read DET: the idle level (drain idled at 0 V).
3. Release RSTN away from a TCLK edge; clock TCLK at up to 12.5 MHz. The third rise after
   the release raises RUN with code 0, and each later rise steps the code: read DET in the
   last 10 ns of each 80 ns step (it settles to within 1 mV there: row det_settled at the
   four corners; 0.26 to 0.42 mV at ff, 125 C, 1.65 and 1.95 V in dev runs of the det bench
   on the extracted core).
4. Pass: every one of the eight readings is at least 20 mV above the one before it, idle to
   code 0 included (rows det_step, det_step_corners), and DONE rises with code 7. The
   readings are relative: the detector's offset shifts every level alike.

The sequencer's self-checking bench (seq bench) runs this procedure around the model; the
whole-circuit bench (top) runs its first three steps on the transistors.

## Limits of use

- **Supply and temperature**: 1.65 to 1.95 V, -40 to 125 C (the corners above); the crossings
  (1.65 V hot and fast, 1.95 V cold and slow, res and cap off their process) are in
  signoff/crossings.toml; the switch gate's rise (row swg_rise, 70 ps) is missed at two of them
  (signoff/pending).
- **Stopped carrier**: with RFIN held high the guard turns the switch off; supply power at
  the end of 1 us is under 10 mW (row stopped_carrier_power) and the switch's drain-gate
  peak over the whole run, the turn-off included, under 5.5 V (row stopped_vgd). With RFIN
  held low the stop load takes the PA's drain current over: the drain's peak is
  1.37 to 1.39 V over the corners (row stoplow_vdrain, 1.45 V); as the stop load fades and the
  minimum load returns, the drain dips to about 1.1 V at ff_cold and ss_cold for some
  50 ns, with no carrier running (stoplow bench).
- **Leaving idle**: the carrier's return at ENV 1.3 V takes the drain to at most 1.31 V
  over the corners (row return_vdrain), power-up with the carrier and ENV present to at
  most 1.31 V, with the switch's drain-gate voltage at most 3.23 V (rows powerup_vdrain and
  powerup_vgd, VDD ramped in 100 ns; with a 1 us ramp the peak read 1.30 V at ss_hot and
  1.32 V at ff_cold, a dev run of the same deck on the design before the OTA's bulk
  change). The drain reaches ENV's level about 150 ns after the release at tt and 250 to
  300 ns at ss_hot: Pout is below its steady value for that time after the carrier returns
  or the IP powers up. Short power-down pulses are not simulated here: the design review
  of the drawn carrier path (finding E3) reports that EN low for 5 ns skips the soft start
  and takes the drain past 1.45 V on the way back, and that 20 and 45 ns pulses return
  cleanly.
- **RFIN's low time**: the missing-edge detector reads RFIN low for longer than about
  0.5 ns at ff_cold (about 1.2 ns at ss_cold) as a stop. A phase step of the carrier
  lengthens one low by up to a half period: at ff_cold, steps of 90, 135 and 180 deg (the
  last a low of one whole period, 0.41 ns) take the detector's node to 0.81, 0.90 and
  0.98 V, and STOP stays low (a bench of the guard alone, 2026-12-24; no other corner
  run). A longer low is read as a stop, and the stop load switches on as after a real
  stop (not simulated with the carrier running on).
- **VREF**: needed in both modes: it is the drain clamp's reference. Left open (the DAC string
  then pulls it to about 8 mV) the drain stays at 0.04 to 0.08 V over the corners and
  RFOUT carries little more than the drive's feedthrough (0.16 to 0.23 V peak-to-peak into
  50 ohm; row novref_vdrain, bench novref, the clean-clone CI run of commit 2d62823). At
  ss, 1.95 V, -40 C an operating point with no carrier reads 0.091 V (the whole IP,
  schematic core, a dev run; no row there).
- **Power-down current**: at most 5 uA from VDD and VREF together at the four corners (rows
  pdown_current and pdown_current_high), nearly all of it leakage of the modulator's pass
  device (1600 um of PMOS, off) and of the driver chain's off devices, so it grows steeply
  with temperature: at 125 C typical silicon exceeds 5 uA too, and fast silicon far more. At
  the crossings it reads 5.0 uA at ff, 1.8 V, 27 C (res and cap high) and 0.20 mA at ff,
  1.65 V, 125 C, and 0.11 to 0.12 uA at the two slow ones (the pdown bench at the settings
  of signoff/crossings.toml, extracted core, dev runs of 2026-12-24: no crossings row holds
  it). A radio that must sleep on under 5 uA at high temperature needs VDD switched off
  ahead of the IP.
- **Drain voltage**: ENV above 1.3 V is clamped at 1.45 V; a 1 ns ENV edge to VDD keeps the
  switch's drain-gate voltage under 5.5 V (row edge_vgd). The clamp is slower than such an
  edge: the drain supply peaks at 1.46, 1.48, 1.56 and 1.59 V at ss_hot, ss_cold, tt and
  ff_cold before it settles at 1.41 to 1.43 V (the edge bench in the clean-clone CI run of
  commit 2d62823, extracted core; no row bounds this peak). 5.5 V is the project's limit
  until a rating of the kit is cited.
- **Thin-oxide nodes beside the switch**: the core's 1.8 V nodes that the neutralisers'
  MIMs tie to SWD (NEU, DRVO) rise above VDD every carrier cycle at every corner; no row
  holds them to the kit's 1.8 V operating range. The switch gate SWG, drv_last's output,
  also swings 0.06 to 0.07 V above VDD and 0.07 to 0.10 V below VSS every cycle: 2.01 V at
  ff_cold (the pa bench in the clean-clone CI run of commit 79be321, extracted core).
- **Load mismatch**: every row is for a 50 ohm load. Into 2:1 at any phase Pout, supply
  power and drain efficiency move as the section Load mismatch gives (Pout 9.8 to 11.2 dBm at
  ss_hot, supply power up to 139 mW at tt); into 3:1 at ff_cold the switch's peaks stay at
  or below 3.76 V (rows load_vds_3to1 and load_vgd_3to1). Worse than 3:1 is not simulated.
- **Modulator loop**: its phase margin is held to at least 50 deg at drain 0.1625, 0.26,
  0.8 and 1.3 V (rows mod_phase_margin, mod_phase_margin_mid and
  mod_phase_margin_no_carrier); between 0.8 and 1.3 V at ss_cold it is lower, and the drain
  rings after an envelope step near 1 V.
- **Class-E operation**: the switch turns on at about 55 to 72 % of its peak drain voltage
  (row turn_on, pending), not at zero: docs/class_e.md.
- **Model**: its Pout at 1.3 V agrees with the transistors' within 0.5 dB and its phase
  relative to 1.3 V within 5 deg at every corner, at ENV 0.26, 0.65 and 1.3 V (rows
  model_pout and model_phase). It is calibrated on the drive's answer to the drain swing at
  0.45 and 1.0 V of drain supply; below 0.26 V and above 1.3 V it is not compared with the
  transistors (docs/model.md). The output's second-harmonic trap enters the model as its
  capacitance at the carrier: the model's harmonics are not compared with the transistors'.
