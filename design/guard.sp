* guard: carrier-loss guard of azodrainpa (review C2), and the modulator's idle. OK is high
* while the carrier runs; it enables the carrier gate in the drawn core (design/gate.sp,
* the NAND of RFIN and OK and its inverter into the driver). Once RFIN has rested high for
* about 6 to 17 ns the guard trips: IDLE rises at once, the modulator's pass device turns
* off and the held feed current drains the drain supply through the switch, still on, to
* 0 V within about 3 to 7 ns; 10 to 22 ns after IDLE, OK falls, so the gate holds the
* driver's input low, the driver leaves SWG low and the switch opens on next to no current
* (opened on the held feed current, 0.2 A at ff_cold, it rang the drain-gate voltage up to
* 5.5 V). TIDLE, test mode with RUN low (the DAC's idle logic), does the same, so the
* detector reads its zero-signal level in the idle window. IDLE falls and OK rises again at
* once when RUN rises, and about 12 to 32 ns after the carrier returns (stopped bench,
* extracted core). STOP rises about 0.65 to 1.3 ns after RFIN stops low (the missing-edge
* detector at the end), for the modulator's stop load.
*
* Detector: the mean of RFIN. R1 from RFIN and R2 to VSS divide it by a = 0.56 onto X, and
* C filters it (about 30 kohm and 0.35 pF: 10 ns, so the 2.45 GHz ripple on X is a few mV).
* With the 50 % carrier X sits at 0.28 VDD; with RFIN held high it rises to 0.56 VDD. The
* threshold is inverter A's switching point, 0.38 to 0.46 VDD over the corners and the
* crossings. R3 from TRIP adds b = 0.025 VDD to X once tripped (hysteresis: no chatter on
* X's ripple as the carrier returns). As a share of time RFIN spends high, the guard trips
* above 0.68 to 0.82 and releases below 0.63 to 0.78 (DC sweep of RFIN, schematic, the
* corners and crossings): the 50 % carrier is at least 0.13 below release and RFIN held
* high at least 0.18 above the trip point. All three resistors are the same res_high_po
* at one width, so the ratios hold over process and temperature.
*
* EN low (ENB high): power-down, taken as a trip: RUNOK falls, IDLE rises at once and OK
* falls after the delay below, so a carrier running when EN falls is stopped as a stop high
* is (the drain discharged through the switch before it opens). Inverter A's pull-down and
* the missing-edge detector's resistor are cut, OKA is held high (TRIP low: nothing flows
* in R3 from VDD) and M low (STOP low), so with RFIN running or held high the guard draws
* only leakage. EN rising releases RUNOK; OK and IDLE follow the carrier as on a return.
.subckt guard VDD VSS RFIN TIDLE OK IDLE STOP EN ENB
*
* Detector divider and filter (res_high_po, 325 ohm/sq, w 0.35: weff about 0.33 um)
* R1 53.6 kohm, RFIN to X: a = R2||R3 / (R1 + R2||R3) = 0.56
XR1 RFIN X VSS sky130_fd_pr__res_high_po w=0.35 l=52.8
* R2 72.3 kohm, X to VSS
XR2 X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=71.6
* R3 1.2 Mohm, TRIP to X: b = R1||R2 / (R3 + R1||R2) = 0.025 (41 mV at 1.65 V, against a
* ripple of a few mV on X)
XR3 TRIP X VSS sky130_fd_pr__res_high_po w=0.35 l=1203
* C 13 x 13 um MIM, 0.35 pF: with 30 kohm a 10 ns filter; 6.3 ns to trip at ff_cold (the
* fastest), 17 ns at ss_hot
XC X VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
*
* Inverter A, X to OKA (high while the carrier runs): N 1 / P 4 at L 0.5. Its switching
* point sets the threshold; at L 1 it spread about as much over the corners but crossed
* so slowly at ss_cold (both devices in weak inversion) that release took 63 ns
XAN OKA X AS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: XAF (W 4 L 0.15, about 1 % of XAN's resistance in its switching range) cuts
* the inverter's pull-down, whose crossing current with X near its threshold (RFIN held
* high) would stay; XAU holds OKA high
XAF AS EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAU OKA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAP OKA X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Inverter B, OKA to TRIP: minimum size, it drives only R3 and the NOR's two gates
XBN TRIP OKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBP TRIP OKA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
*
* RUNOK = NOR of TRIP, TIDLE and ENB: high while the carrier runs, the test sequence is
* not idle and the IP is enabled. N 1 each; P 6 each in series (three in series: about
* the pull-up of a P 2 inverter); static while the carrier runs
XCN1 RUNOK TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 RUNOK TIDLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN3 RUNOK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP3 CE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCP1 CM TRIP CE VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCP2 RUNOK TIDLE CM VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* IDLE = not RUNOK, to the modulator's idle input (a minimum inverter): N 1 / P 2
XEN IDLE RUNOK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEP IDLE RUNOK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* Delay to the gate, on the way off only: once RUNOK falls, D rises through RD onto CD
* and OK falls as D crosses inverter O's switching point; when RUNOK rises the N 1 empties
* CD at once, so OK and the carrier return with IDLE. RD 100 um (about 100 kohm) and CD
* 10 x 10 um (about 0.2 pF): OK falls 10.5, 15.0, 18.9 and 22.1 ns after IDLE rises at
* ff_cold, tt, ss_cold and ss_hot, about three times the drain supply's discharge after
* IDLE (3 ns at ff_cold, 7 ns at ss_hot: feed current under 10 mA) (stopped bench, dev
* runs, extracted core). A longer delay costs nothing but the switch's off-time: with the
* pass device off and the drain at 0 V, the switch on carries no current.
XDP DP RUNOK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD DP D VSS sky130_fd_pr__res_high_po w=0.35 l=100
XDN D RUNOK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD D VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Inverter O, D to OK: N 1 / P 2 for the NAND's OK input (7 um of gate), a static level
* while the carrier runs; D's slow rise through it costs a few ns of crossing current
XON OK D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP OK D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* Missing-edge detector (a carrier stopping low): STOP rises about 0.65 to 1.3 ns after RFIN's
* last fall when the carrier stops low, for the modulator's stop load (mod.sp). XEC, a
* 45 kohm res_high_po from VDD, charges M; every RFIN high empties it through XER. With the
* carrier running M rises by 0.33 to 0.59 V in a low half-period (ss_cold to ff_cold),
* under inverter E1's threshold (about VDD/2); M's time constant (XEC with the 2 x 2 um MIM,
* about 8 fF, and the gates) follows the resistors and MIMs, and E1's threshold VDD, so the
* delay spreads less over the corners than with a PMOS charging device (W 0.42 L 0.5: 0.65
* to 1.84 ns, ss_cold the slowest; at L 2 it switched 2.4 ns after the stop and the drain
* rose to 1.58 V first, stoplow at tt). A low time of about one whole period (a phase step
* of the carrier) brings M near the threshold at ff_cold: the datasheet's limits of use.
* RFIN held high (a stop high) keeps M at VSS: that stop is the slow path above
XEC EH M VSS sky130_fd_pr__res_high_po w=0.35 l=45
* power-down: XEH (W 4, about 0.6 kohm against XEC's 45 kohm) cuts XEC, which would carry
* about 40 uA with the carrier running; XEM holds M at VSS (STOP low) whatever RFIN does
XEH EH ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEM M ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XER M RFIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM M VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* E1: N 1.5 / P 3 (threshold near VDD/2), its output MB on E2's 8.4 um of gate; E2: P 8
* raises STOP through the stop load's coupling MIM in series with DG (about 0.22 pF) and
* its wire in about 0.2 ns. The E1 N 1 / P 2, E2 P 16 / N 8 of a first cut took 0.7 ns from
* M's crossing to STOP at ss_cold. E2's N 0.42 lets STOP fall over several ns as the
* carrier returns: falling at once through E2 N 4 it kicked DG to -0.95 V (ss_cold), past
* what the stop load's diode holds, and put 2.25 V across XMDL's gate and drain
XE1N MB M VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XE1P MB M VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XE2N STOP MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2P STOP MB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends guard
