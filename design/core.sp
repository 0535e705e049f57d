* core: the drawn unit of azodrainpa: last driver stage, class-E switch, gate-drain
* neutralisers, detector.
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
* The neutralising MIMs add to the class-E shunt (see sw.sp, net.sp).
.subckt core VDD VSS DRVO SWD RFOUT IBDET DET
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
* turn-off neutralising MIM 19 x 19 um (0.72 pF): larger than the switch's Cgd because the
* channel's charge adds to the turn-off coupling; 20 um leaves more in-phase residue (AM-AM
* 1.1 dB at ss_hot), 18 um more quadrature residue
XCN NEU SWD sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* turn-on neutralising MIM 14 x 14 um (0.39 pF) from DRVO; 15 um and more loaded DRVO past
* what drv swings in every cycle at ss_cold, and cost Pout at ss_hot
XCD DRVO SWD sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends core
