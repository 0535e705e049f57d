* bias: constant-gm (beta-multiplier) reference with start-up, mirrored out.
* IBOTA and IBDET are NMOS mirror drains; each sinks 10 uA out of the block it feeds.
* Core: MN1 (1 unit, diode) and MN2 (4 units, source resistor RS): gm(MN1) = 1/RS,
* so the OTA's gm tracks the nulling and divider resistors of the same poly (R9).
* EN low (ENB high): power-down. The start-up device is cut, NP is held at VDD and NB and
* NX at VSS, so no branch conducts, and both outputs are pulled to VDD, which holds every
* PMOS mirror fed from them (the modulator's, the OTA's, the clamp's, the detector's) off.
* EN rising lets the start-up run as at power-up.
.subckt bias VDD VSS IBOTA IBDET EN ENB
* PMOS mirror of the core, L 2 for output resistance: 10 uA a branch
XMP3 NP NP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP4 NB NP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* MN1 diode, W 4 L 2: moderate inversion at 10 uA
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* MN2: four units, drawn separately (K = 4 sets gm(MN1) = 1/RS)
XMN2A NP NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMN2B NP NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMN2C NP NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMN2D NP NB NS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* RS: res_high_po w 1, sets 10 uA at tt
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=25.5
* Start-up: MS2 (long, always on, about 1 uA) pulls NX high while NB is low; MS1 then pulls NP low
* and the core conducts. Once NB rises MS3 pulls NX to VSS and MS1 is off.
* MS2's gate is ENB (VSS while enabled): off in power-down, where its 1 uA would be the
* largest current left
XMS2 NX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 NX NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMS1 NP NX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Outputs: 1:1 copies of MN1, 10 uA each
XMO1 IBOTA NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMO2 IBDET NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Power-down holds, minimum devices (static nodes; a few fF on the core's nodes):
* NX and NB to VSS, NP to VDD
XMPX NX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN NP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the outputs to VDD: each output's mirror diode (OTA, detector) then carries nothing
XMPO IBOTA EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPD IBDET EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
