* drv_last: last driver stage of azodrainpa; drives the switch gate SWG rail to rail.
* Load: the 1800 um switch gate (about 3 pF with its gate-drain charge) and the SWG wire.
.subckt drv_last VDD VSS IN SWG
* P 540 (54 x 10 um): SWG rise 20-80 % about 64 ps at tt, 70 ps at ss_hot (switch turn-on);
* larger costs driver power that the 120 mW total cannot spare
XMP SWG IN VDD VDD sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=54
+ ad=157 as=157 pd=576 ps=576
* N 198 (40 x 4.95 um): SWG fall (switch turn-off) 49 ps at tt, 58 ps at ss_hot
XMN SWG IN VSS VSS sky130_fd_pr__nfet_01v8 w=198 l=0.15 nf=40
+ ad=57.4 as=57.4 pd=220 ps=220
.ends drv_last
