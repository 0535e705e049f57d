# azodrainpa

A 2.45 GHz drain-modulated class-E power amplifier on SKY130 for the transmitter of a
polar radio, with its supply modulator, a 3-bit test DAC, an RF peak detector, a
sequencer for production test, and (to come) a real-number model. The radio's phase path
supplies a constant-envelope CMOS carrier on RFIN; the supply modulator sets the PA's drain
voltage from the envelope ENV, and the output amplitude into 50 ohm follows it. In test
mode the sequencer steps the DAC through eight drain levels on the tester clock and the
detector reads each back on a DC pin, so a tester checks the PA without RF instruments.

Everything is hand-written SPICE on the kit's devices (one block a file in design/, the
reasons for the sizes beside the devices), plain ngspice decks as benches (benches/), the
sequencer in synthesisable SystemVerilog (rtl/), run inside ngspice through d_cosim with
Icarus Verilog. The class-E shunt is the switch's own drain capacitance plus the MIMs of
its gate-drain neutralisers: no separate shunt capacitor beyond them.

## Block diagram

```
          VREF ─────────────────────────────┐                     VDD
                           ┌─────────┐ code │ ┌─────┐              │
 TCLK,RSTN ───────────────▶│   seq   ├──────┴▶│ dac ├─┐ vin  ┌─────┴───────┐ VDRAIN
 TEST ─────────────────────┴─────────┴ run ──▶│ mux │ ├─────▶│ mod: ota +  ├──┬──▶ feed L ─┐
          ENV ───────────────────────────────▶└─────┘ │ idle │ PMOS pass + │  └ min load  │ SWD
                  bias (constant gm) ──▶ ota, det      └─────▶│ bypass,clamp│              │
                                                             └─────────────┘              │
  RFIN ──▶ drv ──▶ ┌──────────────────── core ──────────────────────┐                    │
                   │ drv_last ──SWG──▶ sw (g5v0d10v5)  ◀─────────────┼────────────────────┘
                   │ neutralisers (DRVO, NEU) ──MIM──▶ SWD          │
                   │                       det ◀── Cc ◀──────────────┼── RFOUT ◀── net: L0 C0 + match ◀── SWD
                   └────────────────────────┬────────────────────────┘     (50 ohm load)
                                            DET (DC pin)
```

| block | file | what it is |
|---|---|---|
| driver | design/drv.sp | three inverters (P10/N5, P42/N21, P230/N115); RFIN static low leaves SWG low |
| last stage | design/drv_last.sp | P540/N198 inverter on the switch gate |
| switch | design/sw.sp | nfet_g5v0d10v5 W 1800 L 0.5, 82 fingers |
| core | design/core.sp | drv_last, sw, two gate-drain neutralisers (one per gate edge), det |
| network | design/net.sp | finite DC feed (2 R_E), series L0-C0, L-match to 50 ohm; inductors of Q 15 |
| detector | design/det.sp | MIM-coupled native follower rectifier with replica bias, hold cap, native follower |
| bias | design/bias.sp | constant-gm reference with start-up, 10 uA mirrors |
| OTA | design/ota.sp | two-stage, lvt PMOS pair, Miller cap with nulling resistor |
| modulator | design/mod.sp | OTA, pfet_01v8 pass device, 200 pF MIM bypass, minimum-load sink, idle replica, 1.45 V clamp |
| test DAC | design/dac.sp | eight res_high_po units, one lvt transmission gate a tap, DAC/ENV mux, idle logic |
| top | design/azodrainpa.sp | all blocks and the network; the sequencer's outputs enter through sky130_fd_sc_hd__buf_2 |
| sequencer | rtl/seq.sv | reset (asynchronous assert, two-flop release), codes 0..7 one a TCLK rise, run, done |

RESULTS_PLACEHOLDER

## Set-up and the two commands

On a fresh machine of this workplace's `chip` kind (ngspice 45 with d_cosim, Icarus
Verilog, the SKY130 kit under `$PDK_ROOT`, and `signoff` on the PATH), two commands do all
the set-up:

    make main    # the whole-circuit run at tt: builds the sequencer, runs benches/top.sp, prints its figures
    make test    # the tests: measurement tests, then `signoff run` on each configuration in signoff/, then signoff/pending

Both install the Python packages the scripts import (numpy, pytest) where missing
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

## Documents

- docs/review.md: the design review's findings R1 to R11, the test that closes each, status.
- doc/design_review.rst: the second review's cases and what was done for each.
- docs/failures.md: each design failure met on the way: what, cause, fix.
