* ota: two-stage OTA for the supply modulator. lvt PMOS input pair (fed by the
* modulator's level-shifting dividers), NMOS lvt mirror load, NMOS lvt common-source
* second stage, Miller cap (cap_mim_m3_1) with a res_high_po resistor in series, the
* same poly as the bias resistor.
* IB: 10 uA sunk out of the pin by the bias block. INP is the non-inverting input.
* Supply current about 0.5 mA. Input common mode 0.25 to 0.8 V at VDD 1.65 V.
.subckt ota VDD VSS INP INN OUT IB
* Reference diode for IB, W 4 L 0.5 (10 uA)
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Tail, 19.5 x reference = 195 uA: gm1 sets the proportional gain gm1 RZ at the lowest
* RZ-NX pole cost
XMPT TS IB VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=0.5 nf=8 ad=11.3 as=13.6 pd=84 ps=98
* Input pair, lvt, bulk to the common source (no body effect, widest input range);
* W 80 L 1 at 98 uA each: L 1 for output resistance (first-stage gain, so the second
* stage's Vgs mismatch against the mirror gives little input offset)
XMP1 ND INN TS TS sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=17.4 as=20.3 pd=86 ps=98
XMP2 NX INP TS TS sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=17.4 as=20.3 pd=86 ps=98
* Mirror load, lvt, W 60 L 0.5: Vgs about 0.5 V at 98 uA (the current density of MN5 over
* its width ratio as before) keeps the pair saturated down to 0.25 V at its gates
XMN3 ND ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=14.5 as=17.4 pd=65 ps=78
XMN4 NX ND VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=14.5 as=17.4 pd=65 ps=78
* Second stage, lvt, W 105 L 0.15 at 0.3 mA: gm about 5 mS against the pass gate's
* 1.5 pF; W sets its Vgs near the mirror's over corners (systematic offset); the short
* channel keeps NX's capacitance, and so the RZ-NX pole, low
XMN5 OUT NX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=105 l=0.15 nf=10 ad=27 as=30 pd=126 ps=137
* Second-stage load, 30 x reference = 0.3 mA
XMP6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=31 as=35 pd=150 ps=162
* Miller compensation: CC 4.3 pF (70 x 31 um) in series with RZ 2.8 kohm. Above the zero
* at 1/(2 pi RZ CC), about 13 MHz, the OTA's gain is flat (gm1 RZ) and the loop's
* crossover with the PA's load follows the output pole; the zero is high enough that the
* integrator's doublet settles a code step within the 80 ns window (R8), and low enough
* for 50 deg with no carrier, when the drain carries only the minimum load (mod.sp).
* RZ sets gm1 RZ: higher gives more bandwidth at code 0 but a lower RZ-NX pole at 1.3 V.
XCC NX NZ sky130_fd_pr__cap_mim_m3_1 w=70 l=31
XRZ NZ OUT VSS sky130_fd_pr__res_high_po w=1 l=8
.ends ota
