* sw: class-E switch of azodrainpa.
* The class-E shunt on SWD: the switch's own drain capacitance, off (gate and source at
* 0 V, gate-drain overlap included): 0.93 pF at 0.3 V, 0.83 pF at 1.3 V, 0.76 pF at 3 V
* drain; SWD's drawn wiring (README, the table of extracted capacitance); and the two
* neutralising MIMs in core.sp, 18.5 um (0.69 pF) from NEU and 16 um (0.52 pF) from DRVO,
* both driven from low-impedance nodes (the model bench reads the whole at each corner: the
* Model document). Those MIMs make up the rest of the shunt, so no separate trim MIM is
* drawn (a trim only detuned it further: the output network in net.sp is re-tuned for this
* shunt). Device figures here and the gate-drain figures below: AC at the carrier on this
* schematic device alone, tt, 2026-12-24; MIMs at the kit's typical 2.0 fF/um2 and
* 0.19 fF/um.
.subckt sw SWD SWG VSS
* W 1700 (82 fingers of 20.73 um), L 0.5: Ron(ss_hot, gate 1.65 V) about 3.8 ohm (3.6 ohm
* at W 1800, scaled). The gate with its drawn wiring is the largest single load on VDD
* (about 27 mW at tt at W 1800): W 1700 against 1800 saved 1.8 mW at tt for under 0.01 dB
* of Pout at ss_hot; W 1600 saved 4.0 mW for 0.13 dB, and with drv_last and both MIMs
* scaled to it raised AM-AM at ss_cold to 1.03 dB; W 1500 (scaled the same way) saved about
* 8 mW for 0.6 dB (sweep deck, extracted core, 2026-12-24; the Class E document, "What was
* tried"). At W 1100 the switch saturates near 65 mA and Pout at ss_hot falls below 11 dBm.
* Gate-drain capacitance off: 0.62 pF at 0 V, 0.52 pF at 1.3 V, 0.50 pF at 3 to 4 V drain
* (0.94 pF at -0.3 V): the coupling that core.sp neutralises.
XM1 SWD SWG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1700 l=0.5 nf=82
+ ad=493 as=493 pd=1768 ps=1768
.ends sw
