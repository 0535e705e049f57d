* dac: 3-bit resistor-string test DAC with the DAC/ENV mux of azodrainpa
*
* Eight equal res_high_po units from VREF to VSS give taps k*VREF/8, k = 1..8; code n
* (C2 C1 C0, C0 the LSB) selects tap n+1, so code 0 gives VREF/8 = 0.1625 V and code 7
* gives VREF = 1.3 V. Decode is one level: each tap has one transmission gate straight
* to VIN, enabled by a 4-input NAND of TEST and the code bits, so a tap reaches VIN
* through a single switch and the test/mission mux costs no second series switch.
* TEST = 0 turns every tap gate off and the ENV gate on. The switches are lvt devices:
* standard-Vt gates stop conducting mid-rail at ss_cold, 1.65 V (review finding R1).
* IDLE = TEST & !RUN (logic, VDD = idle) turns the modulator's pass device off; it reaches
* the modulator through the carrier-loss guard, which also holds the switch gate low in
* idle, so the detector reads its zero-signal level there. In idle
* VIN stays on the selected tap (code 0 from the sequencer's reset), so the modulator's
* input never falls below its common-mode range (R7).
*
* Thevenin resistance at VIN, ss_cold, 1.65 V: string k(8-k)/8 R_u (at most 2 R_u, about
* 2.3 kohm at res high) plus one gate (about 0.1-0.35 kohm at the taps): at most about
* 2.55 kohm (code 4), below 3 kohm at every code (2.7 kohm at ss_hot). String current:
* VREF / (8 R_u + 100 ohm), at most about 180 uA (res low, cold).
*
* Ports: VDD VSS supplies; VREF 1.3 V reference (in this block the string alone takes it;
* the modulator's clamp divider takes it too, outside); ENV mission envelope;
* C0 C1 C2 code, TEST, RUN logic inputs (0/VDD); VIN to the modulator's input divider;
* IDLE logic output; EN high enables the string (low: power-down, no current from VREF).
.subckt dac VDD VSS VREF ENV C0 C1 C2 TEST RUN VIN IDLE EN
*
* ---- resistor string: eight separate units (matched; each its own mismatch draw)
* w 2.85, l 8.05: about 1.06 kohm each at tt (0.89 kohm at res low, cold; 1.17 kohm at
* res high, cold): 8 units keep the string under 200 uA and mid-taps under 3 kohm. The
* kit's next standard width above 1.41 um, at the same resistance: the contact heads'
* mismatch falls with the width and the body's with the area, so the tap error's
* mismatch sigma at code 2 is 1.5 mV (3.6 mV at w 1.41, l 3.4; tt, 40 seeds, dev run).
XR8 VREF T7 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR7 T7 T6 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR6 T6 T5 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR5 T5 T4 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR4 T4 T3 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR3 T3 T2 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR2 T2 T1 VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
XR1 T1 SF VSS sky130_fd_pr__res_high_po w=2.85 l=8.05
* Power-down switch under the string: W 100 (about 5 ohm at 1.65 V of gate drive, ss_cold;
* 0.6 mV at code 0's tap, 0.06 % of the string). Open, the taps rest at VREF and the string
* carries only the switch's leakage. Standard Vt: an lvt switch would leak more from VREF
XSF SF EN VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=114.5 ps=137.4
* tap k is node Tk (T8 is VREF itself)
*
* ---- input inverters: complements of the code bits, buffered TEST and RUN
* standard-Vt logic: n 1 um, p 2 um, L 0.15 (each drives at most eight small gate inputs)
XMN_C0B C0B C0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_C0B C0B C0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_C1B C1B C1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_C1B C1B C1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_C2B C2B C2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_C2B C2B C2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_TESTB TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_TESTB TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_RUNB RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_RUNB RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* TESTI: TEST rebuffered, so the TEST pin carries one inverter's input
XMN_TESTI TESTI TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_TESTI TESTI TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- IDLE = TEST & !RUN: NAND2 then an output inverter
* NAND2: n 2 um (two in series), p 2 um
XMN_I1 IDLEB TESTI NI1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_I2 NI1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_I1 IDLEB TESTI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_I2 IDLEB RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter n 2 um, p 4 um: drives the modulator's idle input (a few gates) in well under 1 ns
XMN_IO IDLE IDLEB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_IO IDLE IDLEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
*
* ---- one-level decode: for code n, SB_n = NAND4(TESTI, c2, c1, c0) with each bit taken
* true or complemented; S_n = !SB_n. SB_n drives the tap gate's pfet, S_n its nfet.
* One selector cell (dacsel, below) a code; SB_n loads with the 48 um pfet gate (about
* 0.15 pF): about 1 ns edges, far inside an 80 ns step.
Xsel0 TESTI C2B C1B C0B SB0 S0 VDD VSS dacsel
Xsel1 TESTI C2B C1B C0 SB1 S1 VDD VSS dacsel
Xsel2 TESTI C2B C1 C0B SB2 S2 VDD VSS dacsel
Xsel3 TESTI C2B C1 C0 SB3 S3 VDD VSS dacsel
Xsel4 TESTI C2 C1B C0B SB4 S4 VDD VSS dacsel
Xsel5 TESTI C2 C1B C0 SB5 S5 VDD VSS dacsel
Xsel6 TESTI C2 C1 C0B SB6 S6 VDD VSS dacsel
Xsel7 TESTI C2 C1 C0 SB7 S7 VDD VSS dacsel
*
* ---- tap gates: lvt transmission gates, tap to VIN
* nfet lvt W 16 (4 fingers), L 0.15; pfet lvt W 48 (8 fingers), L 0.35 (the lvt pfet's
* least length): at ss_cold, 1.65 V the gate measures about 50 ohm at 0.3 V, 120 ohm
* at 0.65 V, 330 ohm at 0.8 V, 470 ohm at its worst (0.9 V), 300 ohm at 1.0 V, 130 ohm
* at 1.3 V: code 4 (0.80 V tap, the worst) stays about 0.45 kohm under the 3 kohm limit.
XMN_G0 T1 S0 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G0 T1 SB0 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G1 T2 S1 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G1 T2 SB1 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G2 T3 S2 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G2 T3 SB2 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G3 T4 S3 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G3 T4 SB3 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G4 T5 S4 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G4 T5 SB4 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G5 T6 S5 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G5 T6 SB5 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G6 T7 S6 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G6 T7 SB6 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMN_G7 VREF S7 VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_G7 VREF SB7 VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
*
* ---- ENV gate: on when TEST = 0; same lvt gate as the taps (ENV spans 0 to 1.3 V)
XMN_GE ENV TESTB VIN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP_GE ENV TESTI VIN VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends dac

* dacsel: one code's selector. SB = NAND4(A, B, C, D), S = !SB; A is the top of the
* series stack (TESTI), D the bottom (the LSB).
* NAND4: n 2 um (four in series, about the pull-down of a 0.5 um inverter), p 1 um each
* (one conducts to pull up); inverter n 2 um, p 2 um: S drives the 16 um nfet gate
.subckt dacsel A B C D SB S VDD VSS
XMN0 SB A N1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 N2 C N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 N3 D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 SB A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 SB B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 SB C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 SB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS S SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS S SB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dacsel
