* drv: inverter chain of azodrainpa, RFIN (0/VDD carrier, 2.45 GHz) to the input of drv_last.
* Three inversions: RFIN static low gives DRVO high, so SWG rests low and the switch is off.
* Sized at ss_cold (slowest thin-oxide corner): every stage settles within a half period of
* the carrier, and DRVO swings rail to rail in every cycle with its load (drv_last's gate,
* the turn-off neutraliser's input and the 0.39 pF turn-on neutralising cap in core).
* Drawn in the core (core.sp, layout/core.py) between the carrier gate (gate.sp) and
* drv_last.
.subckt drv VDD VSS RFIN DRVO
* stage 1, P 10 / N 5: at P 8 / N 4 the chain was too slow at ss_cold, 0 to 0.26 V drain
* (SWG stopped 0.4-0.55 V above VSS, the switch never fully off)
XMP1 n1 RFIN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
XMN1 n1 RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
* stage 2, P 42 / N 21 (taper 4.2): at P 32 / N 16 stage 3 missed every other cycle at
* ss_cold, 1.3 V drain
XMP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=3
+ ad=12.2 as=12.2 pd=71.2 ps=71.2
XMN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=3
+ ad=6.09 as=6.09 pd=36.9 ps=36.9
* stage 3, P 230 / N 115 (taper 5.5): drives drv_last (738 um of gate), the neutraliser's
* first inverter (112 um) and the 0.39 pF turn-on neutralising cap to SWD; at P 192 / N 96
* the switch skipped cycles at ss_cold, 1.3 V drain
XMP3 DRVO n2 VDD VDD sky130_fd_pr__pfet_01v8 w=230 l=0.15 nf=13
+ ad=66.8 as=66.8 pd=273.6 ps=273.6
XMN3 DRVO n2 VSS VSS sky130_fd_pr__nfet_01v8 w=115 l=0.15 nf=13
+ ad=33.5 as=33.5 pd=140.8 ps=140.8
.ends drv
