* net: output network of azodrainpa (lumped, outside the drawn core).
* Finite-DC-feed class-E, first cut from the state equations (ideal switch, 50 % duty):
* R_E = 26 ohm, feed reactance 2 R_E, loaded Q 2.5; KC = 0.467, KX = 0.674, KP = 0.935
* (infinite choke: 0.184, 1.153, 0.577). With the real switch, driver and neutralisers
* (shunt about 2.4 pF, see sw.sp) the network is set for the least supply power at tt that
* keeps Pout at ss_hot above 11 dBm: a lighter load (about 36 ohm at the series branch, by
* a smaller L-match), a smaller feed inductance and a series branch further inductive.
* Drain efficiency rises about 3 points at tt and ss_hot; every element was swept against
* Pout at ss_hot and supply power at tt with the driver and core at 1.3 V drain.
* R_E 26 rather than 18 ohm at the first cut: at 18 ohm the drain current at tt takes
* the total supply power far past the 120 mW limit.
* Every inductor is an ideal L with its series R = w L / 15 (Q 15, at DC too);
* w = 2 pi 2.45 GHz. The 50 ohm load is the bench's, on RFOUT.
.subckt net SWD VDRAIN RFOUT VSS
* DC feed: 2.8 nH (X = 43.1 ohm), 2.87 ohm. From 3.38 nH (X = 2 R_E of the first cut):
* Pout up about 0.15 dB at 1.3 V drain at ss_hot and tt for about 1 mW more, which the
* further-inductive series branch trades for drain current. Lower feed inductance raises
* the second harmonic: 2.5 nH gave 28 dB rejection at tt (30 dB row), 2.8 nH about 33 dB
LF VDRAIN nf1 2.8n
RF nf1 SWD 2.87
* series C0: 25.5 x 25.5 um (about 1.30 pF, X = 50 ohm); also the DC block. Larger than
* the first cut's 24.59 um: the branch's net reactance rises, the drain current falls;
* 26.5 um and more lower the second-harmonic rejection below 32 dB at tt
XC0 SWD ns1 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
* series L0: 3.889 nH (X = 59.9 ohm), 3.99 ohm
L0 ns1 ns2 3.889n
R0 ns2 ns3 3.99
* L-match to the 50 ohm load: series 1.0 nH (X = 15.4 ohm), 1.03 ohm, and shunt 20 x 20 um
* at RFOUT (about 0.8 pF, X = 81 ohm; the detector adds about 30 fF): 50 ohm seen as
* about 36 - j7 ohm at the series branch (branch net reactance about +3 ohm). From the
* first cut's 26 ohm match (1.54 nH, 24.69 um) this cuts the drain current 9 % at the
* same Pout at ss_hot; 17 um and 0.95 nH lost 0.25 dB at ss_hot
LM ns3 ns4 1.0n
RM ns4 RFOUT 1.03
XCP RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends net
