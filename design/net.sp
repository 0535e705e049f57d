* net: output network of azodrainpa (lumped, outside the drawn core).
* Finite-DC-feed class-E, R_E = 26 ohm at the drain, feed reactance 2 R_E, loaded Q 2.5.
* State-equation solution for an ideal switch at 50 % duty: KC = 0.467, KX = 0.674,
* KP = Pout R_E / Vd^2 = 0.935 (infinite choke: 0.184, 1.153, 0.577). The series branch is
* then set with the real switch, driver and neutralisers (shunt about 2.4 pF, see sw.sp).
* R_E 26 rather than 18 ohm: at 18 ohm the drain current at tt takes the total supply
* power far past the 120 mW limit.
* Every inductor is an ideal L with its series R = w L / 15 (Q 15, at DC too);
* w = 2 pi 2.45 GHz. The 50 ohm load is the bench's, on RFOUT.
.subckt net SWD VDRAIN RFOUT VSS
* DC feed: X = 2 R_E = 52.0 ohm -> 3.378 nH, 3.47 ohm
LF VDRAIN nf1 3.378n
RF nf1 SWD 3.47
* series C0: 24.59 x 24.59 um (1.21 pF, X = 53.7 ohm); also the DC block
XC0 SWD ns1 sky130_fd_pr__cap_mim_m3_1 w=24.59 l=24.59
* series L0: 3.889 nH (X = 59.9 ohm), 3.99 ohm. C0 and L0 re-tuned together for the
* neutralised switch (shunt about 2.4 pF): net series reactance 6.2 ohm, against 1.5 ohm
* before neutralisation: 0.1 dB more Pout and 1 mW less supply power at tt
L0 ns1 ns2 3.889n
R0 ns2 ns3 3.99
* low-pass L-match 26 -> 50 ohm, Q 0.961: series X = 25.0 ohm -> 1.623 nH; drawn 5 % lower,
* 1.542 nH, 1.59 ohm: the slightly lower load keeps Pout(ss_hot) at 11 dBm with the
* neutralisers' shunt, for 0.6 mW more supply power at tt
LM ns3 ns4 1.542n
RM ns4 RFOUT 1.59
* shunt at RFOUT: X = 52.0 ohm -> 1.249 pF, less the detector's load on RFOUT (about
* 30 fF): 1.219 pF (24.69 x 24.69 um)
XCP RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69
.ends net
