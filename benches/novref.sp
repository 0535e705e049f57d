* novref: mission mode with the VREF pin left open (review D5). VREF sets the drain clamp's
* reference in both modes (mod.sp: VC = 0.452 VREF + 0.163 VDD); the DAC string's 8.5 kohm
* to VSS pulls an open VREF to about 0 V, and VC then sits near the tap of a 0 V drain. ENV at
* 1.3 V through 1 kohm, the carrier (0/VDD through 50 ohm, 30 ps edges) running for 50 ns.
* Figures: vref_v, the open pin's voltage; vdrain_v, the drain supply's mean over the last
* 10 ns; rfout_pp_v, RFOUT's peak-to-peak there (50 ohm load). A measure that fails leaves
* a sentinel that fails its row.
.include ../design/azodrainpa.sp
.param vdd=1.8 vref=1.3
.param tper={1/2.45e9} tedge=30p tdel=0.1n tend=50n
.csparam tend={tend}

Vdd vdd 0 {vdd}
Vrf rfs 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})
Rrf rfs rfin 50
Venv envs 0 1.3
Renv envs env 1k
* VREF open: only a 1 Gohm leak to VSS, so the node is defined
Rref vref 0 1e9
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

.save v(x1.vdrain) v(rfout) v(vref)
.control
set num_threads=1
tran 20p $&tend 0 20p
* sentinels: a failed measure fails the rows
let vd = 1000
let vpp = 1000
let vr = 1000
let t0 = tend - 10n
meas tran vd avg v(x1.vdrain) from=$&t0 to=$&tend
meas tran vpp pp v(rfout) from=$&t0 to=$&tend
meas tran vr avg v(vref) from=$&t0 to=$&tend
echo "vref_v = $&vr"
echo "vdrain_v = $&vd"
echo "rfout_pp_v = $&vpp"
.endc
.end
