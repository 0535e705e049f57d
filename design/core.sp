* core: the drawn unit of azodrainpa: every node that the carrier swings. The carrier gate
* (gate.sp: NAND of RFIN and the guard's OK, and its inverter), the driver chain (drv.sp,
* three inverters), the last driver stage (drv_last.sp), the class-E switch (sw.sp), the
* gate-drain neutralisers and the detector (det.sp). RFIN enters from the pad, OK from the
* carrier-loss guard (guard.sp); the gate's output RFG, drv's inner nets and its output
* DRVO, and the switch gate SWG are internal.
*
* Neutralisation. The switch's gate-drain capacitance (about 0.6 pF off) couples the gate
* swing into SWD while the switch is off. Unneutralised, the output at 0 V drain is 0.28 V
* peak (-1 dBm), as large as the wanted output at 0.26 V drain and 80 deg away from it
* (AM-AM 3.4 dB, AM-PM 35 deg at tt); neutralised, -14 to -12 dBm over the corners.
* Only the parts of the gate edges below threshold couple (the switch shorts SWD above
* it): the end of the falling edge (turn-off) and the start of the rising edge (turn-on).
* Each edge gets its own cancelling charge, timed to it:
*  - turn-off: NEU, DRVO through two inverters (NA, NB), rises with SWG's fall; its own
*    fall comes after the switch is on, where the switch shorts it;
*  - turn-on: DRVO itself, which falls about 30 ps before SWG rises; its rise comes while
*    the switch is still on, where the switch shorts it.
* The neutralising MIMs add to the class-E shunt (see sw.sp, net.sp, docs/class_e.md).
.subckt core VDD VSS RFIN OK SWD RFOUT IBDET DET
XG VDD VSS RFIN OK RFG gate
XDRV VDD VSS RFG DRVO drv
XDL VDD VSS DRVO SWG drv_last
XSW SWD SWG VSS sw
XDET VDD VSS RFOUT IBDET DET det
* turn-off neutraliser, first inverter: N 72 stronger than P 48 so that NA falls early on
* DRVO's rise and NEU's rising edge keeps up with SWG's faster fall (drv_last N 220): with
* N 64, AM-AM at ss_hot 0.85 dB against 0.72 (two-level sweep deck, extracted core)
XNAP NA DRVO VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=2
+ ad=13.9 as=13.9 pd=50 ps=50
XNAN NA DRVO VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=2
+ ad=20.9 as=20.9 pd=74 ps=74
* turn-off neutraliser, second inverter: P 260 drives NEU up through the 0.70 pF MIM within
* SWG's fall; N 56 only has to return NEU low within the on-time (P 200 / N 44 saved 0.44 mW
* at tt for 0.05 dB less Pout at ss_hot, sweep deck, extracted core)
XNBP NEU NA VDD VDD sky130_fd_pr__pfet_01v8 w=260 l=0.15 nf=8
+ ad=75.4 as=75.4 pd=266 ps=266
XNBN NEU NA VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=4
+ ad=16.2 as=16.2 pd=59 ps=59
* turn-off neutralising MIM 18.5 x 18.5 um (0.70 pF), from NEU: the 19 um of the 1800 um
* switch with its area scaled to the 1700 um switch's gate-drain capacitance. Turn-on
* neutralising MIM 16 x 16 um (0.52 pF), from DRVO: a larger one lowers AM-AM and costs Pout
* at ss_hot (it sits in the shunt): 15, 15.5 and 17 um read AM-AM 0.85, 0.77 and 0.51 dB
* at ss_hot for Pout 11.19, 11.15 and 11.02 dBm (1800 um switch, drv stage 3 N 110); with
* this cut's sizes, 16.5 um read 0.64 dB against 0.72 dB for 16 um, and 0.05 dB less Pout
* (two-level sweep deck at 0.26 and 1.3 V drain, extracted core, 2026-12-24). The amam
* bench at ss_hot read 0.70 dB and 17.2 deg with these sizes and drv's wiring estimated,
* and 0.62 dB and 18.0 deg with the chain drawn and the output's second-harmonic trap; 0.85 dB
* at ss_cold (clean-clone CI run of 2026-12-24, commit f79c806, extracted core).
* The earlier sizing, on the 1800 um switch: sized on the extracted core (drawn gate-drain fringe
* included) with the network of net.sp, against AM-AM and AM-PM at every corner and the
* output left at 0 V drain (the detector's idle level, which its first step must clear):
* at 17.5 um that output is 0.103 V peak at ss_hot and the detector's idle-to-code-0 rise
* falls under 20 mV; 20.5 um and more leave more in-phase residue (AM-AM 0.87 to 1.07 dB
* at ss_hot and ss_cold), 16 um more quadrature residue (AM-PM 24 to 27 deg); a larger
* turn-on MIM (16 um) loaded DRVO past what the earlier, weaker drv swung cleanly at ss_cold (drain
* efficiency there 39 against 41 %). Both MIMs sit in the class-E shunt: docs/class_e.md
XCN NEU SWD sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
XCD DRVO SWD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends core
