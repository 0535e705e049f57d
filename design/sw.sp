* sw: class-E switch of azodrainpa.
* The class-E shunt is the switch's own drain capacitance (off, gate-drain overlap
* included, scaled to W 1700: about 1.24 pF at 0.3 V, 1.13 pF at 1.3 V, 1.07 pF at 3 V drain,
* tt) with the drawn SWD wiring and the two neutralising MIMs in core (0.68 pF from NEU and
* 0.51 pF from DRVO, both low-impedance driven nodes). Those MIMs make up the
* rest of the shunt, so no separate trim MIM is drawn (a trim only detuned it further: the
* output network in net.sp is re-tuned for this shunt).
.subckt sw SWD SWG VSS
* W 1700 (82 fingers of 20.73 um), L 0.5: Ron(ss_hot, gate 1.65 V) about 3.8 ohm (3.6 ohm
* at W 1800, scaled). The gate with its drawn wiring is the largest single load on VDD
* (about 27 mW at tt at W 1800): W 1700 against 1800 saved 1.8 mW at tt for under 0.01 dB
* of Pout at ss_hot; W 1600 saved 4.0 mW for 0.13 dB, and with drv_last and both MIMs
* scaled to it raised AM-AM at ss_cold to 1.03 dB; W 1500 (scaled the same way) saved about
* 8 mW for 0.6 dB (sweep deck, extracted core, 2026-12-24; the Class E document, "What was
* tried"). At W 1100 the switch saturates near 65 mA and Pout at ss_hot falls below 11 dBm.
* Gate-drain capacitance off, about 0.51-0.59 pF over 0 to 4 V drain: the coupling that
* core.sp neutralises.
XM1 SWD SWG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1700 l=0.5 nf=82
+ ad=493 as=493 pd=1768 ps=1768
.ends sw
