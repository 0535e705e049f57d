* det: RF peak detector on the 50-ohm output of azodrainpa
*
* RFOUT couples through a MIM divider (CC over CSH and MR's gate) onto G, which a poly
* resistor RB biases at VB. MR, a native source follower with a 10 uA sink on the hold
* node H, charges the hold cap CH to the positive peaks of G. MD is MR's replica (same
* device, drain at VDD, same 10 uA): a two-transistor loop (MD follows VB onto N0, MY
* pulls VB down until N0 = Vgs(MY) at 10 uA) sets VB = V0 + Vgs(MD), so with no carrier
* H sits at V0 = N0 whatever the native threshold. MF, a second native follower,
* buffers H onto the DET pin (10 pF and 1 Mohm, the tester). Offsets of MR/MD and MF
* shift every level alike and leave the steps between levels.
*
* Levels and supply current as first sized (20 uA in MR, CC 7.5 um): with no carrier
* H = N0 about 0.52-0.61 V, VB 0.24-0.56 V, DET 0.39-0.41 V; at code 7 (1.6 V peak on
* RFOUT) DET about 1.2-1.3 V and H at most 1.6 V; supply current about 0.27-0.28 mA
* including the 10 uA that leaves through IB (20 uA less at 10 uA in MR).
*
* Ports: VDD VSS supplies; RFOUT the PA's 50-ohm output; IB a 10 uA bias current that the
* bias block sinks from this pin (the pin sits at 0.43-0.75 V); DET the DC output.
.subckt det VDD VSS RFOUT IB DET
*
* ---- coupling divider: alpha = CC / (CC + CSH + MR's gate) about 0.74, so code 0 (0.2 V
* peak on RFOUT) puts 0.15 V peak on G, three (hot) to six (cold) n*kT/q of rectifier input,
* and code 7 (1.6 V) 1.2 V peak. G has no junction (MIM plates, poly on field oxide, a
* gate), so its troughs below VSS (to about -1.05 V) forward-bias nothing.
* Load on RFOUT: CC in series with the rest, about 30 fF (Rin 45-50 kohm) at 2.45 GHz.
* CC 14 x 14 um: about 0.39 pF (alpha about 0.87); from 7.5 um (0.12 pF, alpha 0.74) the
* idle-to-code-0 rise grows about a fifth at ss_hot (dev runs with a sine on RFOUT); RFOUT
* sees about 45 fF through it
XCC RFOUT G sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* CSH 2 x 2 um: about 9 fF (G to VSS); with MR's gate G has about 40 fF to ground
XCSH G VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* RB 0.35 x 20 um: about 21 kohm; RB times G's 0.16 pF is about 3 ns, far above the
* carrier period (0.41 ns), and G's mean returns to VB within a few ns of a step
XRB VB G VSS sky130_fd_pr__res_high_po w=0.35 l=20
*
* ---- rectifier and hold
* MR: native 3.3 V device W 30 L 0.5 (its least length) at 10 uA, weak inversion (the
* largest rectified output for a small input, the idle-to-code-0 rise). Its thick oxide
* takes G's 2.4 V peak-to-peak swing: at code 7 |Vgd| <= 2.8 V, |Vgs| <= 2.5 V at every
* corner, where a 1.8 V gate would see more than 1.9 V at ff_cold
XMR VDD G H VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* CH 22.4 x 22.4 um: about 1 pF; droop between peaks I/(CH f) = 4 mV, and H settles
* within a few ns after a step
XCH H VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
*
* ---- bias from IB: pfet mirror W 16 L 1 per 10 uA; separate instances, matched
XMP0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* MP1: 10 uA (as MP0) into VB; 10 uA rather than 20 puts MR deeper into weak inversion,
* where a small input rectifies to more: about a tenth more idle-to-code-0 rise at ss_hot
XMP1 VB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* MP2: 10 uA into the nfet sink diode
XMP2 NB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* MD: MR's replica (same W, L, fingers, drain at VDD, 10 uA from MNN), gate VB, source N0.
* A native device cannot be diode-connected (Vgs near or below 0 leaves it in triode), so
* MY closes the loop instead
XMD VDD VB N0 VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* MY: lvt W 20 L 0.5, gate N0, drain VB: carries MP1's 10 uA, so N0 = Vgs(MY) about
* 0.52-0.61 V: H's idle level, low enough that H at code 7 stays clear of VDD (no
* compression at the top), high enough for MNH. Loop gain gm(MY) r(VB) is large, so VB
* is a low-impedance node (about 1/gm(MY), a few kohm) that soaks up the charge MR's gate
* returns through RB after each step with no slow tail; dominant pole at VB (CVB)
XMY VB N0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* CVB 10 x 10 um: about 0.2 pF, the loop's dominant pole; keeps the carrier leaking through RB off VB
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
*
* ---- nfet sinks from NB: MN0 diode W 4 L 1 at 10 uA; MNN and MNH 1:1 (10 uA: replica
* and hold node, separate matched instances); MNF 1:20 (follower sink, 200 uA);
* L 1 for output resistance
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNN N0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMNH H NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMNF DET NB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
*
* ---- output follower MF: native W 80 L 0.9 at 200 uA: Vgs about -0.15 V, so DET sits
* just below H; the lowest level keeps MNF saturated and the highest stays more than
* 0.3 V under VDD; gm + gmb about 3 mS puts DET's 10 pF at a 3-4 ns time constant:
* each rise settles to 1 mV within 26 ns at every corner
XMF VDD H DET VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends det
