# Crossings

The specification (last paragraph) and the architecture ("Corners, mismatch, crossings") ask
that, before the corners count as closed, each block's shortest bench runs once, outside CI,
at the crossings that the specification's ranges allow, and a full-scale ENV step 0.26 to
1.3 V and back runs at ff_cold. This page holds every figure of that run, and what is not met.

## What was run

- **Crossings**: `signoff run signoff/crossings.toml -j 2`, in the project's root, on
  2026-12-23 from 06:20 to 06:34 UTC (13 min 53 s of wall time with two runs side by side;
  32 runs, 27.4 CPU-minutes). Verdict: SIGNOFF FAIL before the three misses below were listed
  in signoff/pending, 9 of 12 rows met.
- **ENV step**: `signoff sim signoff/azodrainpa.toml envstep --corner tt` (06:20 UTC) and
  `--corner ff_cold` (06:25 UTC), the same day.
- **View**: the drawn core (drv_last, the switch, the neutralisers, the detector) as its
  extracted view (Magic, capacitance only, parallel fingers merged), the extraction of
  06:12 UTC; every other block as its schematic, with its estimated wire loads. The design
  is the one that all these runs share (the same netlists of every block); since then the
  modulator's input-side bottom MIM (l 17.5 to 16.7 um) and the clamp's reference divider
  have moved slightly, and those changes were not run here.
- **Dev runs** (scratch decks made from the runs' own netlists, figures not judged): the
  modulator bench's loop at ff_hot_1v65, 1.3 V, with the release comparator's node held at
  AC; the pa bench at ff_hot_1v65 extended to 800 ns at 5 ps steps; the envstep bench at
  ff_hot_1v65 (a later netlist: the two modulator changes above and a newer core extraction).
- **Re-run after the modulator's compensation change** (the section "Modulator phase margin at
  ss_cold_1v95" below), the same day, on the extraction of 11:35 UTC: `signoff sim
  signoff/crossings.toml mod -j 2` (12:32 to 12:36 UTC), `... startup -j 2` (12:50),
  `... stopped -j 2` (13:03 to 13:05) and `... core` (13:34). Their rows in the table below
  (mod_bandwidth, mod_phase_margin, startup, startup_ripple, stopped_carrier_power,
  stopped_vgd, swg_rise) carry these figures, and so do their printed figures; every other
  row is the first run's.
- **After the carrier-loss guard's change** (it idles the modulator before it opens the
  switch; docs/failures.md): `signoff sim -j 2 signoff/crossings.toml stopped` on the guard's
  own clone, without the modulator change above, read stopped_vgd 2.56 to 2.98 V and
  stopped_carrier_power 2.5 to 3.9 mW over the four crossings. The CI run's figures for the
  merged circuit are in the README.

The crossings (signoff/crossings.toml; res and cap typical where not named):

| crossing | process | VDD | temp | res, cap |
|---|---|---|---|---|
| ff_hot_1v65 | ff | 1.65 V | 125 C | typical |
| ss_cold_1v95 | ss | 1.95 V | -40 C | typical |
| ff_rc_high | ff | 1.8 V | 27 C | high |
| ss_rc_low | ss | 1.8 V | 27 C | low |

Benches, as in the whole IP's configuration: pa (PA, driver, core, guard and modulator at
1.3 V drain), mod (modulator loop at drain 0.26 and 1.3 V), startup (bias and modulator
start-up, ENV 0.26 and 1.3 V), dac_taps, stopped (the carrier-loss guard) and core (the
core's own bench, extracted core). Not run at the crossings: amam, det and model (not
the shortest benches), and mismatch; top runs at ff_hot_1v65 alone (the section "The whole
circuit at ff_hot_1v65" at the end). The modulator's project rows at 0.1625 and 0.8 V and
with no carrier were added later (the section at the end). Left out as rows: supply power (set at tt), the second harmonic (a stretch row
at tt) and the switch's turn-on share (listed as unmet); their figures are printed below.

## Figures at the crossings

Schematic everywhere except the core, which is extracted in every bench that holds it (pa,
mod, stopped, core). Two values in a cell: drain (or ENV) at 0.26 V / 1.3 V.

| row | limit | ff_hot_1v65 | ss_cold_1v95 | ff_rc_high | ss_rc_low | status |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 11 | 11.97 | 13.35 | 13.16 | 12.51 | met |
| drain_efficiency (%) | >= 25 | 38.77 | 47.04 | 44.62 | 44.81 | met |
| mod_bandwidth (MHz) | >= 10 | 10.96 / 36.5 | 181.4 / 243.9 | 17.35 / 182.6 | 142.4 / 233.0 | met |
| mod_phase_margin (deg) | >= 50 | 108.0 / 100.3 | 77.8 / 56.3 | 104.7 / 76.7 | 79.7 / 67.2 | met |
| startup (mV) | <= 20 | 0.73 / 12.96 | 0.12 / 5.95 | 0.04 / 5.22 | 0.18 / 6.84 | met |
| startup_ripple (mV) | <= 5 | 3.3e-6 / 2.8e-6 | 6.8e-6 / 1.8e-6 | 2.2e-6 / 2.0e-6 | 1.6e-6 / 1.5e-6 | met |
| stress_vds (V) | <= 10.5 | 2.69 | 3.09 | 3.04 | 2.83 | met |
| stress_vgd (V) | <= 5.5 | 2.66 | 3.08 | 3.03 | 2.82 | met |
| dac_tap_resistance (ohm) | <= 3000 | 2362 | 2143 | 2517 | 1924 | met |
| stopped_carrier_power (mW) | <= 10 | 6.52 | 6.29 | 4.97 | 8.47 | met |
| stopped_vgd (V) | <= 5.5 | 3.39 | 4.73 | 4.27 | 4.15 | met |
| swg_rise (ps), core bench | <= 70 | **71.90** | 68.89 | 65.60 | **73.34** | **missed** at ss_rc_low and ff_hot_1v65 |

Printed with them (not judged here):

| figure | ff_hot_1v65 | ss_cold_1v95 | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| pa ptot_mw | 102.8 | 135.5 | 122.9 | 116.8 |
| pa h2_rej_db | 29.1 | 23.3 | 23.9 | 25.9 |
| pa turnon_pct | 62.3 | 57.0 | 55.4 | 62.1 |
| pa vdrain_v | 1.3097 | 1.2901 | 1.2983 | 1.2894 |
| pa swg_rise_ps | 71.95 | 68.73 | 65.30 | 74.27 |
| mod ugf_mhz (0.26 / 1.3 V) | 16.0 / 51.1 | 79.8 / 123.4 | 35.2 / 80.4 | 72.3 / 110.4 |
| mod gm_db (0.26 / 1.3 V) | 17.3 / 11.0 | 10.0 / 6.3 | 12.9 / 8.1 | 11.9 / 8.3 |
| mod r_avg_ohm (0.26 / 1.3 V) | 30.2 / 42.1 | 28.8 / 36.2 | 29.7 / 36.3 | 32.5 / 41.8 |
| startup ibias_ua | 11.7 | 8.2 | 7.8 | 13.1 |
| stopped running_mw | 106.3 | 134.9 | 121.6 | 119.3 |
| stopped release_ns / trip_ns | 11.1 / 13.6 | 14.4 / 9.1 | 17.2 / 12.0 | 10.7 / 8.6 |
| core swg_fall_ps | 66.55 | 45.16 | 48.01 | 53.25 |

Run times (one thread a run, from the runs' logs): pa 132 to 144 s, mod 77 to 99 s a point,
stopped 75 to 83 s, dac_taps 5 to 7 s, startup and core 1 to 3 s. In CI on 8 cores the whole
configuration takes about 3.7 minutes of wall time (the 32 runs' own times packed onto 8
cores), within its 6-minute aim.

## Misses

Each is listed in signoff/pending under crossings:spec:ROW, and in the failures list.

- **mod_phase_margin, -90.1 deg at ff_hot_1v65, drain 1.3 V.** The PA's 30.9 mA lies at the
  minimum-load release's threshold at this crossing (the release is set near 26 mA at tt),
  so the release comparator (MLS at 0.67 V, its inverter's output MLSB at 0.49 V of 1.65 V)
  runs at its highest gain and adds a second path from the pass gate to the drain inside the
  loop: DC loop gain 71.6 dB against 42 to 58 dB elsewhere, the phase through -180 deg at
  14 MHz with 22 dB of gain left. With MLS held at AC (1 F, dev run) the same point reads
  109.4 deg, 42.6 dB and 39 MHz. In the time domain the pa bench at this crossing, run to
  800 ns at 5 ps steps (dev run), settles to 1.2986 V after one excursion to 1.312 V at 100
  to 140 ns while the release toggles, and the ENV step there is slow to settle (below): the
  loop's behaviour rests on an undefined high-gain state. The mend belongs in the modulator:
  hysteresis on the release, or a threshold clear of the PA's current at every corner and
  crossing.
- **startup, 21.15 mV at ff_hot_1v65, ENV 0.26 V, no carrier.** The drain rests at 0.2812 V.
  The OTA's systematic offset: 8.6 mV between its inputs (times 2.5 through the dividers),
  its output at 1.33 V of 1.65 V, its second stage's gate NX 95 mV below the mirror's ND;
  the same cause as the ff_cold offset at code 0 in the failures list.
- **swg_rise, 72.78 ps at ss_rc_low and 71.39 ps at ff_hot_1v65**, against the 70 ps budget
  (R4), on the extracted core with the core bench's fixed DRVO edge; the pa bench, with the
  real driver, prints 74.27 and 71.95 ps there. drv_last's drive into the extracted gate
  wiring (about 0.39 pF on SWG) at the slower crossings.

Nothing stopped working at a crossing: every bench ran, the start-up settled with no
ringing, the DAC, the guard and the stress rows met.

## Modulator phase margin at ss_cold_1v95

The CI run of 2026-12-23, after the OTA's offset repair (review C5), read 42.0 deg at ss,
1.95 V, -40 C with the drain at 1.3 V and the carrier on (58.3 deg in the first run, before
that repair). This section holds the change that closed it and every figure of its runs.

**Cause.** The loop broken stage by stage at that point (dev run below) crosses over at
141 MHz: the repaired OTA's flat gain gm1 RZ (3.1) and the pass device's 0.21 S there (0.18 S
at tt). Beyond the pass stage's integrator and the OTA's zero, RZ's pole with NX and the
output pole took about 50 deg near that crossover, and the
feedback divider's transmission gate (W 10 / 20, 530 ohm at 1.3 V at this crossing) in series
with the divider's MIMs another 8.3 deg. The no-carrier margin held RZ where it was: with
only the minimum load at 1.3 V drain the crossover is 13 to 23 MHz, just above the OTA's
zero (11 MHz), and
the margin is about the zero's phase there (52.3 deg at ss_cold, 1.3 V).

**Change** (design/mod.sp, design/ota.sp):

- the divider gates, both sides alike, W 30 / 60: 180 ohm at 1.3 V at this crossing, 3.3 deg
  at its crossover;
- RZ l 5.0 to 4.4 (2.0 to 1.8 kohm at tt; zero 11 to 12.6 MHz; gm1 RZ 3.1 to 2.8): crossover
  141 to 123 MHz;
- the minimum load 1.45 to 2.2 mA at tt (W 240 to 360): the pass device's larger gm with no
  carrier lifts the no-carrier crossover off the OTA's zero; its release reference gains
  W 0.35 (4 to 4.35), so that the PA's current at the release stays where it was.

**Attempts** (dev runs: the mod bench's loop alone, loaded as the bench loads it, with each
point's R_avg from the bench runs of the netlist before the change; at the 32 points of the
mod rows of both configurations it read the bench's margins within 1.6 deg and its two least
bandwidths within 0.02 MHz). Least figures over those points; the bandwidth's least is at
ff_hot_1v65, 0.26 V or ss_hot, 0.1625 V.

| change | ss_cold_1v95, 1.3 V (deg) | least no-carrier margin (deg) | least bandwidth (MHz) |
|---|---|---|---|
| none (the CI run's netlist) | 42.0 | 52.5 | 10.8 |
| RZ l 4.4 / 4.0 | 51.7 / 57.5 | 48.6 / 45.7 | 10.8 |
| RZ l 4.4 / 4.0 with CC l 40 (9.0 pF) | 53.3 / 59.4 | 54.4 / 51.4 | 8.3 / 8.3 |
| RZ l 4.4, CC l 40, boost load 1.5 or 2 times | 53.2 to 53.3 | 54.4 | 8.3 to 9.2 |
| pass-gate switch NMOS W 80 or 160 (from 40) | 42.2 / 42.5 | 52.7 / 52.6 | 10.8 |
| divider gates W 20 / 40, 30 / 60, 40 / 80 | 45.6 / 47.0 / 47.8 | 52.9 / 53.0 / 53.1 | 10.8 |
| gates 30 / 60, RZ l 4.6 / 4.4 / 4.2 | 53.4 / 56.4 / 59.2 | 50.4 / 49.0 / 47.6 | 10.8 |
| gates 30 / 60, RZ l 4.6 or 4.4, CC l 34 or 36 | 54.0 to 57.3 | 51.1 to 53.8 | 9.2 to 9.8 |
| gates 30 / 60, minimum load W 320, RZ l 4.6 / 4.4 / 4.2 | 53.4 / 56.4 / 59.2 | 56.0 / 54.7 / 53.3 | 10.9 |
| gates 30 / 60, minimum load W 400, RZ l 4.6 / 4.2 | 53.5 / 59.2 | 60.2 / 57.6 | 11.0 |
| **gates 30 / 60, minimum load W 360, RZ l 4.4, reference trim (kept)** | **56.4** | **57.0** | **10.9** |

A smaller RZ alone costs the no-carrier margin; a larger CC wins it back but takes the
bandwidth at low drain (the OTA's integrator gm1/CC) under 10 MHz, and a stronger boost load
does not buy it back; the pass-gate switch is not the pole. W 400 with RZ l 4.2 reads higher still, but its minimum load would take
stopped_carrier_power at ss_rc_low to about 9.2 mW of 10.

**Bench figures**, before (the netlist of the CI run, run again on 2026-12-23 at 11:36 to
11:55 UTC) and after (12:32 to 12:45 UTC), both on the extraction of 11:35 UTC; `signoff sim
signoff/azodrainpa.toml mod -j 2` and `signoff sim signoff/crossings.toml mod -j 2`. Every
row of mod holds: mod_phase_margin 56.3 deg at the least (ss_cold_1v95, 1.3 V), mod_bandwidth
10.96 MHz (ff_hot_1v65, 0.26 V), mod_bandwidth_mid 11.6 MHz (ss_hot, 0.1625 V; 12.1 before),
mod_phase_margin_mid 59.8 deg (ss_cold, 0.8 V), mod_phase_margin_no_carrier 56.8 deg
(ss_cold, 1.3 V).

| corner | drain (V) | margin before (deg) | after | bandwidth before (MHz) | after | crossover after (MHz) |
|---|---|---|---|---|---|---|
| tt | 0.1625 | 103.4 | 106.7 | 19.9 | 18.5 | 34.9 |
| tt | 0.26 | 85.1 | 90.0 | 133.4 | 66.6 | 53.8 |
| tt | 0.8 | 63.4 | 72.0 | 199.8 | 180.5 | 83.2 |
| tt | 1.3 | 59.8 | 70.1 | 226.4 | 206.8 | 94.9 |
| tt | 0.26, no carrier | 69.8 | 70.1 | 61.2 | 58.2 | 37.0 |
| tt | 1.3, no carrier | 53.5 | 57.8 | 25.4 | 30.5 | 20.6 |
| ss_hot | 0.1625 | 109.1 | 111.3 | 12.1 | 11.6 | 22.3 |
| ss_hot | 0.26 | 88.1 | 92.3 | 57.6 | 36.2 | 40.7 |
| ss_hot | 0.8 | 57.2 | 67.6 | 148.4 | 140.0 | 65.7 |
| ss_hot | 1.3 | 72.7 | 82.8 | 169.0 | 140.3 | 63.5 |
| ss_hot | 0.26, no carrier | 68.0 | 68.4 | 37.6 | 37.4 | 25.1 |
| ss_hot | 1.3, no carrier | 52.7 | 56.9 | 19.6 | 23.7 | 16.0 |
| ss_cold | 0.1625 | 87.9 | 92.0 | 82.1 | 45.4 | 43.9 |
| ss_cold | 0.26 | 77.9 | 82.9 | 152.7 | 117.8 | 56.9 |
| ss_cold | 0.8 | 51.8 | 59.8 | 126.0 | 155.2 | 73.9 |
| ss_cold | 1.3 | 61.6 | 73.3 | 198.0 | 181.6 | 82.9 |
| ss_cold | 0.26, no carrier | 66.1 | 66.7 | 64.4 | 60.5 | 33.9 |
| ss_cold | 1.3, no carrier | 52.3 | 56.8 | 20.9 | 25.0 | 16.8 |
| ff_cold | 0.1625 | 106.2 | 108.4 | 23.5 | 22.3 | 40.2 |
| ff_cold | 0.26 | 90.8 | 95.8 | 164.7 | 45.6 | 61.7 |
| ff_cold | 0.8 | 68.9 | 77.3 | 250.0 | 223.6 | 99.8 |
| ff_cold | 1.3 | 58.9 | 71.0 | 282.1 | 263.0 | 121.0 |
| ff_cold | 0.26, no carrier | 73.0 | 73.7 | 79.3 | 72.6 | 47.5 |
| ff_cold | 1.3, no carrier | 57.0 | 61.6 | 34.1 | 40.0 | 27.6 |
| ff_hot_1v65 | 0.26 | 110.7 | 108.0 | 10.8 | 11.0 | 16.0 |
| ff_hot_1v65 | 1.3 | 91.1 | 100.3 | 172.3 | 36.5 | 51.1 |
| ss_cold_1v95 | 0.26 | 71.4 | 77.8 | 205.2 | 181.4 | 79.8 |
| ss_cold_1v95 | 1.3 | 42.0 | 56.3 | 250.6 | 243.9 | 123.4 |
| ff_rc_high | 0.26 | 100.3 | 104.7 | 19.6 | 17.4 | 35.2 |
| ff_rc_high | 1.3 | 65.5 | 76.7 | 198.6 | 182.6 | 80.4 |
| ss_rc_low | 0.26 | 74.8 | 79.7 | 174.2 | 142.4 | 72.3 |
| ss_rc_low | 1.3 | 57.6 | 67.2 | 258.6 | 233.0 | 110.4 |

Where the bandwidth fell most (tt, ss_cold and ff_cold at 0.26 V and below, ff_hot_1v65 at
1.3 V) the closed loop has a shelf about 2.5 to 3.5 dB down from about 25 to 100 MHz
(where the loop gain is 2 to 3), and the -3 dB point is where the shelf first crosses it:
at ff_hot_1v65, 1.3 V the shelf reads -2.9 dB at 25 MHz and -3.1 dB at 50 MHz before the
change, -3.0 and -3.4 dB after (dev run of the closed loop); the response itself hardly
moved.

Not rows, run once at the crossings for the record (same two netlists): with no carrier
(`--at carrier=0 --at vdrain=0.26,1.3`) the least margin is 52.7 deg at ss_rc_low, 1.3 V
(49.4 deg before the change); at 0.1625 and 0.8 V with the carrier (`--at
vdrain=0.1625,0.8`) the least margin is 62.5 deg (ss_cold_1v95, 0.8 V; 53.0 before) and the
bandwidth at ff_hot_1v65, 0.1625 V is 6.81 MHz (6.66 MHz before), under the 10 MHz that the
mid-drain row asks at the four corners: that row is not judged at the crossings, and this
figure was under it before the change too.

**Other benches after the change** (`signoff sim`, extracted core, 2026-12-23, 12:46 to 13:20
UTC; before: the README's CI run, or the same bench run again on the earlier netlist where
named):

| bench, row | corner | before | after |
|---|---|---|---|
| startup, startup (mV, ENV 0.26 / 1.3 V) | tt; ss_hot; ss_cold; ff_cold | 0.02 / 5.86; 1.30 / 6.77; 1.39 / 6.89; 0.96 / 5.97 | 0.04 / 5.93; 1.36 / 6.86; 1.41 / 6.95; 0.94 / 6.02 |
| startup at the crossings (mV) | ff_hot_1v65, 1.3 V (the largest) | 12.79 (run again) | 12.96 |
| startup_ripple (mV) | all | 4.9e-6 at most | 6.8e-6 at most |
| startup_mismatch (mV, 5 seeds) | tt | 4.59 | 4.57 |
| edge_vgd (V) | tt; ss_hot; ss_cold; ff_cold | 3.296; 2.685; 2.932; 3.687 | 3.261; 2.668; 2.919; 3.631 |
| envstep_vgd (V) | ff_cold | 3.196 (run again) | 3.197 |
| pa supply_power (mW) | tt | 119.1 | 119.06 |
| pa pout (dBm) | tt; ss_hot | 12.84; 11.16 | 12.84; 11.162 |
| amam am_am (dB) / am_pm (deg) | ss_hot | 0.7565 / 18.75 | 0.754 / 18.61 |
| top function_tt | tt | 3 | 3 |
| det det_step_corners (mV) / det_settled (mV) | tt; ss_hot | 40.73 / 0.39; 24.29 / 0.60 | 41.27 / 0.32; 24.70 / 0.62 |
| stopped stopped_carrier_power (mW) | tt; ss_hot; ss_cold; ff_cold | 4.96; 4.59; 3.15; 5.63 | 6.31; 5.82; 4.05; 7.16 |
| the same at the crossings | ff_hot_1v65; ss_cold_1v95; ff_rc_high; ss_rc_low | 5.19; 4.90; 3.93; 6.65 (run again) | 6.52; 6.29; 4.97; 8.47 |
| stopped stopped_vgd (V) | tt; ss_hot; ss_cold; ff_cold | 4.291; 3.051; 3.632; 5.501 | 4.258; 3.042; 3.606; 5.405 |
| the same at the crossings | ff_hot_1v65; ss_cold_1v95; ff_rc_high; ss_rc_low | 3.39; 4.85; 4.32; 4.19 (run again) | 3.39; 4.73; 4.27; 4.15 |

The cost is the no-carrier supply power: the minimum load's 0.75 mA more, 0.9 to 1.8 mW on
stopped_carrier_power (8.47 mW of 10 at ss_rc_low). With the carrier at 1.3 V the load is
released, and the supply power at tt is unchanged. stopped_vgd at ff_cold fell from 5.501 to
5.405 V: the compensation's share (5.399 V with the gates and RZ alone, 5.501 V with the
minimum load alone; stopped bench at ff_cold on copies of the design, dev runs). Not run
after the change: det with its mismatch seeds, det at ss_cold and ff_cold, amam at tt,
ss_cold and ff_cold, top at ss_hot, ss_cold and ff_cold, pa at ss_cold and ff_cold and at
the crossings, and dac_taps (the DAC is untouched).

**Dev runs** (scratch decks, figures not judged): the mod bench's loop alone with each
point's R_avg fixed (its AC analyses and operating point, the bench's own sources and
feed); the loop's transfer stage by stage (feedback divider, first stage, second stage,
pass-gate switch, pass device) at ss_cold_1v95, 1.3 V, and at ss_cold, 1.3 V with no
carrier; the release comparator's node MLS at every point's operating point; the closed
loop's response at ff_hot_1v65, 1.3 V and tt, 0.26 V.

## swg_rise at ss_rc_low and ff_hot_1v65: what outside the core sets the edge

Since this section was written the carrier gate and drv are drawn into the core, and the core
bench drives RFIN through 50 ohm with 30 ps edges (OK held high through 2 kohm), so the
driver is in the row's figure. With the old chain drawn: 75.55 ps at ss_rc_low, 73.58 ps at
ff_hot_1v65, 69.93 ps at ss_cold_1v95 and 66.13 ps at ff_rc_high (`signoff sim
signoff/crossings.toml core` at each crossing, extracted core, 2026-12-24). With the
re-tapered chain (drv P16/N8, P60/N30, P240/N120, drv_last P520/N220, switch 1700 um; the
Class E document): 71.54, 70.05, 67.18 and 63.79 ps (`signoff run signoff/crossings.toml`,
2026-12-24), still over 70 ps at the first two. The rest of this section is the earlier
bench's, with DRVO driven by its own source.

The row is the core bench's: the drawn core (drv_last, the switch, the neutralisers, the
detector) as extracted, its DRVO driven by the bench's own source (0/VDD, 60 ps edges through
15 ohm), the IP's network on a 1.3 V supply. It reads 73.34 ps at ss_rc_low and 71.90 ps at
ff_hot_1v65 against 70 (R4), unchanged by the modulator's change above (`signoff sim
signoff/crossings.toml core`, 13:34 UTC, extraction of 11:35 UTC). The core may not change
now, so the question was what outside it could bring the edge under 70 ps without costing
supply power at tt (119.1 of 120 mW) or Pout at ss_hot (11.16 dBm against 11). The driver
(design/drv.sp) is not in that bench: no change of drv moves the row's figure. Four
attempts on the driver were still run, on the real chain, with the bench's source as the
yardstick of what any driver could do. All are dev runs (scratch decks made from the core
bench: the same extracted core, network, supply and measures, the slowest 20-80 % rise of
five cycles).

**What the source's edge is worth** (the core bench with its DRVO source changed):

| DRVO source | DRVO fall, 20-80 % (ps), ss_rc_low / ff_hot_1v65 | SWG rise at ss_rc_low (ps) | at ff_hot_1v65 (ps) |
|---|---|---|---|
| 60 ps edges through 15 ohm (the bench) | 43.0 / 42.7 | 73.34 | 71.90 |
| 40 ps, 15 ohm | 34.9 / 35.5 | 73.19 | 71.53 |
| 20 ps, 15 ohm | 28.5 / 30.1 | 73.12 | 71.35 |
| 20 ps, 5 ohm | 15.1 / 15.0 | 69.41 | 67.50 |
| 5 ps, 1 ohm | 3.5 / 3.4 | 70.07 | 68.48 |
| 1 ps, 0.1 ohm (a step) | 0.6 / 0.6 | 70.36 | 68.89 |

A perfect step on DRVO still leaves 70.4 ps at ss_rc_low: the rise is drv_last's into the
switch gate and its drawn wiring. The least found, 69.4 ps, needs DRVO to fall in 15 ps
behind 5 ohm, a last drv stage about three times the present one (P 230 / N 115): at the
rate of attempt 1 below (45 um more, 0.7 mW) about 10 mW more at tt, where 0.9 mW is left.

**The driver's attempts** (guard, drv and the core in the IP's order, RFIN a 0/VDD square
wave with 30 ps edges through 50 ohm, the rest as the core bench; power: VDD's mean over the
last 10 ns, guard, drv and core together, at tt):

| drv | SWG rise ss_rc_low (ps) | ff_hot_1v65 (ps) | tt (ps) | DRVO fall ss_rc_low (ps) | VDD power at tt (mW) |
|---|---|---|---|---|---|
| as drawn (stage 3 P 230 / N 115) | 74.96 | 72.74 | 70.55 | 45.1 | 56.32 |
| 1: stage 3 N 160 | 76.98 | 73.92 | 72.39 | 41.3 | 57.02 |
| 2: stage 3 P 200 / N 145 (same gate width) | 78.82 | 75.43 | 73.67 | 41.5 | 56.66 |
| 3: as 2, stage 2 P 56 / N 16 | SWG stops switching (measures fail) | the same | 84.0 | none | 53.81 |
| 4: stage 3 N 90 | 74.11 | 72.79 | 69.86 | 49.8 | 55.90 |

A faster DRVO fall gives a slower SWG rise with the real chain (1 and 2): likely through the
turn-on neutraliser's MIM, which carries DRVO's fall onto SWD while SWG rises, and the
switch's gate-drain capacitance, which carries SWD's fall back onto SWG. The slower stage 3
of attempt 4 is the only one that gains (0.85 ps at ss_rc_low, 0.4 mW less), and it stays
over 70 ps; it was not kept, since it cannot move the row and the chain is sized for whole
cycles at ss_cold, which it was not run at. The row stays on signoff/pending with 73.34 ps at
ss_rc_low and 71.90 ps at ff_hot_1v65.

The real driver on the extracted core is slower than the bench's source: 70.55 ps at tt
in the chain above and 70.42 ps printed by the pa bench at tt (`signoff sim
signoff/azodrainpa.toml pa --corner tt`, 12:55 UTC), where the core bench's source gives
69.68 ps; 74.96 against 73.34 ps at ss_rc_low. The source's edge was matched to the real
driver on the schematic core with its wire estimates (the core bench's header), before the
core was drawn.

## Full-scale ENV step (envstep bench)

Mission mode with the carrier running, the whole analog chain as in pa; ENV through its
1 kohm rests at 0.26 V for 80 ns, rises to 1.3 V in 1 ns, is held 200 ns, falls to 0.26 V in
1 ns and is held 200 ns. The drain is read as its mean over one whole carrier period, slid
along the run, so that the carrier's ripple on V(VDRAIN) (about 30 mV peak to peak at
1.3 V) cancels; settling is from the start of each ENV edge to the end of the last period
more than 20 mV from the level. The stresses are raw peaks over the whole run. Its row,
envstep_vgd (at most 5.5 V), is judged at ff_cold in the whole IP's configuration: one run
takes about 4 minutes (480 ns at 5 ps steps).

| figure | tt | ff_cold | ff_hot_1v65 (dev run) |
|---|---|---|---|
| overshoot_mv (above 1.3 V; negative: none) | -6.4 | -0.06 | -11.0 |
| undershoot_mv (below 0.26 V; negative: none) | 10.35 | 0.84 | -14.7 |
| settle_up_ns (to within 20 mV of 1.3 V) | 41.95 | 31.63 | 122.5 |
| settle_down_ns (to within 20 mV of 0.26 V) | 15.50 | 21.34 | 67.85 |
| vdrain_low_v (before the rise) | 0.2599 | 0.2689 | 0.2756 |
| vdrain_high_v (before the fall) | 1.2923 | 1.2972 | 1.2888 |
| vdrain_end_v | 0.2595 | 0.2678 | 0.2762 |
| vds_peak_v | 2.936 | 3.275 | 2.644 |
| vgd_peak_v (row: <= 5.5) | 2.927 | **3.271, met** | 2.609 |
| vdrain_peak_v (raw) | 1.309 | 1.319 | 1.303 |
| run time | 4 min 23 s | 4 min 48 s | 4 min 0 s |

At ff_cold the step neither overshoots nor rings: the drain-gate peak stays 2.2 V under its
bound, and the drain reaches 1.3 V within 20 mV in 32 ns and 0.26 V in 21 ns. At
ff_hot_1v65 the drain creeps to its level (122 ns up) while the release comparator's node
MLS falls slowly through its threshold, the same cause as the phase-margin miss.

The bench's reading was checked on known answers with its own control code in scratch
decks: a second-order ENV response (natural frequency 1e8 rad/s, damping 0.5) with a
15 mV carrier ripple read 169.5 mV overshoot and undershoot (theory 16.3 % of 1.04 V,
169.5 mV) and settled in 82.0 ns both ways (the envelope's 82 ns); a first-order response
of 60 ns, still 37 mV short after 200 ns, read 10000 (not settled) both ways.

## The modulator at code 0 and with no carrier, and the drain's peak (D7, D3)

Run: the clean-clone CI run of 2026-12-24 (commit 3d8f3fd), signoff/crossings.toml, mod at
every point of its rows and stopped at every crossing; extracted core, every other block
schematic. The modulator's project rows now run at the crossings too: mod_bandwidth_mid
and mod_phase_margin_mid at 0.1625 and 0.8 V, mod_phase_margin_no_carrier at 0.26 and
1.3 V with no carrier; every point met. release_state is the minimum-load release's state
at the AC analyses' operating point (1 released, 0 load on); the bench fails a point whose
state is not the whole IP's at the end of its transient (D4).

| crossing | drain, V | bw_mhz | pm_deg | release_state |
|---|---|---|---|---|
| ff_hot_1v65 | 0.1625 | 11.16 | 112.6 | 0 |
| ff_hot_1v65 | 0.26 | 17.79 | 104.0 | 0 |
| ff_hot_1v65 | 0.8 | 133.47 | 82.5 | 0 |
| ff_hot_1v65 | 1.3 | 146.71 | 95.0 | 0 |
| ff_hot_1v65 | 0.26, no carrier | 30.49 | 68.3 | 0 |
| ff_hot_1v65 | 1.3, no carrier | 27.58 | 60.1 | 0 |
| ss_cold_1v95 | 0.1625 | 170.24 | 84.1 | 0 |
| ss_cold_1v95 | 0.26 | 212.73 | 71.5 | 0 |
| ss_cold_1v95 | 0.8 | 251.26 | 57.4 | 0 |
| ss_cold_1v95 | 1.3 | 256.70 | 52.7 | 1 |
| ss_cold_1v95 | 0.26, no carrier | 116.73 | 61.1 | 0 |
| ss_cold_1v95 | 1.3, no carrier | 41.85 | 58.4 | 0 |
| ff_rc_high | 0.1625 | 13.53 | 110.6 | 0 |
| ff_rc_high | 0.26 | 25.67 | 97.4 | 0 |
| ff_rc_high | 0.8 | 176.24 | 74.4 | 0 |
| ff_rc_high | 1.3 | 199.00 | 71.4 | 1 |
| ff_rc_high | 0.26, no carrier | 39.72 | 74.5 | 0 |
| ff_rc_high | 1.3, no carrier | 22.07 | 62.6 | 0 |
| ss_rc_low | 0.1625 | 46.58 | 92.3 | 0 |
| ss_rc_low | 0.26 | 178.44 | 74.5 | 0 |
| ss_rc_low | 0.8 | 231.46 | 63.9 | 0 |
| ss_rc_low | 1.3 | 249.90 | 65.2 | 0 |
| ss_rc_low | 0.26, no carrier | 119.90 | 59.6 | 0 |
| ss_rc_low | 1.3, no carrier | 51.28 | 53.7 | 0 |

At ff_hot_1v65, 0.1625 V the bandwidth first read 6.85 MHz against 10: the OTA's input
pair ran out of drain headroom at the bottom of its input range there. Its bulk now sits on
VDD (design/ota.sp; docs/failures.md): 11.16 MHz, the least of the rows' bandwidths at the
crossings, and 52.7 deg at ss_cold_1v95, 1.3 V, their least phase margin (56.3 deg before
the change).

The stopped bench now starts with RFIN held high, so its first window is the carrier's
return at ENV 1.3 V after a stop high (the modulator leaving idle through its soft start),
and every peak is taken over the whole run: the drain's peak (row return_vdrain) is 1.25 to
1.30 V over the crossings (1.304 V at ss_rc_low), the switch's drain-gate peak (stopped_vgd)
2.56 to 3.03 V, the supply power at the end (stopped_carrier_power) 2.1 to 3.5 mW. The
startup row reads 13.2 mV at ff_hot_1v65, ENV 1.3 V (12.96 mV in the run of the first
table).

In the clean-clone CI run of commit 884e9d0 (the design with the power-down pin, EN tied to
VDD in every bench here) every one of these rows is met again at every crossing: the least
bandwidth 11.14 MHz (ff_hot_1v65, 0.1625 V), the least phase margins 52.65 deg
(ss_cold_1v95, 1.3 V), 57.40 deg at 0.1625 and 0.8 V (ss_cold_1v95, 0.8 V) and 53.70 deg
with no carrier (ss_rc_low, 1.3 V); the drain's peak over the stopped bench 1.304 V
(ss_rc_low), stopped_vgd at most 3.03 V, stopped_carrier_power at most 3.45 mW, and the
startup row 13.06 mV (ff_hot_1v65, ENV 1.3 V). Only swg_rise is missed, as before.

## Power-down current at the crossings (not a row)

The rows pdown_current and pdown_current_high hold the power-down current (EN low, VDD and
VREF together) to 5 uA at the four corners. At the crossings it was run only as a check:
the pdown bench at the settings of signoff/crossings.toml, extracted core, dev runs of
2026-12-24 on the design with the detector's output switch. The crossings configuration has
no pdown bench, and no row holds these figures.

| crossing | carrier running, uA | RFIN held high, uA | drain supply, mV |
|---|---|---|---|
| ff_hot_1v65 | 203.5 | 203.5 | 16.3 |
| ss_cold_1v95 | 0.119 | 0.0007 | 0.00004 |
| ff_rc_high | 4.98 | 4.83 | 0.23 |
| ss_rc_low | 0.110 | 0.0085 | 0.0005 |

Nearly all of it at the fast crossings is the modulator's pass device (1600 um of PMOS, L
0.15, off) leaking into the drain supply's hold: the drain sits at 16 mV on the hold's
resistance at ff, 1.65 V, 125 C. The datasheet's limits of use give these figures.

## The whole circuit at ff_hot_1v65 (top bench, row function)

The top bench (the whole IP with the sequencer in d_cosim: reset released, three 80 ns
steps in test mode) and the locked function row's definition run at ff_hot_1v65 in
signoff/crossings.toml: each step's drain within 20 mV of (k + 1) VREF/8 and DET at least
20 mV above the window before, idle to code 0 first. This is where, in test-mode idle (VIN
on code 0's tap, the soft start's clamp reference about 0.12 V above it), the clamp
amplifier's pair sits lowest in its input range, and its output is highest on fast, hot
silicon (design/mod.sp, the clamp's mirror). The locked corners' one hot corner is slow.

Run: the clean-clone CI run of 2026-12-25 (commit 2d62823), extracted core, every other
block schematic; the four corners are the whole IP's configuration's function row in the
same run. Each step's drain error and DET rise over its last 10 ns:

| where | code 0: drain error, mV | DET rise from idle, mV | code 1 | code 2 | steps_ok |
|---|---|---|---|---|---|
| ff_hot_1v65 | +4.81 | 45.9 | -0.39 mV, 76.7 mV | -4.97 mV, 84.9 mV | 3 |
| tt | +2.72 | 61.9 | -1.48 mV, 95.6 mV | -5.50 mV, 101.4 mV | 3 |
| ss_hot | +3.07 | 46.6 | -0.62 mV, 73.7 mV | -4.82 mV, 79.2 mV | 3 |
| ss_cold | -0.36 | 88.6 | -3.13 mV, 101.0 mV | -6.50 mV, 100.6 mV | 3 |
| ff_cold | +1.35 | 84.0 | -2.34 mV, 113.2 mV | -6.29 mV, 118.6 mV | 3 |

Dev runs on the same design (signoff sim, extracted core; no row holds them): top at ff,
1.65 V, 125 C with res and cap low, steps_ok 3 (code 0 +5.2 mV, DET +49.1 mV); the det
bench at ff, 125 C, 1.65 V (typical passives; res and cap low) and 1.95 V (res and cap
low): least rise 45.7, 48.6 and 57.1 mV, settled within 0.26, 0.42 and 0.35 mV; with the
carrier's edges at 50 ps and VREF through 10 ohm (a copy of the det deck), at the last two
settings: 49.4 and 57.8 mV, settled within 0.43 and 0.39 mV. In operating points of the
whole IP in test-mode idle (schematic core) the replica holds the loop at 0.1625 to 0.1655 V
at the four corners, at these crossings and at ff, 125 C, 1.65 to 1.95 V.

In the same CI run mod_bandwidth at ff_hot_1v65, 1.3 V reads 29.5 MHz, where the table
above gives 146.7 MHz (commit 3d8f3fd). The loop is unchanged (crossover 59.5 MHz, phase
margin 96.0 deg, against 60.4 MHz and 95.1 deg for the design before the clamp's mirror, a
dev run of commit 9742f41): the closed-loop response from ENV has a shelf of about
-3.5 dB from 30 to 100 MHz at this point, and its low-frequency gain rose from -0.77 to
-0.35 dB, because the clamp no longer sinks INN at ENV 1.3 V on fast, hot silicon. The
-3 dB point measured from the new low-frequency gain falls at the shelf's start. The
response above 5 MHz is the same within 0.1 dB (mod bench at ff_hot_1v65, 1.3 V, both
designs).
