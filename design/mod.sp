* mod: supply modulator. OTA (ota.sp) driving a PMOS pass device from VDD to VDRAIN,
* unity gain from VIN. Matched dividers on both OTA inputs set its input common mode
* (R2). FB: top of the feedback divider, a pin of its own for a remote sense (200 kohm into
* the pin); the top level ties it to VDRAIN at this block's output. VREF: 1.3 V reference of the clamp
* (R6) through a high-value divider only (about 1.4 uA in run, 8 uA in idle), so it is
* needed in mission mode too: left open it is pulled to VSS by the DAC string, the clamp's
* reference falls near the tap of a 0 V drain and the drain stays under 0.1 V (D5).
* IDLE high (VDD) turns the pass device off (R7) while a 1/100 replica keeps the loop
* closed at about the code-0 level; the modulator also stays idle until the bias block has
* started (BOK). Leaving idle goes through the soft start (the clamp's reference rising from
* about 0.12 V above code 0's tap), so the drain rises to ENV's level without overshoot (D3).
* STOP (from the guard) rises about 1 ns after a carrier stops low: the stop load takes the
* PA's drain current over and fades, so the drain does not overshoot on that load step (D3).
* IB: OTA bias, 10 uA sunk by the bias block. Supply current besides the PA's: about
* 2.9 mA at 1.3 V at tt with no carrier (OTA 0.63 mA, VB dividers 0.09 mA, minimum load
* 2.2 mA, clamp, boost and release references 0.1 mA), 0.67 mA with the PA running (the
* minimum load released); below 0.5 V drain the boost load adds up to 6 mA. The clamp
* amplifier's tail (C6) adds 0.15 mA to both, the bias-present copy 10 uA.
* EN low (ENB high): power-down. The bias block holds IB at VDD: the OTA, the clamp, the
* boost and minimum loads and the bias-present copy carry nothing, so BOK falls and the
* modulator idles (pass device off). The VB dividers and the clamp's reference divider are
* cut, the input side's gate opens (ENV and VREF see no load), the drain is held at VSS
* and every gate left by an off device is held (MLS, the clamp's output, the OTA's NX and
* OUT). EN rising starts the modulator as at power-up: bias, BOK, release, soft start.
.subckt mod VDD VSS VIN IDLE VDRAIN FB IB VREF STOP EN ENB
XOTA VDD VSS INP INN OUT IB EN ENB ota
*
* Bias present (BOK): a copy of the OTA's 10 uA reference (W 4 L 0.5, the reference diode's
* size) into 200 kohm (res_high_po) to VSS; BOK is low until the bias block has started.
* Without it the modulator left idle during a supply ramp before the OTA and the clamp had
* their bias: the pass gate sat low and the drain followed VDD to 1.68 V (power-up with
* the carrier and ENV present, tt, 100 ns ramp). BOK rises above its inverter's threshold
* (about VDD/2) once the reference carries about 4.5 uA: 10 uA at tt, 6.8 uA at ss_cold
XMBK BOK IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBK BOK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=197
* XCBK 11 x 11 um MIM (about 0.24 pF): with XRBK, BOK rises about 50 ns after the bias, so
* the OTA has settled on the replica before the release; released at once, the pass gate
* still sat near the OTA's unsettled output and the drain jumped to 0.6 V before the soft
* start (powerup, tt)
XCBK BOK VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMBKN BOKB BOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBKP BOKB BOK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Control: IDLEB = not (IDLE or BOKB), a NOR (N 0.42 each, P 1.68 each in series: the
* pull-up of the minimum inverter it replaces); IDLEI = IDLEB inverted and buffered
XMI1N IDLEB IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1M IDLEB BOKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P IDLEB IDLE IBM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMI1Q IBM BOKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMI2N IDLEI IDLEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P IDLEI IDLEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* Dividers: 120 k (top) + 80 k (bottom) res_high_po from each input to its own VB,
* 200 kohm input (>= 60 x 3 kohm); each resistor bypassed by a MIM (0.4 pF top, 0.35 pF
* bottom plus the pair's gate, the same time constant) so the ratio stays flat at high
* frequency. OTA input = 0.4 VIN + 0.6 VB: 0.26 to 0.77 V for VIN 0 to 1.3 V at VDD
* 1.65 V, inside the lvt PMOS pair's range (R2). Each divider has its own VB, so the
* input side sees nothing of VDRAIN except through the OTA, and VB is common mode.
* Input side: VIN through a gate on while enabled (DTI), the same as the feedback side's;
* open in power-down, so VIN (ENV through the DAC's mux) carries no current into VB1
XSIN VIN DTI EN ENB VDD VSS tgate
XRT1 DTI INN VSS sky130_fd_pr__res_high_po w=1 l=368
XRB1 INN VB1 VSS sky130_fd_pr__res_high_po w=1 l=245
XCT1 DTI INN sky130_fd_pr__cap_mim_m3_1 w=10 l=20
* l 16.7 against the feedback side's 17.5: the clamp's pair and sink on INN add about
* 16 fF, and at l 17.5 the input divider's ratio fell 1.4 % at 26 MHz, which took the
* closed-loop bandwidth at 0.26 V from 28.9 to 25.9 MHz (ss_hot, mod bench, schematic)
XCB1 INN VB1 sky130_fd_pr__cap_mim_m3_1 w=10 l=16.7
* Feedback side: FB in run, the replica's drain in idle (DT: divider top)
XSFB FB DT IDLEB IDLEI VDD VSS tgate
XSRP REPD DT IDLEI IDLEB VDD VSS tgate
XRT2 DT INP VSS sky130_fd_pr__res_high_po w=1 l=368
XRB2 INP VB2 VSS sky130_fd_pr__res_high_po w=1 l=245
XCT2 DT INP sky130_fd_pr__cap_mim_m3_1 w=10 l=20
XCB2 INP VB2 sky130_fd_pr__cap_mim_m3_1 w=10 l=17.5
* VB1, VB2: about 0.49 V at VDD 1.8 V (0.45 V at 1.65 V), each 29.8 k + 10.2 k res_high_po from VDD
* (45 uA, 7.6 kohm Thevenin, equal on both sides), MIM 2 pF to VSS. Each divider has its
* own power-down switch at its top, W 20 (about 0.2 kohm, 0.7 % of the top arm; the same
* on both sides, so the shift of about 1 mV is common mode): in power-down VB falls to VSS
XVH1 VH1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XVH2 VH2 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XRVA1 VH1 VB1 VSS sky130_fd_pr__res_high_po w=2 l=182.4
XRVB1 VB1 VSS VSS sky130_fd_pr__res_high_po w=2 l=61.8
XCVB1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33
XRVA2 VH2 VB2 VSS sky130_fd_pr__res_high_po w=2 l=182.4
XRVB2 VB2 VSS VSS sky130_fd_pr__res_high_po w=2 l=61.8
XCVB2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33
*
* Pass gate switch: OTA output to the pass gate in run (transmission gate, about 40 ohm
* against the gate's 3.5 pF: pole near 1 GHz); in idle the gate is pulled to VDD. On
* release the gate shares its charge with OUT, which the replica held at the code-0 level
XSPG OUT PG IDLEB IDLEI VDD VSS tgbig
* W 4: the isolated gate carries only leakage
XMPU PG IDLEB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Pass device: 2 x W 800 L 0.15 (1600 um): about 59 mA at 0.2 V dropout at ss_hot,
* 1.65 V with the gate at 0 V (limit 35 mA); the width keeps it saturated enough at
* 1.3 V drain and 1.65 V supply for the loop's gain there
XMP VDRAIN PG VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80 ad=232 as=232 pd=1646 ps=1646 m=2
* Replica: W 16 (1/100 of the pass device), gate on the OTA output; in idle its drain
* carries RREP 2.7 kohm (100 x the code-0 load, 0.1625 V / 27 ohm), so the loop holds the
* OTA and the gate voltage at the code-0 point while the pass device is off
XMR REPD OUT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.6 as=4.6 pd=18.6 ps=34.6
XRREP REPD REPL VSS sky130_fd_pr__res_high_po w=2 l=16.5
* W 4: 60 uA at 0.16 V, a few ohm against 2.7 kohm
XMRS REPL IDLEI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
*
* Bypass: 110 x 30 x 30 um MIM (0.1 mm2), 200 pF: 0.33 ohm at 2.45 GHz
XCB VDRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110
* Minimum load: an NMOS sink, 180 x the OTA's 10 uA reference (2.2 mA at 1.3 V at tt; the
* sink's channel-length modulation), about the same current at every drain voltage above
* 0.15 V, so the pass device's gm with no carrier is that of about 1.9 mA at 0.26 V too;
* it follows the bias block's current (about 1.6 mA at ss_cold, where that is 6.8 uA); in
* idle (drain near 0 V) it is in triode and draws nothing. The current sets the loop's
* crossover with no carrier against the OTA's zero (ota.sp): at 120 x (1.45 mA) the
* no-carrier margin was 52.5 deg at ss_cold, 1.3 V, and it held RZ where the crossing ss,
* 1.95 V, -40 C read 42 deg with the carrier (the modulator's loop, dev runs)
XMLR LREF IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMLD LREF LREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 360 L 0.5: 180 units of the diode, Vds(sat) about 0.1 V
XMLS VDRAIN LREF VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
* Minimum-load release: the load is needed only with no carrier, when it alone loads the
* drain. A 1/1600 replica of the pass device (gate on PG) measures the pass current;
* against a reference from IB it pulls MLS low when the PA draws more, and MLSB then
* shorts LREF: the sink is off while the PA runs near full drain (2.2 mA, 4.0 mW less
* at 1.3 V, tt). Release at about 26 mA of load at 1.3 V drain at tt (31 ss_hot, 15
* ss_cold, 24 ff_cold); the PA draws 35 mA there at tt. With no carrier, at code 0 and
* with the PA at low drain voltage the pass current is far below it and the sink stays
* on. The reference is not taken from LREF, so the release cannot latch.
* W 1 L 0.15: the pass device's length, 1/1600 of its width
XMSR MSD PG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSD MSD MSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSM MLS MSD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Reference W 12.35 L 0.5 in all (about 37 uA at tt) while the load is on: W 8 released
* at 15 mA (inside the PA's range at 0.26 V drain with the boost load), W 14 at 33 mA (too
* near the PA's 35 mA); the 0.35 over W 12 takes in the minimum load's 0.75 mA over its
* earlier 1.45 mA, so that the PA's current at the release stays where it was (MLS within
* 30 mV of its earlier level wherever the load stays on, the modulator's operating point
* at the corners and crossings, dev runs). Once released, XMSHS drops the W 4.35 part:
* the load comes back only below about two thirds of the release current. Without that
* hysteresis a pass current at the release point (30.9 mA at ff, 1.65 V, 125 C) held the
* comparator at its highest gain inside the modulator's loop: phase margin -90 deg there
* (crossings run)
XMSP MLS IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMSH MLH IB VDD VDD sky130_fd_pr__pfet_01v8 w=4.35 l=0.5 nf=1 ad=1.26 as=1.26 pd=9.28 ps=9.28
* switch: on (MLSB low) while the load is on
XMSHS MLS MLSB MLH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 x 5 um MIM (about 50 fF) on MLS: MLS crosses within a few ns of the pass current's
* crossing; 0.8 pF (20 x 20 um) held the load on for over 100 ns after the carrier
* started at 35 mA (the margin to the release is only about 10 uA)
XCMS MLS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* inverter at L 1: a few uA through it while MLS crosses its threshold slowly
XMSIN MLSB MLS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSIP MLSB MLS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* W 2: holds LREF near 0 V against XMLR's 12 uA
XMSO LREF MLSB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Low-drain boost load: up to 6 mA more below about VB (0.45 to 0.5 V drain), none above
* about 0.8 V, so the pass device's gm at code 0 and at 0.26 V with no carrier is that of
* 6 mA more (loop gain at code 0, R8), at no cost at 1.3 V. A PMOS lvt pair compares VIN
* with VB1 and steers 60 uA into a 1:100 NMOS mirror on VDRAIN; W 40 L 0.5 (1.5 uA/um,
* near weak inversion) switches it within about 0.3 V of VB1 (under 10 nA at 1.3 V).
* In idle (drain near 0 V) the mirror output is in triode and draws nothing.
XMBT BT IB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.5 as=4.6 pd=27 ps=36
XMBA BD VIN BT BT sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=8.7 as=11.6 pd=44 ps=58
XMBB VSS VB1 BT BT sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=8.7 as=11.6 pd=44 ps=58
XMBD BD BD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* W 400 L 0.5: 100 units of the diode
XMBS VDRAIN BD VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=90 as=95 pd=440 ps=460
*
* Stop load (a carrier stopping low): the PA's 35 mA at 1.3 V vanishes within about 2 ns
* when the switch stops, and the loop, whose pull-up of the pass gate is the OTA's 0.37 mA
* second-stage load, turns the pass device off far slower: the drain rose to 1.67 V (tt,
* carrier stopping low at ENV 1.3 V). STOP rises about 1 ns after RFIN stops low (the
* guard's missing-edge detector) and couples through XCK onto DG: XMDL takes the PA's
* place at once and fades with DG (XRDF, about 110 ns), so the loop sees a slow fall of
* its load instead of a step. XDCL holds DG near VSS when STOP falls as the carrier
* returns.
* XMDL W 110 L 0.15: more than the PA's drain current at 1.3 V with DG at 0.85 VDD at every
* corner; at W 80 it only matched it at ss_hot, and the drain stood at 1.42 V for a few ns
* (stoplow, ss_hot)
XMDL VDRAIN DG VSS VSS sky130_fd_pr__nfet_01v8 w=110 l=0.15 nf=10 ad=16 as=19.1 pd=115.8 ps=139
* XCK 30 x 30 um MIM (about 1.8 pF), about nine times XMDL's gate: DG steps to 0.85 to
* 0.9 VDD
XCK STOP DG sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* XRDF 55 kohm res_high_po: with XCK and the gate a fade of about 110 ns
XRDF DG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54
* As the carrier returns STOP falls and kicks DG negative. XDCL, an NMOS diode from VSS to DG
* (gate and drain on VSS), W 10, catches it near -0.6 V; XDR, W 0.42 L 1 (about
* 10 kohm, on while STOP is low), then brings DG back to VSS within about 30 ns and holds it
* there while the carrier runs, so the next stop gets the whole kick. With a W 2 diode and
* only XRDF, DG reached -0.95 V and stood at -0.25 V 100 ns later, and a stop then kicked
* DG to 1.3 instead of 1.45 V (stoplow, ss_hot). XDR's 10 kohm takes under 1 % of the kick
* in the inverter's delay as STOP rises
XDCL VSS VSS DG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSTN STOPB STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTP STOPB STOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDR DG STOPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
*
* Clamp (R6, C6): the input-side tap INN may not exceed VC, the tap that a 1.45 V input
* would give. VC = 0.452 VREF + 0.163 VDD (res_high_po from VREF, VDD and VSS, about
* 290 k, 810 k and 340 k; 1.4 uA from VREF) tracks 0.4 x 1.45 + 0.6 VB with VB = 0.274 VDD
* (its value with 1.45 V on the input divider), plus about 4 mV for the clamp amplifier's
* offset (its output rests below its mirror diode's voltage): with ENV at VDD and no
* carrier the drain is held at 1.42 to 1.45 V over the four corners (1.41 V at ff, 1.65 V,
* 125 C; operating points of the whole IP, schematic core). A PMOS pair compares INN with
* VC; above VC the clamp sinks INN's excess through MCL. With ENV at 1.3 V MCL is off (its
* gate at 0.05 to 0.16 V, the same operating points).
* Soft start: XRC1 is split at VRS (XRC1A, XRC1B, half each). In idle XSSN with XRSS
* (about 64 kohm in all) pulls VRS to about 0.41 V, so VC rests about 0.12 V above the tap
* of code 0 (0.44 V at 1.65 V, 0.45 V at 1.8 V). With ENV high the clamp holds INN within
* about 15 mV under VC, at the tap of a drain of 0.42 to 0.46 V, and the loop, on the
* replica, at that level. With VIN on code 0 (test mode) the clamp stays off: its output
* rests at 0.03 to 0.17 V and the replica holds 0.1625 to 0.1655 V at the four corners and
* at ff, 125 C, 1.65 to 1.95 V (operating points of the whole IP, schematic core). On
* release XSSN opens, VC rises with the divider's time constant (133 kohm and XCVC with the
* clamp's gate), the clamp lets INN go, and INN rises to its tap with the input divider's
* time constant: the drain follows up to ENV's level in about 150 ns at tt (250 ns at
* ss_hot); at code 0 the release is the plain code-0 step. A plain release was a 1.3 V step
* into the loop: the OTA drove the pass gate to VSS and the drain overshot to 1.64 V
* (ff_cold, carrier returning at ENV 1.3 V). With VC nearer code 0's tap in idle, the clamp
* held INN under that tap and the code-0 window after idle had not settled within its 80 ns
* (det: at the tap of a 0 V drain at tt; 45 mV above code 0's tap at ss_hot). In run XSSN is
* off and XRC1A + XRC1B is the divider's 290 k
XRC1A VREF VRS VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRC1B VRS VC VSS sky130_fd_pr__res_high_po w=0.35 l=146
XRSS VRS VRSS VSS sky130_fd_pr__res_high_po w=0.35 l=62
* W 2: about 1.5 kohm, part of the idle divider
XSSN VRSS IDLEI VCF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC2 VC2 VC VSS sky130_fd_pr__res_high_po w=0.35 l=812
* l 342: sets the clamp at the level above with the clamp amplifier's lvt mirror (at l 352
* it held the drain about 25 mV higher)
XRC3 VC VCF VSS sky130_fd_pr__res_high_po w=0.35 l=342
* Power-down switches of the reference divider: XCF under XRC3 and the soft start's XSSN
* (W 4, about 0.3 kohm: under 1 mV on VC in run and idle), XCH above XRC2 (W 1, against
* 810 kohm). Open, nothing flows from VREF or VDD, and VC and VRS rest at VREF
XCF VCF EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH VC2 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XCVC 9 x 9 um MIM (about 0.16 pF): VC's time constant with the divider, about 25 ns. The
* drain's rise after the release is set by INN's own time constant (the input divider with
* the pair's gates), not by VC's: 300 ns after the release at ss_hot the drain read 1.2749 V
* with a 12 x 12 um MIM (40 ns) and 1.2756 V with this one (stopped bench)
XCVC VC VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCLA VDD VSS INN VC IB INN ENB clamp
*
* Power-down holds. MLS to VSS (the release comparator's mirrors are off, and MLS is the
* gate of its inverter); the drain supply to VSS: W 10, about 4 mA at 1.3 V, so a drain left
* charged with no carrier (the minimum load off) falls within about 100 ns; with EN high
* it carries only leakage. The pass device's leakage flows through it in power-down
XMLP MLS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP VDRAIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
.ends mod

* tgate: divider transmission gate A-B, EN high = on. W 30 / 60: about 1.3 kohm at
* mid-rail at ss_cold, 1.65 V, and 180 ohm at 1.3 V at ss, 1.95 V, -40 C (0.7 % of the
* 200 kohm divider at most, matched by the input side's always-on copy). The feedback
* side's gate in series with the divider's MIMs is a pole inside the loop: at W 10 / 20
* (530 ohm at 1.3 V there) it cost 8.3 deg at the 141 MHz crossover of that crossing,
* now 3.3 deg (the modulator's loop, dev runs)
.subckt tgate A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends tgate

* tgbig: transmission gate for the pass gate: PMOS W 200 (about 40 ohm with the gate near
* VDD - 0.6 V), NMOS W 40 for a gate driven low (drain near dropout)
.subckt tgbig A B EN ENB VDD VSS
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=8.7 as=11.6 pd=44 ps=58
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=43.5 as=46.4 pd=220 ps=240
.ends tgbig

* clamp: error amplifier that sinks current from X when IN rises above REF (R6, C6).
* A 1 ns ENV edge reaches INN at once through the input divider's MIM, and the modulator
* carries it to the drain within about 2 ns, so the clamp must pull INN back within a
* nanosecond. With a 2.5 uA tail and its output pole on a bare 0.4 pF MIM it slewed at
* 3 mV/ns: the drain went to 1.83 V for 70 ns (ff_cold, ENV to 1.95 V, 28 ohm load).
* Now: 150 uA tail; the 0.4 pF MIM behind RZ 60 kohm, so above about 7 MHz the amplifier
* is a flat gain gm RZ and O (MCL's gate) moves within a fraction of a nanosecond, while
* the MIM keeps the DC gain that sets the clamp level; drain peak 1.47 to 1.48 V there,
* settled without ringing (modulator alone, schematic).
* ENB high (power-down): the bias block holds IB at VDD, the tail is off, and O (MCL's gate)
* is held at VSS.
.subckt clamp VDD VSS IN REF IB X ENB
* tail W 60 L 0.5: 15 x the OTA's bias diode (W 4, 10 uA), 150 uA
XMT CT IB VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=10.4 pd=69 ps=83
* pair, lvt, W 12 L 0.5: at W 24 the drain peaked 0.04 V lower, but its gate on INN
* would need a larger trim of the input divider; at L 1 (and a 100 uA tail) the peak
* was about 0.08 V higher
XM1 D1 IN CT CT sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.3
XM2 O REF CT CT sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.3
* mirror lvt W 12 L 0.5: its diode D1 sits at about 0.60 V at ff, 1.65 V, 125 C (0.65 V at
* tt), so the pair keeps drain headroom with INN at code 0's tap (about 0.31 V) in test-mode
* idle; a standard-Vt W 6 mirror (D1 at 0.80 V there) put INN's side in triode, and the
* clamp then pulled INN under that tap on fast, hot silicon. On a 1 ns ENV edge to VDD the
* drain peaks at 1.56 and 1.59 V at tt and ff_cold (1.55 and 1.58 V with that mirror; edge
* bench, extracted core)
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 O D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* RZ 60 kohm (res_high_po) in series with CO, 14 x 14 um MIM (0.4 pF)
XRZ O OZ VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCO OZ VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* sink W 10 L 0.15: mA at a volt of gate drive, to take the MIM's charge off INN
XMCL X O VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
* power-down hold of O, minimum device (under 1 fF on O)
XMOP O ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends clamp
