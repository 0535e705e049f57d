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
* turn-off neutraliser, first inverter: N 64 stronger than P 48 so that NA falls early on
* DRVO's rise (NEU's rising edge lands on SWG's falling edge within 5 ps at tt)
XNAP NA DRVO VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=2
+ ad=13.9 as=13.9 pd=50 ps=50
XNAN NA DRVO VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=2
+ ad=18.6 as=18.6 pd=66 ps=66
* turn-off neutraliser, second inverter: P 260 drives NEU up through the 0.72 pF MIM within
* SWG's fall; N 56 only has to return NEU low within the on-time
XNBP NEU NA VDD VDD sky130_fd_pr__pfet_01v8 w=260 l=0.15 nf=8
+ ad=75.4 as=75.4 pd=266 ps=266
XNBN NEU NA VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=4
+ ad=16.2 as=16.2 pd=59 ps=59
* turn-off neutralising MIM 19 x 19 um (0.72 pF), from NEU; turn-on neutralising MIM
* 15 x 15 um (0.45 pF), from DRVO. Sized on the extracted core (drawn gate-drain fringe
* included) with the network of net.sp, against AM-AM and AM-PM at every corner and the
* output left at 0 V drain (the detector's idle level, which its first step must clear):
* at 17.5 um that output is 0.103 V peak at ss_hot and the detector's idle-to-code-0 rise
* falls under 20 mV; 20.5 um and more leave more in-phase residue (AM-AM 0.87 to 1.07 dB
* at ss_hot and ss_cold), 16 um more quadrature residue (AM-PM 24 to 27 deg); a larger
* turn-on MIM (16 um) loaded DRVO past what drv swings cleanly at ss_cold (drain
* efficiency there 39 against 41 %). Both MIMs sit in the class-E shunt: docs/class_e.md
XCN NEU SWD sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCD DRVO SWD sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends core
