dac_taps: test DAC alone, tap voltages and Thevenin resistance at VIN for each code
* TEST = 1, RUN = 1; VREF from {vref} through 100 ohm; codes from logic sources through
* 100 ohm with 1 ns edges, one code each 100 ns window. In each window VIN is read
* unloaded at 45 ns, then a 10 uA test current is drawn from VIN (from 50 ns, 1 ns edge)
* and VIN is read again at 95 ns: rth = (v_unloaded - v_loaded) / 10 uA. istring: the
* VREF source's current (code 0).
vvdd vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 100
venv env_src 0 0.65
renv env_src env 1k
vtest test_src 0 {vdd}
rtest test_src test 100
vrun run_src 0 {vdd}
rrun run_src run 100
* code bits: code n in window n (0..7); C0 toggles every window, C1 every 2, C2 every 4
vc0 c0_src 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd})
rc0 c0_src c0 100
vc1 c1_src 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd})
rc1 c1_src c1 100
vc2 c2_src 0 pwl(0 0 400n 0 401n {vdd})
rc2 c2_src c2 100
* test current: 10 uA drawn from VIN in the second half of each window
itest vin 0 pwl(0 0 50n 0 51n 10u 98n 10u 99n 0 150n 0 151n 10u 198n 10u 199n 0 250n 0 251n 10u 298n 10u 299n 0 350n 0 351n 10u 398n 10u 399n 0 450n 0 451n 10u 498n 10u 499n 0 550n 0 551n 10u 598n 10u 599n 0 650n 0 651n 10u 698n 10u 699n 0 750n 0 751n 10u 798n 10u 799n 0)
xdut vdd 0 vref env c0 c1 c2 test run vin idle vdd dac
.control
set num_threads=1
save v(vin) i(vvref)
tran 0.1n 800n
* a failed measure keeps its sentinel: va 1 kV and vb -1 kV make that tap read 200 Mohm
let va0 = 1000
let vb0 = -1000
let va1 = 1000
let vb1 = -1000
let va2 = 1000
let vb2 = -1000
let va3 = 1000
let vb3 = -1000
let va4 = 1000
let vb4 = -1000
let va5 = 1000
let vb5 = -1000
let va6 = 1000
let vb6 = -1000
let va7 = 1000
let vb7 = -1000
meas tran va0 find v(vin) at=45n
meas tran vb0 find v(vin) at=95n
meas tran va1 find v(vin) at=145n
meas tran vb1 find v(vin) at=195n
meas tran va2 find v(vin) at=245n
meas tran vb2 find v(vin) at=295n
meas tran va3 find v(vin) at=345n
meas tran vb3 find v(vin) at=395n
meas tran va4 find v(vin) at=445n
meas tran vb4 find v(vin) at=495n
meas tran va5 find v(vin) at=545n
meas tran vb5 find v(vin) at=595n
meas tran va6 find v(vin) at=645n
meas tran vb6 find v(vin) at=695n
meas tran va7 find v(vin) at=745n
meas tran vb7 find v(vin) at=795n
meas tran istr find i(vvref) at=45n
let rmax = 0
let rth0 = (va0 - vb0) / 10u
if rth0 > rmax
  let rmax = rth0
end
let rth1 = (va1 - vb1) / 10u
if rth1 > rmax
  let rmax = rth1
end
let rth2 = (va2 - vb2) / 10u
if rth2 > rmax
  let rmax = rth2
end
let rth3 = (va3 - vb3) / 10u
if rth3 > rmax
  let rmax = rth3
end
let rth4 = (va4 - vb4) / 10u
if rth4 > rmax
  let rmax = rth4
end
let rth5 = (va5 - vb5) / 10u
if rth5 > rmax
  let rmax = rth5
end
let rth6 = (va6 - vb6) / 10u
if rth6 > rmax
  let rmax = rth6
end
let rth7 = (va7 - vb7) / 10u
if rth7 > rmax
  let rmax = rth7
end
echo "vtap0_v = $&va0"
echo "vtap1_v = $&va1"
echo "vtap2_v = $&va2"
echo "vtap3_v = $&va3"
echo "vtap4_v = $&va4"
echo "vtap5_v = $&va5"
echo "vtap6_v = $&va6"
echo "vtap7_v = $&va7"
echo "rth0_ohm = $&rth0"
echo "rth1_ohm = $&rth1"
echo "rth2_ohm = $&rth2"
echo "rth3_ohm = $&rth3"
echo "rth4_ohm = $&rth4"
echo "rth5_ohm = $&rth5"
echo "rth6_ohm = $&rth6"
echo "rth7_ohm = $&rth7"
let istr_ua = -istr * 1e6
echo "rth_max_ohm = $&rmax"
echo "istring_ua = $&istr_ua"
.endc
.end
