* sw: class-E switch of azodrainpa.
* The class-E shunt is the switch's own drain capacitance (off, gate-drain overlap
* included: 1.31 pF at 0.3 V, 1.20 pF at 1.3 V, 1.13 pF at 3 V drain, tt) with the SWD
* wire (40 fF, in core) and the two neutralising MIMs in core (0.72 pF from NEU and 0.39 pF
* from DRVO, both low-impedance driven nodes): about 2.4 pF at 1.3 V. Those MIMs make up the
* rest of the shunt, so no separate trim MIM is drawn (a trim only detuned it further: the
* output network in net.sp is re-tuned for this shunt).
.subckt sw SWD SWG VSS
* W 1800 (82 fingers of 21.95 um), L 0.5: Ron(ss_hot, gate 1.65 V) = 3.6 ohm, and the
* switch stays near its linear region up to the class-E peak current (about 2.7 Idc =
* 100 mA at ss_hot: 72 mA at 0.35 V, 87 mA at 0.5 V, 109 mA at 1.1 V). At W 1100 the
* switch saturates near 65 mA and Pout at ss_hot falls below 11 dBm.
* Gate-drain capacitance off, 0.54-0.62 pF over 0 to 4 V drain (0.91 pF at -0.3 V): the
* coupling that core.sp neutralises.
XM1 SWD SWG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1800 l=0.5 nf=82
+ ad=522 as=522 pd=1868 ps=1868
.ends sw
