# azodrainpa

A 2.45 GHz drain-modulated class-E power amplifier on SKY130 for the transmitter of a
polar radio, with its supply modulator, a 3-bit test DAC, an RF peak detector, a
sequencer for production test, and a real-number model. The radio's phase path
supplies a constant-envelope CMOS carrier on RFIN; the supply modulator sets the PA's drain
voltage from the envelope ENV, and the output amplitude into 50 ohm follows it. In test
mode the sequencer steps the DAC through eight drain levels on the tester clock and the
detector reads each back on a DC pin, so a tester checks the PA without RF instruments.

Everything is hand-written SPICE on the kit's devices (one block a file in design/, the
reasons for the sizes beside the devices), plain ngspice decks as benches (benches/), the
sequencer in synthesisable SystemVerilog (rtl/), run inside ngspice through d_cosim with
Icarus Verilog, with its self-checking bench, its reset test and its OpenROAD flow (flow/);
a real-number SystemVerilog model (model/) whose parameters come from block runs at each
corner. The datasheet is docs/datasheet.md. The core (every node that the carrier swings:
the carrier gate, the driver chain, its last stage, the switch, the neutralisers and the
detector) is drawn by a klayout.db script (layout/core.py) and every bench simulates it as
extracted. The class-E shunt is the switch's own drain capacitance with its drawn wiring
(0.83 and about 0.4 pF at 1.3 V drain) and cap_mim_m3_1 making up the rest: the two MIMs of
the gate-drain neutralisers (0.70 and 0.52 pF), which cancel the gate swing's feedthrough at
each edge and so keep AM-AM and AM-PM within their rows, and which take the place of a
separate trim. That shunt is more than the class-E equations allow at the load that 11 dBm
at ss_hot needs, so the stage turns on at about 55 to 72 % of its peak drain voltage, not
near zero: docs/class_e.md gives the trade, its figures and what was tried.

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

| block | file | what it is |
|---|---|---|
| carrier-loss guard | design/guard.sp | RFIN's mean against a threshold (poly divider, MIM, inverter with hysteresis), the delay and the idle logic; its output OK enables the carrier gate, so a carrier stopped high or low leaves SWG low; a missing-edge detector raises STOP about 1 ns after RFIN stops low |
| carrier gate | design/gate.sp | NAND of RFIN and OK (P 8 and P 1; N 4 over N 6), inverter P 8 / N 3 into the driver; in the core |
| driver | design/drv.sp | three inverters (P16/N8, P60/N30, P240/N120); RFIN static low leaves SWG low; in the core |
| last stage | design/drv_last.sp | P520/N220 inverter on the switch gate |
| switch | design/sw.sp | nfet_g5v0d10v5 W 1700 L 0.5, 82 fingers |
| core | design/core.sp, layout/core.py | gate, drv, drv_last, sw, two gate-drain neutralisers (18.5 and 16 um MIMs, one per gate edge), det; ports VDD VSS RFIN OK SWD RFOUT IBDET DET; drawn by the layout script (about 126 x 98 um) |
| network | design/net.sp | finite DC feed inductor (1.86 nH), series L0-C0, L-match to 50 ohm (R_E about 40 ohm) whose shunt is a second-harmonic trap (series L-C to VSS at 4.9 GHz); inductors of Q 15 with their series R |
| detector | design/det.sp | MIM-coupled (14 um) native follower rectifier at 10 uA with replica bias, hold cap, native follower |
| detector's output switch | design/detout.sp | lvt transmission gate (N 32 / P 96) between the core's DET and the pin, open in power-down, where the detector's native follower would feed the tester's load |
| bias | design/bias.sp | constant-gm reference with start-up, 10 uA mirrors; in power-down every branch cut and both outputs held at VDD |
| OTA | design/ota.sp | two-stage, lvt PMOS pair (bulk on VDD), Miller cap with nulling resistor |
| modulator | design/mod.sp | OTA, pfet_01v8 pass device (1600 um), 200 pF MIM bypass, 2.2 mA minimum-load sink (off while the PA draws current, with hysteresis), low-drain boost load, idle replica, 1.45 V clamp from VREF with a fast clamp amplifier, soft start on the clamp's reference when leaving idle, idle held until the bias is present, stop load for a carrier stopping low (kicked on by STOP, fading over about 110 ns), feedback pin FB for a remote sense (tied to VDRAIN at the block's output in the top level) |
| test DAC | design/dac.sp | eight res_high_po units, one lvt transmission gate a tap, DAC/ENV mux, idle logic |
| top | design/azodrainpa.sp | all blocks and the network; the sequencer's outputs enter through sky130_fd_sc_hd__buf_2, EN through a buf_2 and an inv_2 (the blocks' power-down nets) |
| sequencer | rtl/seq.sv | reset (asynchronous assert, two-flop release), codes 0..7 one a TCLK rise, run, done |

## Ports and modes

| port | dir | what |
|---|---|---|
| VDD, VSS | supply | 1.65 to 1.95 V, one rail for every block |
| RFIN | in | carrier, 0/VDD square wave at 2.45 GHz, 50 %; static low or high = no carrier (SWG rests low; held high, the guard idles the modulator within about 6 to 17 ns and turns the switch off 10 to 22 ns later, once the drain supply has discharged; test mode with RUN low holds the switch off too) |
| ENV | in | mission envelope 0 to 1.3 V; the drain follows it, clamped at 1.45 V |
| VREF | in | 1.3 V reference of the DAC string and of the drain clamp (its divider takes 1.4 uA in run, 8 uA in idle), so needed in both modes: left open, the drain stays under 0.1 V (no output; bench novref) |
| TEST | in | 1: the DAC drives the modulator; 0: ENV does |
| CODE0..2, RUN | in | the sequencer's outputs (rtl/seq.sv), through kit buffers |
| RFOUT | out | 50 ohm RF output |
| DET | out | detector DC output, for a 10 pF, 1 Mohm tester input |
| EN | in | 1: on; 0: power-down (every block off; at most 5 uA from VDD and VREF together at the four corners, rows pdown_current and pdown_current_high; more at 125 C on typical and fast silicon: the datasheet's limits of use); every bench but pdown and wake ties it to VDD |

Mission mode (TEST low): V(VDRAIN) follows ENV with unity gain. Test mode (TEST high): the
third TCLK rise after RSTN's release raises RUN with code 0, and each later rise steps the
code; the drain steps through k VREF/8 (0.1625 to 1.3 V) and DET rises with each step.
With RUN low in test mode the modulator idles: the pass device is off, the drain sits at
0 V and the guard holds the switch gate low, so the detector reads its zero-signal level.

Leaving idle (the carrier's return after a stop high, RUN rising, power-up) the modulator
waits until its bias is present and goes through a soft start: the clamp's reference rises
from the tap of a drain near 0.47 V, so the drain steps to about 0.4 V and follows up to
ENV's level without overshoot (the wake bench at tt and ff_cold, extracted core; the
datasheet's wake plot). In test mode VIN rests on code 0's tap in idle, about 0.12 V under
that reference, where the clamp stays off: the release is the plain code-0 step at every
corner and at ff, 1.65 V, 125 C (row function of signoff/crossings.toml). A carrier stopping
low is a step of the drain load from the PA's current to the minimum load: the guard's
missing-edge detector (STOP) kicks a stop load on within about 1 ns, and it fades over about
110 ns. Rows return_vdrain, powerup_vdrain and stoplow_vdrain hold the drain's peak at
1.45 V (D3).

Power-down (EN low): the bias block cuts its start-up and its branches and holds its
outputs at VDD, so every mirror fed from them is off (OTA, clamp amplifier, boost and
minimum loads, the detector); the modulator idles (its bias-present detect falls), its VB
dividers and clamp-reference divider are cut and its input gate opens, the drain supply is
held at VSS; the DAC string's switch opens (no current from VREF); the guard takes EN low as
a trip (the modulator idles at once, OK falls 10 to 22 ns later, so a carrier running as EN
falls is stopped as a stop high is), and its detector and missing-edge detector are cut;
the detector's output switch opens. Every gate that an off block leaves is held. What
remains is leakage: at ss_hot, 3.7 uA in an operating point split by block (a dev run
of the pdown deck with a 0 V source in each block's VDD, 2026-12-24), the modulator's
2.6 uA is mostly the pass device's (1600 um of PMOS at 125 C, sunk by the drain's hold) and
the core's 1.0 uA the driver chain's and neutralisers' off devices; the rows' figures are
the transients'. EN rising starts the IP as power-up does (bias, bias-present delay, soft
start): rows wake_time, wake_vdrain and wake_vgd.

## Results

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

In that run `.ci/run` exited 0 in 36 min 19 s of wall time on 8 cores, with 223.0
CPU-minutes in all (bash's `times` at its end: 221 min 27 s user and 1 min 34 s system).
signoff/azodrainpa.toml ended SIGNOFF OPEN: every row met but turn_on (on signoff/pending
with its figures, the analysis and three recorded attempts in docs/class_e.md); the stretch
row h2 is met (49.9 dB at tt, by the second-harmonic trap in design/net.sp); the five
planted faults were caught: `dac_string_on` by pdown_current (130.8 to 180.8 uA over the
corners, against 5), `guard_wrong_node` by stopped_carrier_power (37.3 to 61.9 mW, against
10), `net_feed_r` by pout (6.51 to 8.35 dBm, against 11), `stop_reset_node` by
stoplow_vdrain (1.57 to 1.66 V, against 1.45) and `seq_one_flop_release` by seq_bench (26
failures). signoff/core.toml ended SIGNOFF PASS (DRC, LVS, extraction, `swg_rise` and both
layout faults). signoff/crossings.toml ended SIGNOFF OPEN: only `swg_rise` missed, 71.54 ps
at ss_rc_low and 70.05 ps at ff_hot_1v65 against 70 (on signoff/pending); every other
crossings row is met at every crossing (docs/crossings.md), the whole circuit's function
row at ff_hot_1v65 among them (steps_ok 3: the drain within 4.8 mV of code 0's level at the
end of the step after idle, and DET 45.9 mV above idle). No operating point of the mod
bench came from ngspice's transient fallback, and signoff printed no note of it (D4).

Every way out of idle that a row runs is clean in that run (D3), on the extracted core at
every corner (a short power-down pulse is not run: the datasheet's limits of use): the
drain's peak is 1.25 to 1.31 V after the carrier's return at ENV 1.3 V (return_vdrain), 1.28
to 1.31 V at power-up with the carrier and ENV present (powerup_vdrain; the switch's
drain-gate voltage at most 3.23 V, powerup_vgd), 1.30 to 1.31 V when EN rises with them
present (wake_vdrain; drain-gate at most 3.23 V, wake_vgd) and 1.37 to 1.39 V after a
carrier stops low (stoplow_vdrain), against 1.45 V. With VREF open the drain stays at 0.04
to 0.08 V (novref_vdrain, D5).

Power-down in that run (EN low, rows of the pdown and wake benches): 0.13 to 3.85 uA from
VDD and VREF with the carrier running and -0.0006 to 3.69 uA with RFIN held high, over tt,
ss_hot, ss_cold and ff_cold, against 5 uA; the drain supply within 0.28 mV of 0 V, the
switch gate within 5.2 uV and RFOUT within 0.15 uV. EN rising with the carrier and ENV at
1.3 V: Pout within 0.5 dB of its final value 192 to 339 ns after EN (wake_time). EN falling
with the carrier running: 80 to 100 ns later the drain supply is within 6.4 mV of 0 V and
the switch gate within 4.7 uV (pdown_entry_vdrain, pdown_entry_switch_gate).

Thinnest margins in that run, all on the extracted path: Pout 11.06 dBm at ss_hot (0.06 dB),
supply power 119.75 mW at tt (0.25 mW), AM-AM 0.85 dB at ss_cold, the modulator's phase
margin 56.8 deg at 0.8 V at ss_cold (at the rows' drain levels; between 0.8 and 1.3 V at
ss_cold it is lower, and the drain rings after an envelope step near 1 V), det_settled
0.71 mV at ff_cold against 1 mV, the power-down current 3.85 uA at ss_hot against 5 uA, the
drain with VREF open 0.083 V at ff_cold against 0.1 V, and at the crossings the modulator's
phase margin 52.7 deg at ss_cold_1v95, 1.3 V, and its bandwidth 11.6 MHz at ff_hot_1v65,
0.1625 V. The design targets of supply power at most 110 mW at tt and Pout at least 11.5 dBm
at ss_hot are missed, and docs/class_e.md gives the trade that bounds them. The model agrees
with the transistors' Pout within 0.13 dB and their phase within 1.2 deg at every corner.

CI time (R11, D6): `make test` runs the unit tests, builds the layout and its extraction,
then the three configurations one after another. The runs' minutes in that run, each run's
wall time from its command file to its last log (one ngspice thread a run, up to 8 side by
side, so a run's minutes grow with what shares the cores), by configuration and planted
fault (`python3 tools/results_table.py --cpu azodrainpa=build/signoff/azodrainpa
crossings=build/signoff/crossings core=build/signoff/core`, generated from that run):

| configuration | bench | runs | minutes |
|---|---|---|---|
| azodrainpa | amam | 4 | 11.0 |
| azodrainpa | dac_taps | 1 | 0.1 |
| azodrainpa | det | 14 | 54.4 |
| azodrainpa | edge | 4 | 7.1 |
| azodrainpa | envstep | 1 | 4.4 |
| azodrainpa | flow | 1 | 0.9 |
| azodrainpa | load | 8 | 7.8 |
| azodrainpa | mod | 24 | 12.8 |
| azodrainpa | model | 4 | 12.5 |
| azodrainpa | novref | 4 | 1.2 |
| azodrainpa | pa | 4 | 4.7 |
| azodrainpa | pdown | 4 | 1.5 |
| azodrainpa | phase | 4 | 7.8 |
| azodrainpa | powerup | 4 | 11.0 |
| azodrainpa | seq | 1 | 1.5 |
| azodrainpa | startup | 13 | 0.5 |
| azodrainpa | stoplow | 4 | 1.9 |
| azodrainpa | stopped | 4 | 5.4 |
| azodrainpa | top | 4 | 15.5 |
| azodrainpa | wake | 4 | 14.7 |
| azodrainpa, fault dac_string_on | pdown | 4 | 2.4 |
| azodrainpa, fault guard_wrong_node | stopped | 4 | 9.5 |
| azodrainpa, fault net_feed_r | pa | 4 | 9.3 |
| azodrainpa, fault seq_one_flop_release | seq | 1 | 1.6 |
| azodrainpa, fault stop_reset_node | stoplow | 4 | 3.1 |
| crossings | core | 4 | 0.1 |
| crossings | dac_taps | 4 | 0.3 |
| crossings | mod | 24 | 14.1 |
| crossings | pa | 4 | 5.0 |
| crossings | startup | 8 | 0.3 |
| crossings | stopped | 4 | 5.0 |
| crossings | top | 1 | 3.5 |
| core | core | 3 | 1.6 |
| all benches | | | 232.5 |

The 223.0 CPU-minutes are over the 160 aimed at: about 112 minutes of wall time on two
cores, against CI's 120. New in this run is the top bench at ff_hot_1v65 in the crossings
configuration (one run, 3.5 minutes). The CI run before (commit 884e9d0, without that run)
took 242.3 CPU-minutes; here most of the other benches read fewer minutes (det 54.4 against
58.2, model 12.5 against 16.0, mod 12.8 against 15.6; edge and load about the same), the
machine's load and speed on the day: none of their decks changed. What holds CI's cost down
is in the decks' comments, each with its figures against the finer step at every corner: the
amam and phase benches, the model bench's whole-IP run and the pa bench step at most 4 ps,
the edge bench 10 ps, the stopped and stoplow benches at most 200 ps (set between the
carrier's edges by ngspice's error control), and every bench but mod runs on ngspice's KLU
solver (the pa bench 15 % faster at tt, every figure the same; KLU took the mod bench's
operating point at ss_cold from its transient fallback). What is left is the locked rows'
benches at every corner (det's 14 runs alone 54.4 minutes: four corners and five seeds at tt
of the locked det_step, five at ss_hot of the project's row for C4) and the power-down and
load rows; no bench was cut that a row reads.

The core holds the carrier's whole path (the carrier gate, drv, drv_last, the switch, the
neutralisers, the detector), every one of its nets extracted. The extracted core is
simulated with its fingers merged (tools/merge_fingers.py); the unmerged extraction ran
about 13 times slower than the schematic core on the sweep deck.

## The model, the sequencer's benches and its flow

- **Model** (model/, docs/model.md): the class-E stage as its state equations (switch I-V,
  shunt capacitance against drain voltage and its lossy part, gate drive and neutralisers'
  injected charge, and the drive's answer to the drain swing from drive runs at two
  calibration levels,
  feed, network, load), the modulator's static transfer and the detector's, in real
  numbers. The command bench `model` (benches/model.py) makes every parameter from block
  runs at the corner, runs the whole IP for the transistors' Pout and phases, and prints the
  model's error: rows model_pout (locked), model_phase and model_pout_floor. The phase
  tables are model/phase_table_C.csv, one a corner, from that corner's parameters
  model/params_C.txt (`make model-tables` makes all of them again from fresh model bench
  runs); records too long for CI (50 ENV points at every corner) are `make model-records`
  (docs/model_records.md).
- **Phase bench** (`phase`, benches/phase.py, a command bench, since its carrier depends on
  the table of the corner it runs at): the whole IP in mission mode over an ENV staircase
  (0.26, 0.52, 0.78, 1.04, 1.3 V; 80 ns for start-up and the first level, 32 ns each
  after), RFIN a 0/VDD carrier with 30 ps edges through 50 ohm from a PWL source whose
  edges carry the table's correction at each level, from the level's step, as the polar
  transmitter's phase path would add it. The output phase is RFOUT's fundamental less the
  uncorrected carrier's. `ampm_residual_deg` is the spread of the corrected phases with the
  corner's own table (project row ampm_residual, at most 3 deg at every corner);
  `ampm_residual_tt_table_deg`, unbounded, the spread with the tt table applied at that
  corner, in the same run (the last 7 ns of each level): what one table for every corner
  leaves; `ampm_uncorrected_deg`, the output phase less the correction, the stage's own
  AM-PM in the same run. In the CI run above (extracted core, steps of at most 4 ps) the
  residual read 0.63, 0.95, 1.37 and 0.41 deg at tt, ss_hot, ss_cold and ff_cold, with the
  tt table 0.64, 7.69, 8.29 and 3.11 deg, against the stage's own 10.5, 17.6, 4.8 and
  6.8 deg; most of what remains is the model's phase error at the lower levels (row
  model_phase). One run took 1.9 to 2.4 minutes, its transient 113 to 145 s of CPU.
- **Sequencer's bench** (`seq`, benches/seq.py): benches/seq_tb.sv checks the sequencer
  around the model in test mode (one code a TCLK rise, RUN, DONE, code 7 held, DET rising at
  every step) and prints `failures`; benches/seq_reset_tb.sv asserts reset at power-up and
  mid-sequence, releases it near clock edges and counts unknown outputs (`x_outputs`).
- **Flow** (`flow`, flow/flow.py, `make flow`): rtl/seq.sv through the kit's stock
  OpenROAD flow (sky130hd, flow/config.mk, flow/seq.sdc) into build/flow; route violations
  and setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate (OpenSTA on
  the routed netlist and its SPEF). The kit's sky130_fd_sc_hd Liberty stops at 100 C, so the
  sequencer is timed at 100 C, not at the IP's 125 C.

## Load mismatch

The bench `load` (benches/load.sp) is the pa bench's set-up into a lossless 50 ohm line
ended in 50 VSWR ohm, the line's length setting the phase of the reflection at RFOUT
(parameters vswr and phase; figures Pout, drain efficiency, supply power, the drain supply's
mean and the switch's peak drain-source and drain-gate voltages). Its rows load_vds_3to1
and load_vgd_3to1 hold the switch at 3:1, eight phases, ff_cold, to 10.5 and 5.5 V (eight
runs, shared by both rows); `make load-pull` runs 2:1 at tt and ss_hot with that sweep and
writes the datasheet's section Load mismatch and docs/load_pout.png. In its runs (signoff
sim of the load bench, commit 2e7e673, the design with the power-down pin, extracted
core, 2026-12-24) the switch's peaks at 3:1 at ff_cold are at most 3.76 V (180 deg), and at 2:1
Pout is 9.79 to 11.16 dBm at ss_hot and supply power up to 138.7 mW at tt: the locked rows
hold at 50 ohm only. In the CI run above both rows read 3.76 V at their worst phase
(3.762 V drain-source, 3.758 V drain-gate).

## Set-up and the two commands

A machine needs: ngspice 45 built with XSPICE d_cosim, Icarus Verilog 13, KLayout's Python
module (`klayout`, for the layout script), Magic and netgen (which `signoff` runs for DRC,
LVS and extraction), OpenROAD, Yosys and OpenSTA (`sta`) with OpenROAD-flow-scripts under
`$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, GNU make, and `signoff`
on the PATH. With those, two commands do all the set-up:

    make main    # the whole-circuit run at tt: builds the sequencer, runs benches/top.sp, prints its figures
    make test    # the tests: measurement tests, then `signoff run` on each configuration in signoff/, then signoff/pending

Both install the Python packages the scripts import (numpy, pytest, klayout) where missing
(tools/install-deps.sh) and stop with a message if a tool or the kit is missing. `.ci/run`
calls `make test`. While designing, `make bench B=pa C=ss_hot` runs one bench at one corner
(`AT=vdrain=0.26` for a point).

## Sign-off

The project needs `signoff`, the workplace's sign-off tool (`signoff help`); the project
writes no check that it makes. `signoff run signoff/azodrainpa.toml` runs every bench at
every corner (tt; ss_hot: ss, 1.65 V, 125 C, res and cap high; ss_cold: ss, 1.65 V, -40 C;
ff_cold: ff, 1.95 V, -40 C, res and cap low) and holds each figure to the locked limits
(signoff/azodrainpa.limits.toml, an unchanged copy of the locked file) and to the project's
own rows (in signoff/azodrainpa.toml). Its last line is the verdict: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason,
in signoff/pending, which is the one list of what is not met or not built yet.

Three configurations, each run whole by `make test`:

| configuration | kind | what it holds |
|---|---|---|
| signoff/azodrainpa.toml | models | every locked row and the project's own, on the whole circuit at the four corners; the core is the one drawn cell, simulated as its extraction |
| signoff/core.toml | analog | the drawn core: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen against core.sp, gate.sp, drv.sp, drv_last.sp, sw.sp and det.sp), capacitance extraction, the core-alone row `swg_rise` and the two planted layout faults |
| signoff/crossings.toml | models | the short benches (pa, mod, startup, dac_taps, stopped, core) at the crossings: ff at 1.65 V and 125 C, ss at 1.95 V and -40 C, ff with res and cap high, ss with them low; the whole-circuit bench top and its function row at ff, 1.65 V, 125 C alone |

How the core is simulated: `make layout` runs layout/core.py (klayout.db) to write
build/layout/core.gds, `signoff extract signoff/core.toml core` (Magic, capacitance only,
with its LVS match) writes build/extracted/core.spice, and tools/merge_fingers.py writes it
again with each device's parallel fingers as one multi-finger device (376 fingers into 30
devices; every extracted capacitor kept), which the models configuration names as the
core's extracted view. On the sweep deck at tt that netlist ran in 2.3 s against 34.6 s
for the unmerged one, with Pout within 0.05 dB.

Each core net's capacitance, Magic's extraction of the layout script as committed (every
capacitor on the net, to any other net; of it, to VSS), against what the schematic
estimated before the core was drawn (core.sp's CWG and CWD, removed once it was drawn):

| net | extracted, fF | of it to VSS, fF | schematic estimate, fF |
|---|---|---|---|
| SWG (switch gate) | 384 | 182 | 40 |
| SWD (switch drain) | 359 | 219 | 40 |
| NEU (turn-off neutraliser) | 111 | 15 | none |
| H (detector hold) | 94 | 61 | none |
| DRVO (drv's output: drv_last and NA input, turn-on neutraliser) | 171 | 43 | none |
| DET | 53 | 19 | none |
| NA | 51 | 19 | none |
| G (detector input) | 48 | 19 | none |
| VB | 47 | 21 | none |
| NB | 42 | 20 | none |
| N2 (drv's second stage out) | 48 | 12 | none |
| IBDET | 39 | 6 | none |
| N0 | 21 | 7 | none |
| RFOUT (inside the core) | 20 | 3 | none |
| N1 (drv's first stage out) | 14 | 3 | none |
| NG (the gate's NAND out) | 9 | 2 | none |
| RFG (the gate's out, drv's input) | 8 | 2 | none |
| NM (the NAND's N stack) | 5 | 3 | none |
| OK (inside the core) | 4 | 2 | none |
| RFIN (inside the core) | 3 | 1 | none |

The estimates missed SWG and SWD by about ten times: the finger columns themselves (about
2.1 fF a finger of SWD to VSS and 1.0 fF of SWD to SWG) and drv_last's tight column pitch
(about 90 fF of SWG to VDD). The output network was retuned once on the extracted core
(design/net.sp, docs/class_e.md).

The carrier gate and drv were schematic with no wiring until they were drawn into the core
(the rows N2 to RFIN, and DRVO's growth): their switched nets (RFG, NG, NM, N1, N2 and
DRVO) gained about 174 fF with the re-tapered chain (DRVO 90 fF more than drv_last's input
alone had, N2 48 fF, the rest 36 fF), most of it to VDD and VSS beside the drain straps.
The re-taper was first sized with an estimate of 157 fF on the same nets (design/drv.sp).

## Documents

- docs/review.md: the design review's findings R1 to R11, the test that closes each, status.
- docs/review_cases.md: the second review's cases and what was done for each.
- docs/failures.md: each design failure met on the way: what, cause, fix.
- docs/class_e.md: the output stage as class E: the bound, the trade, what was tried, the
  loss breakdown at tt and ss_hot.
- docs/crossings.md: the crossings run, every figure.
- docs/accuracy.md: the drain-accuracy budget in test mode (R5, C5).
- docs/core_layout.png: the drawn core (rendered from the layout script's GDS).
