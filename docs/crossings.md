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
core's own bench, extracted core). Not run at the crossings: amam, det, top and model (not
the shortest benches), the modulator's project rows at 0.1625 and 0.8 V and with no carrier,
and mismatch. Left out as rows: supply power (set at tt), the second harmonic (a stretch row
at tt) and the switch's turn-on share (listed as unmet); their figures are printed below.

## Figures at the crossings

Schematic everywhere except the core, which is extracted in every bench that holds it (pa,
mod, stopped, core). Two values in a cell: drain (or ENV) at 0.26 V / 1.3 V.

| row | limit | ff_hot_1v65 | ss_cold_1v95 | ff_rc_high | ss_rc_low | status |
|---|---|---|---|---|---|---|
| pout (dBm) | >= 11 | 11.97 | 13.35 | 13.16 | 12.51 | met |
| drain_efficiency (%) | >= 25 | 38.77 | 47.04 | 44.62 | 44.81 | met |
| mod_bandwidth (MHz) | >= 10 | 11.09 / 34.12 | 149.5 / 236.1 | 12.81 / 148.5 | 111.1 / 208.0 | met |
| mod_phase_margin (deg) | >= 50 | 110.9 / **-90.1** | 83.2 / 58.3 | 110.8 / 84.2 | 84.3 / 70.2 | **missed** at ff_hot_1v65, 1.3 V |
| startup (mV) | <= 20 | **21.15** / 4.52 | 3.16 / 8.95 | 10.14 / 2.53 | 3.46 / 9.95 | **missed** at ff_hot_1v65, 0.26 V |
| startup_ripple (mV) | <= 5 | 1.6e-6 / 3.6e-5 | 2.1e-6 / 2.8e-6 | 1.8e-6 / 2.6e-6 | 1.7e-6 / 2.4e-6 | met |
| stress_vds (V) | <= 10.5 | 2.69 | 3.09 | 3.04 | 2.83 | met |
| stress_vgd (V) | <= 5.5 | 2.66 | 3.08 | 3.03 | 2.82 | met |
| dac_tap_resistance (ohm) | <= 3000 | 2362 | 2143 | 2517 | 1924 | met |
| stopped_carrier_power (mW) | <= 10 | 4.62 | 4.44 | 3.52 | 5.96 | met |
| stopped_vgd (V) | <= 5.5 | 3.35 | 4.85 | 4.22 | 4.16 | met |
| swg_rise (ps), core bench | <= 70 | **71.39** | 68.24 | 64.88 | **72.78** | **missed** at ss_rc_low and ff_hot_1v65 |

Printed with them (not judged here):

| figure | ff_hot_1v65 | ss_cold_1v95 | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| pa ptot_mw | 102.8 | 135.5 | 122.9 | 116.8 |
| pa h2_rej_db | 29.1 | 23.3 | 23.9 | 25.9 |
| pa turnon_pct | 62.3 | 57.0 | 55.4 | 62.1 |
| pa vdrain_v | 1.3097 | 1.2901 | 1.2983 | 1.2894 |
| pa swg_rise_ps | 71.95 | 68.73 | 65.30 | 74.27 |
| mod ugf_mhz (0.26 / 1.3 V) | 22.4 / 34.2 | 74.0 / 116.3 | 29.4 / 68.6 | 64.9 / 100.4 |
| mod gm_db (0.26 / 1.3 V) | 17.0 / -22.4 | 11.9 / 7.3 | 15.2 / 10.1 | 13.7 / 9.7 |
| mod r_avg_ohm (0.26 / 1.3 V) | 30.2 / 42.1 | 27.1 / 36.1 | 28.0 / 36.2 | 31.3 / 41.8 |
| startup ibias_ua | 11.7 | 8.2 | 7.8 | 13.1 |
| stopped running_mw | 104.1 | 134.2 | 120.5 | 116.4 |
| stopped release_ns / trip_ns | 11.1 / 13.6 | 14.4 / 9.1 | 17.2 / 12.0 | 10.7 / 8.6 |
| core swg_fall_ps | 66.97 | 45.17 | 48.04 | 53.34 |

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
