* net: output network of azodrainpa (lumped, outside the drawn core).
* Finite-DC-feed class-E stage. Load, feed and branch reactance are set on the extracted
* core (layout/core.py, Magic's capacitance extraction) for the least turn-on voltage of
* the switch that keeps the locked rows with margin at every corner: Pout at ss_hot, supply
* power at tt, AM-AM and AM-PM (docs/class_e.md gives the trade and its figures). The
* shunt on SWD is the switch's own drain capacitance (0.83 pF at 1.3 V drain) with its
* drawn wiring (about 0.4 pF) and the two neutralising MIMs of core.sp (0.70 and 0.52 pF),
* about 2.4 pF (design/sw.sp); the class-E equations ask for less at any load that gives 11 dBm at ss_hot, so
* the stage turns on at about 60 to 80 % of its peak drain voltage (docs/class_e.md).
* Every inductor is an ideal L with its series R = w L / 15 (Q 15, at DC too);
* w = 2 pi 2.45 GHz. The 50 ohm load is the bench's, on RFOUT.
.subckt net SWD VDRAIN RFOUT VSS
* DC feed: 1.86 nH (X = 28.6 ohm, 0.7 R_E), 1.91 ohm. A finite feed near the parallel-
* circuit class-E value: the feed's reactive current charges the shunt ahead of turn-on
* (turn-on share 63 % at tt against 95 % with the first cut's 2.8 nH, extracted core),
* and its smaller series R loses less of the drain's DC (about 2 mW at tt)
LF VDRAIN nf1 1.86n
RF nf1 SWD 1.91
* series C0: 27.5 x 27.5 um (about 1.51 pF, X = 43 ohm); also the DC block
XC0 SWD ns1 sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5
* series L0: 3.79 nH (X = 58.3 ohm), 3.89 ohm: with C0 the branch is +15 ohm inductive,
* about 0.3 R_E past resonance once the match's own reactance is counted. 3.89 nH with the
* 1700 um switch gave 0.05 dB less Pout at ss_hot for 0.3 mW less supply power at tt
* (sweep deck, extracted core, 2026-12-24)
L0 ns1 ns2 3.79n
R0 ns2 ns3 3.89
* L-match to the 50 ohm load: series 1.04 nH (X = 16.0 ohm), 1.07 ohm, and a shunt at
* RFOUT of -97 ohm at the carrier (an 18.1 um MIM, 0.67 pF, or the trap below with the same
* reactance; the detector adds about 30 fF):
* 50 ohm seen as about 40 - j4 ohm at the series branch (R_E about 40 ohm). Lighter than
* the first cut's 36 ohm: less drain current at tt for the supply-power row, with Pout at
* ss_hot held above 11 dBm by the stronger turn-on
LM ns3 ns4 1.04n
RM ns4 RFOUT 1.07
XCP RFOUT NT sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* Second-harmonic trap: the shunt above is a series L-C to VSS, resonant at twice the
* carrier, with the reactance at the carrier of the plain 18.1 um shunt it replaces
* (-97 ohm at tt): X(w) = w LT - 1/(w C) with 4 w^2 LT C = 1 gives C = 3/4 of that shunt
* (15.65 um, about 0.50 pF at tt) and LT = X/(3 w) = 2.10 nH, Q 15 as every inductor here
* (2.16 ohm). At 4.9 GHz RFOUT sees only LT's series R, so the second harmonic is shorted
* at the output: 49.8 against 25.8 dB below the carrier at tt (stretch row h2), for 0.03 dB
* of Pout and 0.1 mW of supply power at tt; AM-AM 0.73 against 0.75 dB and AM-PM 19.0
* against 18.6 deg at ss_hot, the detector's least rise 48.2 against 47.7 mV there (pa,
* amam and det benches, extracted core, first cut of the trap on the 1800 um switch,
* 2026-12-24). At ss_hot's high MIM capacitance it resonates about 5 % lower.
LT NT NT2 2.10n
RT NT2 VSS 2.16
.ends net
