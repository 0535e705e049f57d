* powerup: power-up with the carrier and ENV present (review D3). Every node starts at 0 V
* (uic); VDD ramps from 0 to vdd in tramp while RFIN (0/vdd through 50 ohm, 30 ps edges)
* and ENV (1.3 V through 1 kohm) and VREF (1.3 V through 100 ohm) are present from the start:
* the modulator leaves idle once the guard sees the carrier and the bias block has started,
* through the soft start. Mission mode. Figures over the whole run: vdrain_peak_v, the drain
* supply's peak; vgd_peak_v and vds_peak_v, the switch's peak drain-gate and drain-source
* voltages; vdrain_end_v, the drain at the end. A measure that fails leaves a sentinel that
* fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
.param tper={1/2.45e9} tedge=30p tdel=0.1n tramp=100n tend=500n
.csparam tend={tend}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 1.3
Renv envs env 1k
Vref vrefs 0 {vref}
Rref vrefs vref 100
* Mission mode: TEST low; the sequencer's outputs rest low.
Vtest tests 0 0
Rtest tests test 1k
Vlogic logics 0 0
Rc0 logics code0 50
Rc1 logics code1 50
Rc2 logics code2 50
Rrun logics run 50

X1 vdd 0 rfin env vref test code0 code1 code2 run rfout det vdd azodrainpa
Rload rfout 0 50
Cdet det 0 10p
Rdet det 0 1meg

.save v(vdd) v(x1.swd) v(x1.xcore.swg) v(x1.vdrain) v(x1.idle) v(x1.xmod.bok) v(x1.xmod.vc) v(x1.xmod.pg) v(x1.stop) v(x1.xmod.dg) i(vdd)
.control
set num_threads=1
tran 20p $&tend 0 20p uic
write powerup.raw
* sentinels: a failed measure fails the rows
let vpk = 1000
let vgdpk = 1000
let vdspk = 1000
let vend = -1
let vgd = v(x1.swd) - v(x1.xcore.swg)
meas tran vpk max v(x1.vdrain)
meas tran vgdpk max vgd
meas tran vdspk max v(x1.swd)
meas tran vend find v(x1.vdrain) at=$&tend
echo "vdrain_peak_v = $&vpk"
echo "vgd_peak_v = $&vgdpk"
echo "vds_peak_v = $&vdspk"
echo "vdrain_end_v = $&vend"
.endc
.end
