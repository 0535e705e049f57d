* top: the whole circuit with the sequencer in d_cosim; reset released, three 80 ns steps
* Test mode (TEST high). RSTN rises at 30 ns; TCLK (12.5 MHz, 1 ns edges) rises at 40 ns and
* every 80 ns after. The two-flop reset release takes the rises at 40 and 120 ns, run rises
* at 200 ns with code 0 (the window 120-200 ns is the idle reference), then codes 1 and 2.
* The sequencer's outputs reach the IP's CODE and RUN pins through XSPICE bridges (10 ps) and
* enter it through kit buffers. Figures from benches/measure.py top (its last 10 ns a step).
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n

Vdd vdd 0 {vdd}
* Carrier: 0/VDD square wave, 50 %, 30 ps edges, through 50 ohm.
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 0
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
Vtest tests 0 {vdd}
Rtest tests test 1k
* Tester clock and reset through 50 ohm, 1 ns edges.
Vclk clks 0 pulse(0 {vdd} 39.5n 1n 1n 39n 80n)
Rclk clks tclk 50
Vrst rsts 0 pwl(0 0 30n 0 31n {vdd})
Rrst rsts rstn 50
Ctclk tclk 0 5f
Crstn rstn 0 5f

* Sequencer: in = {rstn, tclk}, out = {done, run, code[2:0]}; ngspice lists a vector MSB first.
aadc [rstn tclk] [drst dclk] seqin
.model seqin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [drst dclk] [ddone drun dc2 dc1 dc0] seqlogic
.model seqlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"] delay=10p
adac [dc0 dc1 dc2 drun] [code0 code1 code2 run] seqout
.model seqout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det vdd azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.option interp
.save v(x1.vdrain) v(det) v(x1.runb) v(x1.c0b) v(x1.c1b) v(x1.c2b)
.control
set num_threads=1
* Step at most 8 ps, 51 points a carrier period: against 5 ps it moves each step's error by
* under 0.02 mV and each DET rise by under 0.1 mV at tt (signoff sim of top, extracted core,
* 2026-12-24), as the det bench's step does at every corner, in about a quarter less time.
tran 20p 445n 0 8p
let vdrain = v(x1.vdrain)
let det = v(det)
let run = v(x1.runb)
let code0 = v(x1.c0b)
let code1 = v(x1.c1b)
let code2 = v(x1.c2b)
set wr_singlescale
set wr_vecnames
wrdata top.dat vdrain det run code0 code1 code2
meas tran vdrain_end_v avg v(x1.vdrain) from=435n to=445n
meas tran det_end_v avg v(det) from=435n to=445n
.endc
.end
