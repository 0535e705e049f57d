# Drain accuracy in test mode: the error budget (R5)

What this page covers: the drain supply V(VDRAIN) in test mode at the first three
sequencer steps (codes 0, 1 and 2: k VREF/8 = 0.1625, 0.325 and 0.4875 V, carrier on),
against k VREF/8 with VREF the bench's 1.3 V source, read over the last 10 ns of each
80 ns step. The whole-circuit rows (the specification's function rows; the
architecture's "Benches and figures", top) allow 20 mV. The architecture (Modulator;
design review R5) asks for this budget: the DAC's tap error from VREF's 100 ohm and from
loading, the OTA's offset times the divider gain, the loop's error and its settling.

Every figure is from transistors, made on 2026-12-23 by the runs named in the last
section: the drawn core (last driver stage, switch, neutralisers, detector) as its
capacitance extraction, every other block as its schematic with estimated wire loads;
the two dev runs of the mismatch section are schematic throughout. A change of the output
stage moves the modulator's load (R_avg) and so terms 3 and 4: re-run this page then.

## The terms

| term | what it is | code 0 | code 1 | code 2 | run |
|---|---|---|---|---|---|
| 1 VREF's 100 ohm | the string's 127 to 181 uA drops 12.7 to 18.1 mV on the reference's source resistance; tap k loses k/8 of it (unloaded tap against k 1.3/8) | -1.6 to -2.3 | -3.2 to -4.5 | -4.8 to -6.8 | dac_taps, 4 corners |
| 2 loading | the modulator's input divider (200 kohm to its VB, about 0.25 VDD) draws (V - VB)/200k through the tap's Thevenin resistance (0.8 to 2.5 kohm) | +1.3 to +1.5 | +0.8 to +1.1 | -0.9 to +0.05 | computed from dac_taps' Thevenin figures |
| 3 modulator DC | the OTA's systematic offset times the divider gain (2.5) and the loop's finite gain with the PA's load; the mod bench's operating point at that drain level, less its own 1 kohm ENV source drop | -0.2 to -3.2 | -0.5 to -2.4 | -0.8 to -2.4 | mod, carrier on, 4 corners |
| 4 settling at 80 ns | the top bench's error less terms 1 to 3 | 0.0 to +1.4 | +1.0 to +1.6 | +1.2 to +1.4 | top, 4 corners |
| sum of 1 to 4 | the top bench's own step error (steps_ok counts it) | -3.3 to +0.07 | -4.0 to -2.5 | -7.0 to -6.0 | top, 4 corners |

Figures in mV. Each range spans tt, ss_hot, ss_cold and ff_cold; a term's ranges do
not add (their extremes fall at different corners); the sum row is measured.

Per corner, top's step errors (codes 0, 1, 2): tt -0.38, -2.46, -6.01; ss_hot -3.30,
-3.30, -6.18; ss_cold -2.48, -4.03, -7.03; ff_cold +0.07, -2.48, -6.37 mV. The largest
term is VREF's drop, which grows with the code: term 1 is 73 to 106 % of code 2's error
at each corner.

## Mismatch

| source | sigma at the drain | run |
|---|---|---|
| OTA and the modulator's dividers and VB references (the OTA's input offset times 2.5, the rest of the modulator) | at 0.26 V: 3.6 mV at tt, 3.5 at ss_hot, 3.7 at ff_cold; at 0.1625 V: 3.9 mV at tt. At tt, 0.26 V, of it the OTA 3.6 mV and the VB references 1.6 mV, partly cancelling | dev run: 30 seeds a point, DC operating point of the whole circuit in mission mode, no carrier |
| the same, the start-up bench's 5 fixed seeds | 3.0 mV (each corner; 5 seeds), largest error 5.6 mV at ff_cold | startup, 5 samples, 4 corners |
| DAC string (eight res_high_po units; the switches carry no current) | 0.97, 1.20, 1.52 mV at codes 0, 1, 2 | dev run: 40 seeds, DC operating point of the DAC loaded by 200 kohm, tt |

Before the offset repair (review C5) the first row read 8.7 mV (40 seeds, tt, same dev
run on the earlier OTA) and the string's 2.3, 2.8 and 3.6 mV (its units at w 1.41 um).

## The total

Systematic terms add with their signs (the measured top error); the random terms add in
quadrature and are taken at 3 sigma, with the modulator's largest sigma (3.9 mV) at every
code.

| | code 0 | code 1 | code 2 |
|---|---|---|---|
| largest systematic error over the corners (top) | 3.3 (ss_hot) | 4.0 (ss_cold) | 7.0 (ss_cold) |
| 3 sigma of mismatch: 3 sqrt(3.9^2 + DAC^2) | 12.1 | 12.2 | 12.6 |
| total | 15.4 | 16.3 | 19.6 |
| budget | 20 | 20 | 20 |

The budget closes at every step, with 0.4 mV to spare at code 2. Not covered: mismatch
in the settling term (the top bench was run with nominal devices only) and the crossings
of the specification's ranges, where only the start-up bench was run for this page: at
ff, 1.65 V, 125 C its error at 0.26 V is 0.4 mV, 21.2 mV before the offset repair
(crossings configuration, no carrier; at most 0.4 mV at 0.26 V at every crossing).

What moves it: term 1 is set by the reference's source resistance and the string's
current. The string cannot draw much less, since its resistance sets the tap Thevenin
resistance that the review holds at 3 kohm (R1); a stiffer reference, or a string whose
top unit is shortened by the reference's resistance (exact for one source resistance and
one resistor corner only), would take most of it out.

## Runs

All with `signoff sim signoff/azodrainpa.toml BENCH` (the core extracted), 2026-12-23:

- `dac_taps --corner tt,ss_hot,ss_cold,ff_cold`: vtap0..2_v (term 1), rth0..2_ohm (term 2).
- `mod --corner tt,ss_hot,ss_cold,ff_cold` (0.1625 V is one of its rows' points) and the
  same with `--at carrier=1 --at vdrain=0.325,0.4875`: vdrain_v, the loop's operating point with the PA's R_avg load (term 3). The ENV source's
  1 kohm drop taken out is 1 kohm times (V - VB)/200 kohm, VB = (0.253 VDD + 0.038 V)/1.038
  (the VB divider's ratio and 7.6 kohm Thevenin resistance).
- `top --corner tt,ss_hot,ss_cold,ff_cold`: step0..2_err_mv (the sum; term 4 by
  difference).
- `startup --corner tt,ss_hot,ss_cold,ff_cold` with its 5 samples: the project's
  startup_mismatch row; and `signoff sim signoff/crossings.toml startup` for the crossings.
- Dev runs (scratch decks, not in the project): the 30- and 40-seed operating-point runs
  above, with the kit's mismatch switch on and the same seeds 1..N that signoff uses for
  samples (seeds 1 to 5 reproduce the start-up bench's samples to 0.02 mV).
