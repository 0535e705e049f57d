* detout: the detector's output switch, between the drawn core's DET and the DET pin.
* In power-down (EN low) the detector's bias is off, but its native devices conduct at
* 0 V of gate drive: the hold node and the follower's gate rise to about 0.74 V (tt), and
* the native follower would feed the tester's 1 Mohm from VDD (0.78 uA at tt, the most of
* the IP's power-down current there; pdown bench, extracted core, 2026-12-24). Open, the
* follower's source rises until it cuts itself off, and the pin rests at the tester's level.
* While enabled the switch carries only the tester's current (about 1 uA): a transmission
* gate of about 0.1 to 0.2 kohm over DET's 0.4 to 1.3 V at 1.65 V (ss_cold), 2 ns at most
* with the tester's 10 pF, against DET's 26 ns settling, and 0.2 mV of drop at most.
* Ports: VDD VSS supplies; A the core's DET; Y the pin; EN high closes it, ENB its complement.
.subckt detout VDD VSS A Y EN ENB
* N 20 / P 40 L 0.15: the N carries the low levels (0.4 V), the P the high ones (1.3 V)
XN A EN Y VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.45 ps=32.2
XP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.4
.ends detout
