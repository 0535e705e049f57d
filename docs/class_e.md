# The output stage as class E: the trade and its figures

The class-E stage switches at the carrier with the drain supply at 1.3 V; ideally its switch
turns on with zero voltage across it (ZVS), so that no energy stored in the shunt capacitance
on SWD is dumped into the switch. The project row `turn_on` holds V(SWD) at the switch's
turn-on (SWG rising through VDD/2) at 40 % of that cycle's peak or less, at every corner;
the turn-on loss goes as the square of that share. This page says what the stage does now,
what bounds it, and what was tried.

Figures say which run made them:
- **sweep**: dev runs of a sweep deck (drv, core and net as in design/, the core
  parametrised, the drain fed from an ideal 1.3 V source instead of the modulator; 30 ns,
  Fourier sums over the last 10 carrier periods), schematic or extracted core as stated;
  the deck is not committed. Its supply power is drv and core only, with 6 mW added for the
  rest: it reads about 4 mW above the pa bench for the same circuit.
- **pa**: `signoff sim signoff/azodrainpa.toml pa --corner C` of 2026-12-23, extracted
  core (build/extracted/core_merged.spice), the rest schematic.

## Where it stands

| | tt | ss_hot | ss_cold | ff_cold | view, run |
|---|---|---|---|---|---|
| turn-on share, first cut (%) | 84 | 87 | 87 | 83 | schematic, sweep |
| turn-on share, first cut (%) | 95 | 99 | 70 (skips cycles) | 96 | extracted, sweep |
| turn-on share, previous cut (%) | 61.6 | 69.4 | 78.7 | 58.6 | extracted: pa, clean-clone CI run of 2026-12-23 |
| turn-on share, re-tapered, chain estimated (%) | 57.7 | 66.3 | 72.0 | 55.3 | extracted core, drv schematic with wire estimates: pa, `signoff sim` of 2026-12-24 |
| turn-on share, this cut, chain drawn (%) | 57.4 | 64.7 | 71.6 | 54.4 | extracted core with the whole carrier path: pa, clean-clone CI runs of 2026-12-24 (commits f79c806, 3d8f3fd and 845bd9c) |

At low drain voltage the stage switches hard: at 0.26 V drain the turn-on share was 87 to 100 %
over the corners in the sweep runs of the candidate designs, since the gate-drain coupling, not the class-E
waveform, then sets V(SWD) at turn-on; the turn-on loss there is small in absolute terms.

The stage does not reach 40 %; `turn_on` stands on signoff/pending with these figures. It
switches about halfway between hard switching and class E: at tt the turn-on loss fell from
12.1 to 6.0 mW (loss breakdown below), and drain efficiency on the extracted core rose from
40.1 to 44.0 % (pa, tt, clean-clone CI run).

## The bound

The switch is the kit's nfet_g5v0d10v5 at L 0.5 with only the core rail on its gate. At
ss_hot it carries about 40 uA per um at 0.35 V with about 0.67 fF per um of drain
capacitance (design review of the first circuit, C1). Three things sit on SWD besides the
switch's own capacitance:

1. The switch's gate-drain path. The part of each gate edge below threshold couples into
   SWD while the switch is off. Unneutralised, it adds an output of about 0.29 to 0.35 V
   peak on RFOUT whatever the drain voltage (sweep, schematic, 0 V drain): as large as the
   wanted output at 0.26 V drain (ratio 1.02 to 1.07 over the corners), so AM-AM is 3.5
   to 4.9 dB and AM-PM 51 to 60 deg (limits 1 dB and 25 deg).
2. The two neutralisers of core.sp, which cancel that coupling with charge from the driver
   (NEU for the turn-off edge, DRVO for the turn-on edge). Their MIMs are driven from
   low-impedance nodes that rest during the off time: to the class-E waveform they are
   shunt capacitance, 0.70 and 0.52 pF now.
3. The drawn wiring: about 0.44 pF of SWD's extracted capacitance is wiring, 0.09 pF of it
   to SWG (more gate-drain coupling); SWG carries 0.42 pF (the README compares each core net with its schematic estimate).

So the shunt is about 2.4 pF at 1.3 V drain (the switch alone 0.83 pF, its drawn wiring about 0.4 pF, the MIMs 0.70 and 0.52 pF: design/sw.sp), where the class-E equations allow K_C/(w R_E):
at R_E = 40 ohm and K_C between 0.18 (choke) and 0.69 (parallel-circuit feed) that is 0.3 to
1.1 pF. Lowering R_E to fit the shunt raises the drain current: at the R_E of 22 to 26 ohm
that a ZVS tuning with the neutralisers asks, supply power at tt is 125 to 145 mW (sweep,
schematic, limit 120), and the switch saturates at ss_hot, which costs Pout and drain
efficiency there. Pout at ss_hot and supply power at tt are both within 0.2 dB and 2 mW of
their limits at this cut; the turn-on share is what is left to trade.

## What was tried (three recorded attempts, a fourth, and the driver re-taper below)

1. **No neutraliser, the stage tuned for ZVS** (sweep, schematic; W 2065 um, R_E 32 ohm,
   feed 3.1 nH, branch 0.69 R_E inductive): turn-on 34, 30, 24, 33 % (ss_hot, tt, ss_cold,
   ff_cold), Pout 11.39 dBm at ss_hot, drain efficiency 50 % at tt. AM-AM 4.9, 4.0, 3.5 dB
   and AM-PM 60, 58, 51 deg at ss_hot, tt, ff_cold: the locked rows fail. With the 0 V
   drain output subtracted, as an ideal neutraliser outside the shunt would do, AM-AM would
   be 0.75, 0.20, 0.12 dB and AM-PM 28, 23, 17 deg: the stage's own AM-PM at ss_hot (the
   switch near saturation at 1.3 V drain) is already over 25 deg there.
2. **Cancellation at the output instead of SWD** (sweep, schematic): a MIM from a driver
   node to RFOUT sits inside the L-match's own shunt capacitor, so it costs no class-E
   shunt. But its phase against the coupled output moves with the driver's delay while the
   coupling follows SWG: from NEU it lies 146, 137, 132, 154 deg from the coupled output
   (ss_hot, tt, ff_cold, ss_cold) where 180 is needed; two taps (NA and NEU) need from 3 to
   54 times the capacitance from corner to corner; NOT(SWG) into the series branch (both
   sides of L0) detuned the match (Pout 7.9 dBm at ss_hot).
3. **Neutralisers scaled with the switch, inside the shunt, tuned for ZVS** (sweep,
   schematic, 80 random points over width, load, feed, branch reactance, loaded Q and both
   MIMs): the points at or under 40 to 45 % at every corner need R_E of 22 to 26 ohm:
   supply power 125 to 145 mW at tt, AM-PM 30 to 43 deg. Those under 120 mW and 25 deg
   turn on at 60 % or more.
4. **A raised low level on the switch gate** (sweep, schematic, drv_last's NMOS source on an
   ideal 0.3 or 0.45 V bench source): the coupled output falls to 0.36 to 0.63 of its value
   at 0.3 V, since less of the gate swing lies below threshold, and the gate charge a cycle
   falls by the same step. But drv_last then leaves SWG at 0.88 V or more at ss_hot, where
   the switch conducts (Pout 11.36 dBm at 21.7 % efficiency); a real 0.3 to 0.45 V rail
   sinking the 12 mA of gate charge would be a new regulator and about 50 to 100 pF of
   decoupling. Not pursued in this cut.

The cut kept: the neutralised stage of the first circuit, its network and neutralisers
retuned on the extracted core for the least turn-on share that keeps Pout at ss_hot, supply
power at tt, AM-AM and AM-PM within their limits (a hill-climb over feed, C0, L0, the
L-match and both MIMs, about 300 points of the sweep deck on the extracted core). The feed
fell from 2.8 to 1.86 nH (0.7 R_E: its reactive current charges the shunt ahead of turn-on),
R_E rose from about 36 to 40 ohm (less drain current at tt) and the turn-on MIM rose from 14 to
15 um (AM-AM and AM-PM on the extracted core). The turn-off MIM was first cut to 17.5 um and
then set back to 19 um for a smaller output at 0 V drain, the detector's idle level (core.sp).

## The driver re-taper and the power search (2026-12-24)

This search ran before the driver chain was drawn, with its wire loads estimated from the
drawn core (0.17 fF per um of device width on each switched net: 157 fF on drv's nets and
the DRVO route); the chain is now drawn in the core with the sizes found here (its
extracted figures follow the table below). With those estimates the first chain (P10/N5, P42/N21, P230/N115) failed at ss_cold: n2 became a
200 ps ramp that peaked at 1.41 of 1.65 V, and the switch skipped cycles (duty 81 %, drain
efficiency 13 %; sweep deck, extracted core). A larger stage 2 alone made it worse (stage 1
then too slow, SWG held high). This cut's chain, P16/N8, P60/N30, P240/N120 (tapers 2.2,
3.8 and 4.0 from the carrier gate's output inverter), swings every cycle at every corner with
those loads; it costs about 1 mW more than the first chain at tt.

Targets of the search: supply power at most 110 mW at tt and Pout at least 11.5 dBm at
ss_hot, with AM-AM, AM-PM and every other locked row kept. Neither is met. The sweep deck
(drv with its wire loads, the extracted core with its devices resized, the network; 3 corners
each point) gave these exchange rates against the re-tapered chain on the 1800 um switch
(supply power at tt, Pout at ss_hot):

| change | supply power at tt, mW | Pout at ss_hot, dB | AM-AM at ss_hot (two-level) |
|---|---|---|---|
| none (re-tapered chain, wire loads, 1800 um switch) | 122.0 | 11.31 dBm | 0.88 dB |
| drv_last N 198 to 240 | -2.4 | +0.05 | 1.20 dB (1.71 at N 315) |
| drv stage 3 N 120 to 100 (SWG's on-time 57.8 to 55.9 % at tt) | -3.6 | -0.28 | 0.82 dB |
| switch W 1800 to 1600 | -4.0 | -0.13 | |
| switch W 1500, drv_last and both MIMs scaled | about -8.5 | -0.6 | 0.95 dB |
| L0 -0.19 nH, C0 to 26 um or the L-match's series L to 0.9 nH, each alone | +0.55 to +0.84 | +0.08 to +0.10 | |
| turn-on MIM 15 to 17 um (with stage 3 N 110) | about +1 | -0.17 | 0.51 dB (from 0.85) |

The cheapest savings (a narrower switch, a shorter on-time, a faster turn-off) each cost
either Pout at ss_hot or AM-AM at ss_hot and ss_cold, and Pout bought back through the load
costs about 0.7 to 1 mW at tt for each 0.1 dB near the previous cut's tuning, and about
3 mW for each 0.1 dB at the low-power points (switch 1200 to 1400 um, on-time near 51 %). A
coordinate search over switch width, drv_last, both neutraliser inverters, stage 3, feed,
C0, L0, the L-match and both MIMs (about 400 points of the sweep deck) found 108.3 mW at tt
with 11.22 dBm at ss_hot (switch 1500 um, drv_last N 315, NA at 0.75 and NB at 0.85 of their
sizes), but AM-AM there was 1.2, 2.0, 2.2 and 1.1 dB at tt, ss_hot, ss_cold and ff_cold,
and AM-PM 26 deg at ss_hot (five-level sweep deck): the faster turn-off edge
outruns the turn-off neutraliser, and neither MIM brought it back under 1 dB (1.8 to
2.3 dB over 15 to 18.5 um for NEU's and 12.5 to 15 um for DRVO's). What bounds the targets
is that trade: below about 118 mW at tt every point found either fell under 11.1 dBm at
ss_hot or broke AM-AM's 1 dB.

The cut kept holds the locked rows with the wire loads at about the margins of the previous
cut: switch 1700 um, drv_last P520/N220, NA N 72, the turn-off MIM 18.5 um (scaled with the
switch), the turn-on MIM 16 um (AM-AM), L0 3.79 nH (Pout at ss_hot). Figures (`signoff
sim` of 2026-12-24, extracted core): supply power 119.61 mW at tt; Pout 12.87, 11.13, 12.43
and 13.96 dBm and drain efficiency 44.3, 35.2, 41.8 and 50.7 % at tt, ss_hot, ss_cold and
ff_cold (pa); swg_rise 62.5, 66.8 and 57.4 ps at tt, ss_hot and ff_cold (core bench):

| row | limit | tt | ss_hot | ss_cold | ff_cold | previous cut (tt / ss_hot / ss_cold / ff_cold) |
|---|---|---|---|---|---|---|
| supply power, mW | <= 120 | 119.61 | | | | 119.06 |
| Pout, dBm | >= 11 | 12.87 | 11.13 | 12.43 | 13.96 | 12.84 / 11.16 / 12.58 / 13.90 |
| drain efficiency, % | >= 25 | 44.3 | 35.2 | 41.8 | 50.7 | 44.0 / 35.2 / 41.1 / 50.3 |
| AM-AM, dB | <= 1 | 0.172 | 0.704 | 0.730 | 0.141 | 0.172 / 0.754 / 0.648 / 0.136 |
| AM-PM, deg | <= 25 | 10.71 | 17.16 | 4.84 | 6.49 | 14.19 / 18.61 / 6.71 / 9.86 |
| turn-on share, % | <= 40 | 57.7 | 66.3 | 72.0 | 55.3 | 61.6 / 69.4 / 78.7 / 58.6 |
| stress_vds, V | <= 10.5 | 2.93 | 2.53 | 2.70 | 3.23 | 2.89 / 2.50 / 2.69 / 3.20 |
| stress_vgd, V | <= 5.5 | 2.92 | 2.50 | 2.68 | 3.23 | 2.88 / 2.46 / 2.62 / 3.19 |
| detector's least rise, mV (nominal) | >= 20 | | 43.9 | | | 47.7 at ss_hot |

This cut: `signoff sim` of pa, amam, det (`--samples 0`) and core of 2026-12-24, extracted
core. Previous cut: the clean-clone CI run of 2026-12-23 (am_am and am_pm from the CI run
of commit 6b70b28). Supply power at tt is 0.5 mW above the previous cut's with the driver's
wire loads now counted (157 fF, about 1.2 mW at tt), and Pout at ss_hot 0.03 dB below. The
stretch row h2 reads 24.7 dB at tt (25.8 before; limit 30, missed in both).

### With the chain drawn (the cut as built)

The same sizes with the carrier gate and drv drawn in the core (their wiring extracted,
174 fF on their switched nets where 157 fF was estimated) and the second-harmonic trap in
the L-match's shunt (design/net.sp), from the clean-clone CI run of 2026-12-24, commit f79c806 (extracted core; the README has
every row):

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| supply power, mW | <= 120 (target 110) | 119.7 | | | |
| Pout, dBm | >= 11 (target 11.5 at ss_hot) | 12.85 | 11.07 | 12.43 | 13.89 |
| drain efficiency, % | >= 25 | 44.0 | 34.6 | 41.4 | 50.8 |
| AM-AM, dB | <= 1 | 0.17 | 0.62 | 0.85 | 0.14 |
| AM-PM, deg | <= 25 | 10.5 | 18.0 | 5.0 | 6.8 |
| turn-on share, % | <= 40 | 57.4 | 64.7 | 71.6 | 54.4 |
| h2, dB below the carrier (stretch, tt) | >= 30 | 49.8 | | | |

SWG's rise on the core bench, now driven from RFIN through the drawn chain: 62.4, 69.0 and
55.8 ps at tt, ss_hot and ff_cold (limit 70). Drawn with the old sizes the chain skipped
cycles at ss_cold and SWG rose in 73.8 ps at ss_hot; with these sizes it switches every
cycle at every corner. Both targets are missed: 119.7 against 110 mW at tt and 11.07
against 11.5 dBm at ss_hot; the trade above bounds them. Margins to the locked limits
stay thin: 0.3 mW of supply power at tt and 0.07 dB of Pout at ss_hot (the trap costs
0.035 dB of it there, and 0.1 mW at tt). A faster chain tried on the drawn core (drv P12/N6,
P52/N26, P300/N135; drv_last P600/N270, switch 1800 um) rose in 64.9 ps at ss_hot and read
118.8 mW at tt and 11.21 dBm at ss_hot, but AM-AM 1.58 dB at ss_cold and 0.95 dB at ss_hot
(the same benches, 2026-12-24): its faster turn-off outruns the turn-off neutraliser.

## Loss breakdown at 1.3 V drain, this cut (sweep, extracted core, 2026-12-24)

The committed design on the sweep deck (the drain fed from an ideal 1.3 V source, 30 ns,
the last 10 carrier periods), each driver stage on a supply source of its own; the deck's
supply-power estimate (drain current at VDD, the drivers, 1.5 mW for the modulator and bias)
reads 119.27 mW at tt against 119.61 mW on the pa bench, and Pout 12.87 and 11.14 dBm
against 12.87 and 11.13. Inductor losses are each inductor's current squared times its
series R; the switch's own losses are not split in this cut (the row "switch, shunt and
neutraliser MIM currents" holds all that is left of the drain's power).

| mW | tt | ss_hot |
|---|---|---|
| drain DC power (at 1.3 V) | 43.7 | 36.9 |
| Pout | 19.4 | 13.0 |
| feed inductor's R | 4.5 | 3.1 |
| L0's R | 2.1 | 1.5 |
| L-match inductor's R | 0.6 | 0.4 |
| switch, shunt and neutraliser MIM currents, detector | 17.2 | 19.0 |
| drv stage 1 (from VDD) | 1.2 | 0.9 |
| drv stage 2 | 4.5 | 3.4 |
| drv stage 3 (DRVO: drv_last's gate, NA's gate, the turn-on MIM, the route) | 11.0 | 12.0 |
| drv_last (the switch gate; of it, through both devices at once, about) | 32.2 (0.3) | 26.3 (0.7) |
| NA | 4.0 | 3.4 |
| NB (NEU and the turn-off MIM) | 3.5 | 3.3 |
| guard, detector's supply | 1.0 | 0.9 |

The crossing current of drv_last (the mean of the smaller of its two devices' currents) is
under 1 mW at every corner: the edges into it are not what costs power. The switch gate is:
drv_last's 32 mW at tt is about 4 pF charged to VDD each cycle.

## Loss breakdown at 1.3 V drain, previous cut (sweep, extracted core, with the turn-off MIM at 17.5 um)

Drain DC power into the feed, and where it goes; switch losses split by the gate: turn-on
from SWG rising through 0.2 VDD for 80 ps, turn-off from 0.8 VDD falling to 20 ps past
0.2 VDD, conduction the rest of the on time. The remainder is what the shunt's neutraliser
MIMs carry into their drivers, and the detector.

| mW | tt | ss_hot |
|---|---|---|
| drain DC power | 43.0 | 36.7 |
| Pout | 19.1 | 13.0 |
| switch, turn-on | 6.0 | 4.9 |
| switch, turn-off | 1.7 | 2.4 |
| switch, conduction | 4.3 | 6.8 |
| feed inductor's R | 4.5 | 3.2 |
| L0's R | 2.0 | 1.4 |
| L-match inductor's R | 0.5 | 0.4 |
| remainder (neutraliser MIM currents, detector) | 5.0 | 4.6 |
| driver (drv, drv_last, neutraliser inverters; from VDD) | 56.5 | 48.9 |

The first cut on the same extracted core and sweep deck lost 12.1 mW at tt in turn-on and
4.7 mW in the feed's R, with 44.7 mW of drain power for 17.9 mW out.

The driver is now the largest single term of supply power at tt (about 14.6 mW in drv's three
stages and 41.3 mW in the core's drv_last and neutralisers, sweep, extracted): the switch's
gate with its drawn wiring (about 3.4 pF) alone takes about 27 mW.
