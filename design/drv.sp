* drv: inverter chain of azodrainpa, RFIN (0/VDD carrier, 2.45 GHz) to the input of drv_last.
* Three inversions: RFIN static low gives DRVO high, so SWG rests low and the switch is off.
* Sized at ss_cold (slowest thin-oxide corner) with estimated wire loads of 157 fF (0.17 fF
* per um of device width: n1 19 fF, n2 77 fF, the DRVO route 61 fF): every stage
* settles within a half period of the carrier, and DRVO swings rail to rail in every cycle
* with its load (drv_last's 740 um of gate, the turn-off neutraliser's first inverter
* (120 um) and the 0.52 pF turn-on neutralising MIM to SWD; about 1.4 pF in all, from stage
* 3's supply current at tt). Taper 2.2, 3.8, 4.0 from the
* carrier gate's output inverter (gate.sp, P 8 / N 3): the old chain (P 10 / N 5, P 42 / N 21, P 230 / N 115,
* taper 4.2 and 5.5) with these wire loads left n2 a 200 ps ramp that peaked at 1.41 V at
* ss_cold, and the switch skipped cycles (duty 81 %, drain efficiency 13 %; sweep deck,
* extracted core, 2026-12-24). Drawn in the core (core.sp, layout/core.py) between the
* carrier gate (gate.sp) and drv_last, its wiring is extracted: n1 10 fF, n2 40 fF and DRVO
* 162 fF in all (README, the table of extracted capacitance); with it the chain switches
* every cycle at ss_cold (pa bench, ss_cold, extracted core, 2026-12-24: Pout 12.46 dBm).
.subckt drv VDD VSS RFIN DRVO
* stage 1, P 16 / N 8: drives stage 2 (90 um) and n1's wire
XMP1 n1 RFIN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=4.64 as=4.64 pd=17.2 ps=17.2
XMN1 n1 RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
* stage 2, P 60 / N 30: drives stage 3 (360 um) and n2's wire; at P 42 / N 21 it was the
* stage that failed at ss_cold (above); at P 56 / N 28 after an unchanged stage 1, stage 1
* was too slow and SWG stuck high at ss_cold
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6
+ ad=17.4 as=17.4 pd=63.5 ps=63.5
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4
+ ad=8.7 as=8.7 pd=32.3 ps=32.3
* stage 3, P 240 / N 120: drives DRVO and its route; its P/N ratio sets
* SWG's on-time (DRVO's rise is SWG's fall): duty of SWG 56.6 % at tt, 59.0 % at ss_hot
* (sweep deck, extracted core); N 100 cut supply power at tt by 3.6 mW and Pout at ss_hot
* by 0.28 dB, N 140 the reverse (+3.0 mW, +0.17 dB)
XMP3 DRVO n2 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24
+ ad=69.6 as=69.6 pd=254 ps=254
XMN3 DRVO n2 VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12
+ ad=34.8 as=34.8 pd=127 ps=127
.ends drv
