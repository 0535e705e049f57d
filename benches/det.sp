* det: test mode; an idle window, then codes 0..7 from bench sources through the IP's kit
* buffers, 80 ns each, with the carrier on; DET into the tester's 10 pF and 1 Mohm.
* Windows: idle 20-100 ns (RUN low), code k from 100 + 80 k ns. benches/measure.py det reads
* DET at each window's end: v0 (idle) .. v8 (code 7), min_step_mv the least of the eight
* rises (negative if one falls), settle_mv DET's largest change over a window's last 10 ns.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
* tdel: the carrier starts 0.1 ns late, so that its edges never meet the bench's own
* breakpoints, which lie on a 20 ns grid (49 whole carrier periods).
.param tper={1/2.45e9} tedge=30p tdel=0.1n

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 0
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
Vtest tests 0 {vdd}
Rtest tests test 1k
* Code bits and RUN: 1 ns edges through 50 ohm, as a counter's outputs: RUN rises at 100 ns
* with code 0, the code counts up every 80 ns (C0 toggles every 80 ns from 180 ns, C1 every
* 160 ns from 260 ns, C2 rises at 420 ns).
Vrun runs 0 pulse(0 {vdd} 100n 1n 1n 1u 2u)
Rrun runs run 50
Vc0 c0s 0 pulse(0 {vdd} 180n 1n 1n 79n 160n)
Rc0 c0s code0 50
Vc1 c1s 0 pulse(0 {vdd} 260n 1n 1n 159n 320n)
Rc1 c1s code1 50
Vc2 c2s 0 pulse(0 {vdd} 420n 1n 1n 1u 2u)
Rc2 c2s code2 50

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det vdd azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.option interp
.save v(det) v(x1.vdrain)
.control
set num_threads=1
* Step at most 12 ps, 34 points a carrier period: against 8 ps it moves min_step_mv by
* under 0.06 mV, settle_mv by under 0.03 mV and each level v0..v8 by under 1 mV at ss_hot
* and ff_cold (signoff sim of det, nominal devices, extracted core, 2026-12-24; 8 ps moved
* them by under 0.1, 0.03 and 1.3 mV against 5 ps at each corner), and cuts the run by 7
* to 20 %. The windows stay 80 ns: at ss_hot DET is still 1.8 mV from its final value 60 ns
* into the code-0 window.
tran 20p 740n 0 12p
let det = v(det)
let vdrain = v(x1.vdrain)
set wr_singlescale
set wr_vecnames
wrdata det.dat det vdrain
meas tran vdrain_idle_v avg v(x1.vdrain) from=90n to=100n
meas tran vdrain_code7_v avg v(x1.vdrain) from=730n to=740n
.endc
.end
