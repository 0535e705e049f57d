* azodrainpa: 2.45 GHz drain-modulated class-E power amplifier, top level.
* Blocks: bias (constant gm), dac (test DAC and DAC/ENV/idle mux), mod (supply modulator),
* guard (carrier-loss guard), core (the drawn unit: carrier gate, driver chain, last driver
* stage, switch, neutralisers, detector) and net (finite DC feed, series L0-C0, L-match). The sequencer's outputs CODE0..2 and RUN enter
* through kit buffers, as they would from the synthesised logic; TEST is a static pin.
* Ports: VDD VSS supply; RFIN carrier in; ENV mission envelope; VREF 1.3 V reference of the
* DAC string and of the modulator's drain clamp (needed in both modes);
* TEST mode (1: DAC drives the modulator); CODE0..2 RUN from the sequencer;
* RFOUT 50 ohm output; DET detector DC output; EN enable (high: on; low: power-down, every
* block off, the drain supply and RFOUT at 0 V, the switch gate low).
.include core.sp
.include guard.sp
.include gate.sp
.include drv.sp
.include mod.sp
.include net.sp
.include bias.sp
.include dac.sp
.include drv_last.sp
.include sw.sp
.include det.sp
.include ota.sp
.include detout.sp
.subckt azodrainpa VDD VSS RFIN ENV VREF TEST CODE0 CODE1 CODE2 RUN RFOUT DET EN
* Logic into the analog blocks: buf_2, the usual drive of a synthesised output; the
* buffered nets are c0b, c1b, c2b and runb.
Xbc0 CODE0 VSS VSS VDD VDD c0b sky130_fd_sc_hd__buf_2
Xbc1 CODE1 VSS VSS VDD VDD c1b sky130_fd_sc_hd__buf_2
Xbc2 CODE2 VSS VSS VDD VDD c2b sky130_fd_sc_hd__buf_2
Xbrun RUN VSS VSS VDD VDD runb sky130_fd_sc_hd__buf_2
* EN through a kit buffer (eni) and a kit inverter (enb): the power-down nets of the
* blocks, static levels
Xben EN VSS VSS VDD VDD eni sky130_fd_sc_hd__buf_2
Xbenb EN VSS VSS VDD VDD enb sky130_fd_sc_hd__inv_2
Xbias VDD VSS ibota ibdet eni enb bias
* tidle: test mode with RUN low (the DAC's idle logic); it reaches the modulator's idle
* input through the guard, with the carrier-loss trip (C2)
Xdac VDD VSS VREF ENV c0b c1b c2b TEST runb vin tidle eni dac
* FB: tied to VDRAIN at the modulator's output; no sense line of its own to the feed inductor
* is drawn yet (the review table's E1).
Xmod VDD VSS vin idle VDRAIN VDRAIN ibota VREF stop eni enb mod
* Carrier-loss guard (C2): a carrier stopped high, or tidle, idles the modulator at once
* (idle) and, after a delay, takes ok low, which holds the driver's input low in the core's
* carrier gate, so the switch opens once the drain supply has discharged through it.
Xgrd VDD VSS RFIN tidle ok idle stop eni enb guard
Xcore VDD VSS RFIN ok SWD RFOUT ibdet detc core
* the detector's output switch: open in power-down (the core's native follower would feed
* the tester's load)
Xdo VDD VSS detc DET eni enb detout
Xnet SWD VDRAIN RFOUT VSS net
* Estimated wiring of the undrawn top level: VDRAIN runs from the modulator to the feed
* inductor (about 300 um of wide metal), RFOUT from the match to the pad.
Cwvdrain VDRAIN VSS 60f
Cwrfout RFOUT VSS 40f
* The nets between the schematic blocks (or the pads) and the drawn core, at about 0.25 fF
* per um of wire: the core's own OK run (10 um of met2, 8 um of met3 strap) extracts at
* 4.3 fF (Magic, layout script as committed, 2026-12-24). Lengths are estimates of the
* undrawn top level: RFIN from its pad past the guard's divider into the core, about
* 120 um (30 fF); OK from the guard into the core, about 40 um (10 fF); IBDET from the
* bias block, about 80 um (20 fF); DET to its pad, about 80 um (20 fF). SWD's run to the
* feed inductor and C0 has no estimate here: the network was tuned on the extracted core
* without one.
Cwrfin RFIN VSS 30f
Cwok ok VSS 10f
Cwstop stop VSS 20f
Cwibdet ibdet VSS 20f
Cwdet DET VSS 20f
.ends
