* gate: the carrier gate of azodrainpa, between RFIN and the driver chain (review C2), in
* the drawn core. OUT follows RFIN while OK is high; with OK low (the carrier-loss guard
* tripped, or test mode idle: design/guard.sp) OUT is held low, so the driver leaves SWG
* low and the switch off. RFIN resting low gives OUT low through the gate itself. Two
* inversions from RFIN to OUT: the driver's polarity (RFIN static low leaves SWG low) is
* kept. OK is a static level while the carrier runs (the guard's inverter O).
.subckt gate VDD VSS RFIN OK OUT
*
* Gate: NAND of RFIN and OK, then an inverter into the driver. Its extra delay (about
* 60 to 90 ps) is harmless; sized so that it adds almost no skew between the carrier's
* rising and falling edges, which would move the switch's on-time: rising edge through
* the NAND's NMOS stack and the output PMOS, falling edge through the NAND's PMOS and the
* output NMOS, the two paths of equal delay at every corner to within a few ps at SWG.
* RFIN sees 9 to 17 fF at tt (the driver's first stage, which it replaces there: 14 to 18 fF).
* NAND: RFIN's devices are the ones next to the output (the switching input); OK's NMOS
* below is always on while the carrier runs, W 6 so that the stack (about W 2.4 in all)
* pulls NG down as fast as P 8 pulls it up
* P 8 on RFIN: sets the carrier's falling edge through the gate
XNPA NG RFIN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* P 1 on OK: only holds NG high once OK is low
XNPB NG OK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* N 4 on RFIN: with the RFIN PMOS, 12 um of gate on RFIN
XNNA NG RFIN NM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNNB NM OK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
*
* Output inverter into the driver's first stage: P 8 / N 3. The skews below were taken with
* that stage at P 10 / N 5 (about 18 fF); it is now P 16 / N 8 (about 28 fF, design/drv.sp).
* Of the sizes tried (NAND P 5 to 9, N 3 to 5; inverter P 6 to 12, N 3 to 5), this set
* moved SWG's on-time least against the unguarded driver: -1.8, -3.0, -4.8 and +4.0 ps at
* tt, ss_hot, ss_cold and ff_cold (mean over 30 carrier periods, driver on a 3 pF load);
* the driver stretches a skew at its input 2 to 3 times at the slow corners
XIP OUT NG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIN OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends gate
