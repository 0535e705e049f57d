* detout: the detector's output switch, between the drawn core's DET and the DET pin.
* In power-down (EN low) the detector's bias is off, but its native devices conduct at
* 0 V of gate drive: the hold node and the follower's gate rise to about 0.74 V (tt), and
* the native follower would feed the tester's 1 Mohm from VDD (0.78 uA at tt, the most of
* the IP's power-down current there; pdown bench, extracted core, 2026-12-24). Open, the
* follower's source rises until it cuts itself off, and the pin rests at the tester's level.
* While enabled the switch carries only the tester's current (about 1 uA) and the tester's
* 10 pF. DET spans 0.37 to 1.3 V, mid-rail at 1.65 V: the test DAC's tap gate (lvt, design/
* dac.sp: at most 470 ohm at ss_cold, 1.65 V, worst near 0.9 V) at twice its width, so at
* most about 0.24 kohm, 2.4 ns with the 10 pF. A first cut with standard-Vt devices (N 20 /
* P 40 L 0.15) all but turned off mid-rail at ss_cold: the staircase's codes 4 to 7 had not
* settled within their 80 ns (det_settled 9.8 mV against 1; clean-clone CI run,
* 2026-12-24).
* Ports: VDD VSS supplies; A the core's DET; Y the pin; EN high closes it, ENB its complement.
.subckt detout VDD VSS A Y EN ENB
* nfet lvt W 32 (8 fingers) L 0.15, pfet lvt W 96 (16 fingers) L 0.35 (the lvt pfet's least
* length)
XN A EN Y VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XP A ENB Y VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
.ends detout
