* ota: two-stage OTA for the supply modulator. lvt PMOS input pair (fed by the
* modulator's level-shifting dividers), source-degenerated NMOS lvt mirror load, NMOS lvt
* common-source second stage, Miller cap (cap_mim_m3_1) with a res_high_po resistor in
* series, the same poly as the bias resistor.
* IB: 10 uA sunk out of the pin by the bias block. INP is the non-inverting input.
* Supply current about 0.63 mA at tt (tail 0.25 mA, second stage 0.37 mA, reference
* 10 uA). Input common mode 0.31 to 0.85 V at VDD 1.65 V.
* Offset (review C5). The modulator's dividers multiply the input offset by 2.5.
* Systematic: the second stage has the mirror's device and length and rests at the
* mirror's gate voltage plus the degeneration drop, so NX sits within 25 mV of ND at every
* corner and the first stage stays balanced: drain error against ENV at 0.26 V, no
* carrier, -1.4 to +1.0 mV over the four corners (it was -5.4 to +9.2 mV with the second
* stage at L 0.15 against a mirror at L 0.5). Mismatch: 3.6 mV sigma at the drain at
* 0.26 V and 3.9 mV at 0.1625 V, tt (it was 8.7 mV): the pair's and the mirror's shares
* about equal. The runs behind these figures: the drain-accuracy budget.
* EN low (ENB high): power-down. The bias block holds IB at VDD, so every mirror here is
* off; NX is held at VSS (the second stage off) and OUT at VDD (the replica and, through
* the pass-gate switch, the pass device off).
.subckt ota VDD VSS INP INN OUT IB EN ENB
* Reference diode for IB, W 4 L 0.5 (10 uA); the modulator's other mirrors share it
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail, 29 x the reference: 0.25 mA at tt (0.15 mA at ss_cold). The first-stage current
* buys gm1 for the proportional gain gm1 RZ with a small RZ, whose pole with NX's
* capacitance limits the margin at 0.8 and 1.3 V drain; 0.17 V of drain-source voltage
* (0.12 V saturation) at the top of the input range (1.3 V, ss_cold)
XMPT TS IB VDD VDD sky130_fd_pr__pfet_01v8 w=117 l=0.5 nf=12 ad=25.4 as=29.7 pd=122 ps=143
* Input pair, lvt, bulk on VDD. With the bulk on the common source the pair went into
* triode at the bottom of the input range at ff, 1.65 V, 125 C (its threshold there 0.17 V,
* 0.15 V of drain-source voltage against 0.19 V for saturation): the modulator's bandwidth
* at 0.1625 V was 6.85 MHz against 10 there. The body effect raises the pair's Vsg, and so
* its drain headroom, most at the bottom of the range (source far under VDD) and least at
* the top (source near VDD): 11.2 MHz there, every other point's bandwidth up at 0.1625 and
* 0.26 V, the least phase margin 52.7 deg at ss, 1.95 V, -40 C, 1.3 V (was 56.3) (mod
* bench, both configurations, extracted core, 2026-12-24).
* W 240 L 0.7 at 124 uA each, near weak inversion: gm 1.56 mS; 168 um2 a device for its
* matching (0.84 mV sigma, about half the offset); L 0.7 keeps its Vgs, and so its drain
* headroom over the mirror (0.25 V of drain-source voltage at 0.31 V input, ss_hot). Its
* gate is part of the divider's bottom arm in mod.sp: a larger pair costs no-carrier
* phase margin through the divider's pole-zero pair
XMP1 ND INN TS VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.7 nf=24 ad=52.2 as=56.5 pd=250 ps=271
XMP2 NX INP TS VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=0.7 nf=24 ad=52.2 as=56.5 pd=250 ps=271
* Mirror load, lvt, W 160 L 0.35, each device with its own source resistor RD. Near weak
* inversion the mirror's gm (2.7 mS) is twice the pair's, and its threshold mismatch would
* count twice; RD (271 ohm, 34 mV at 124 uA, tt) brings its effective gm to the pair's
* (1.55 mS) and halves that share. Vgs 0.53 V plus RD's drop keeps the pair saturated
* down to 0.31 V at its gates (ss_hot). 56 um2 a device (0.73 mV sigma). L 0.35 is the
* second stage's length (below)
XMN3 ND ND S3 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=34.8 as=39.1 pd=167 ps=188
XMN4 NX ND S4 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=34.8 as=39.1 pd=167 ps=188
* RD: w 5.73 (the kit's widest standard high_po strip: its contact heads match best),
* l 3.5; 0.23 mV of offset at its gate per sigma of its mismatch
XRD3 S3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3.5
XRD4 S4 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=3.5
* Second stage, lvt, W 160 L 0.35 at 0.37 mA: the mirror's device type and length, so its
* threshold follows the mirror's over corners (at L 0.15 against the mirror's L 0.5 it
* moved 140 mV, review C5). With no source resistor it rests at the mirror's gate voltage
* plus RD's drop (22 to 42 mV over the corners) and carries 3 times the mirror's current
* density there; sized so, NX sits within 25 mV of ND at every corner. gm 6.8 mS
* against the pass gate's 3.5 pF; 56 um2 of gate on NX
XMN5 OUT NX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=16 ad=34.8 as=39.1 pd=167 ps=188
* Second-stage load, 45 x reference = 0.37 mA: gm5 for the output pole at 0.8 and 1.3 V
* drain
XMP6 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=0.5 nf=18 ad=39.1 as=43.5 pd=188 ps=209
* Miller compensation: CC 7.0 pF (112 x 31 um) in series with RZ 1.8 kohm (tt). Above
* the zero at 1/(2 pi RZ CC), about 12.6 MHz, the OTA's gain is flat (gm1 RZ, 2.8) and the
* loop's crossover with the PA's load follows the output pole; the zero is high enough
* that the integrator's doublet settles a code step within the 80 ns window (R8), and
* low enough for 50 deg with no carrier, when the drain carries only the minimum load
* (mod.sp). Below the zero the loop at 0.1625 V drain is an integrator, gm1/CC: its
* bandwidth at ss_hot and the no-carrier margin (gm1 RZ^2 CC) pull CC opposite ways,
* and RZ against NX's capacitance sets the margin at 0.8 V drain.
* RZ l 4.4 (was 5.0, 2.0 kohm): at ss, 1.95 V, -40 C, the pass device's gm at 1.3 V
* drain (0.21 S) put the crossover at 141 MHz, where RZ's pole with NX and the output pole
* cost about 50 deg: 42 deg of margin. The smaller RZ moves that crossover to 123 MHz; the
* margin it takes with no carrier is won back by the larger minimum load (mod.sp)
XCC NX NZ sky130_fd_pr__cap_mim_m3_1 w=112 l=31
XRZ NZ OUT VSS sky130_fd_pr__res_high_po w=1 l=4.4
* Power-down holds, minimum devices: under 1 fF on NX (56 um2 of gate) and on OUT (the
* pass gate's 3.5 pF)
XMXD NX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOU OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ota
