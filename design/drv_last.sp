* drv_last: last driver stage of azodrainpa; drives the switch gate SWG rail to rail.
* Load: the 1700 um switch gate (about 2.9 pF with its gate-drain charge) and the SWG wire.
.subckt drv_last VDD VSS IN SWG
* P 520 (52 x 10 um): sized against SWG's 20-80 % rise (switch turn-on, limit 70 ps): 69.0 ps
* at ss_hot, 62.4 at tt, 55.8 at ff_cold on the 1700 um switch with the whole chain drawn
* (core bench driven from RFIN, extracted core, 2026-12-24); larger costs driver power at tt
* (P 600 with N 270 and a stronger drv read 64.9 ps at ss_hot and 118.8 mW at tt, but AM-AM
* 1.58 dB at ss_cold: the Class E document)
XMP SWG IN VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=0.15 nf=52
+ ad=151 as=151 pd=555 ps=555
* N 220 (40 x 5.5 um): a faster SWG fall (switch turn-off) ends the on-time sooner and cuts
* the turn-off loss: N 240 against N 198 saved 2.4 mW at tt and gained 0.05 dB of Pout at
* ss_hot, but raised AM-AM at ss_hot from 0.88 to 1.20 dB (1.71 dB at N 315), as the faster
* edge outruns the turn-off neutraliser's (sweep deck, extracted core, 1800 um switch,
* 2026-12-24); N 220 with NA's N 72 and the 16 um turn-on MIM (core.sp) keeps it under 1 dB
XMN SWG IN VSS VSS sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=40
+ ad=63.8 as=63.8 pd=247 ps=247
.ends drv_last
