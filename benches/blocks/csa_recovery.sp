csa core memory of a 1000-photon frame in the frame after it
.include spice/csa_core.sp
.option method=gear reltol=1e-4
.param nph=0 qph=0.1335f vcsa=0.62

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vfixture vfix 0 {vdd}
vddh vddh 0 {vddh}
vref vcsa_src 0 {vcsa}
xrcsa vcsa_src vcsa 0 rppd w=1u l=4u
xrdump vcsa_src vdump 0 rppd w=1u l=4u
vfcf vfcf 0 0.5

* BIAS
* ib comes from the bias block, whose constant-gm current rises with
* temperature (9.8 uA at typical, 11.4 uA at 1.08 V and 85 C). The block runs
* from its own source, as the periphery's bias rejects vdda. Its other
* current outputs sink into diodes.
xbias bias_vcsa bias_vfcf bias_vpre bias_vdump ib ib_fcf ib_tune ib_dac vfix 0 bias
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* INJECTION DIODE STAND-IN
xminj1 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj2 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj3 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj4 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrinj vinj 0 0 rppd w=0.5u l=200u

* SWITCH DRIVES
* rst high from 170 ns of each frame to 20 ns of the next, as the sequencer
* runs it, hold opens 2 ns earlier, injection steered to vdump
vrst rst_src 0 pulse(0 {vddh} -31n 1n 1n 50n 200n)
vhold hold_src 0 pulse(0 {vddh} -31n 1n 1n 48n 200n)
vinjb injb_src 0 {vddh}
vinj inj_src 0 0
xrrst rst_src rst 0 rppd w=1u l=2u
xrhold hold_src hold 0 rppd w=1u l=2u
xrinjb injb_src injb 0 rppd w=1u l=2u
xrinjs inj_src inj 0 rppd w=1u l=2u

* SENSOR AND PHOTONS
* One pulse at the flip of the first frame only
xcdet det 0 cap_cmim w=8.165u l=8.165u
iph 0 det pulse(0 {nph*qph/5n} 70n 0.5n 0.5n 4.5n 1)

* DUT AND R_IN LOAD
xcore det vcsa out rst hold vinj inj injb vdump ib vdda 0 csa_core
xrin out vfcf 0 rppd w=1u l=57u

.control
set num_threads=1
save v(out) v(xcore.ref) v(xcore.xamp.f1) v(xcore.xamp.f2) v(xcore.xamp.tail)

* RUN A, 1000 PHOTONS THEN NONE
alterparam nph = 1000
reset
tran 0.05n 400n 0 0.1n
let base_a = 1e30
let signal_a = 1e30
let ref_a = 1e30
let f1_frame = 1e30
let f2_frame = 1e30
let f1_reset = 1e30
let f2_reset = 1e30
let tail_reset = 1e30
let out_low = 1e30
meas tran base_a avg v(out) from=220n to=270n
meas tran signal_a avg v(out) from=280n to=330n
meas tran ref_a find v(xcore.ref) at=330n
meas tran f1_frame min v(xcore.xamp.f1) from=20n to=170n
meas tran f2_frame min v(xcore.xamp.f2) from=20n to=170n
meas tran f1_reset min v(xcore.xamp.f1) from=170n to=225n
meas tran f2_reset min v(xcore.xamp.f2) from=170n to=225n
meas tran tail_reset min v(xcore.xamp.tail) from=170n to=225n
meas tran out_low min v(out) from=20n to=400n
let figures_a = vector(9)
let figures_a[0] = base_a
let figures_a[1] = signal_a
let figures_a[2] = ref_a
let figures_a[3] = f1_frame
let figures_a[4] = f2_frame
let figures_a[5] = f1_reset
let figures_a[6] = f2_reset
let figures_a[7] = tail_reset
let figures_a[8] = out_low
set run_a = $curplot

* RUN B, NO PHOTONS
alterparam nph = 0
reset
tran 0.05n 400n 0 0.1n
let base_b = 1e30
let signal_b = 1e30
let ref_b = 1e30
let f1_rest = 1e30
let f2_rest = 1e30
let tail_rest = 1e30
meas tran base_b avg v(out) from=220n to=270n
meas tran signal_b avg v(out) from=280n to=330n
meas tran ref_b find v(xcore.ref) at=330n
meas tran f1_rest find v(xcore.xamp.f1) at=269n
meas tran f2_rest find v(xcore.xamp.f2) at=269n
meas tran tail_rest find v(xcore.xamp.tail) at=269n

* FIGURES
* A measure that fails keeps its 1e30 start value and is counted.
let figures = {$run_a}.figures_a
let failures = length(figures)*mean(figures gt 1e29) + (base_b gt 1e29) + (signal_b gt 1e29) + (ref_b gt 1e29)
let failures = failures + (f1_rest gt 1e29) + (f2_rest gt 1e29) + (tail_rest gt 1e29)
let memory_mv = 1.2*((figures[1] - figures[0]) - (signal_b - base_b))*1000
let ref_move_mv = (figures[2] - ref_b)*1000
let f1_frame_min_v = figures[3]
let f2_frame_min_v = figures[4]
let f1_reset_min_v = figures[5]
let f2_reset_min_v = figures[6]
let tail_reset_min_v = figures[7]
let out_min_v = figures[8]
echo "meas_failures = $&failures"
echo "memory_mv = $&memory_mv"
echo "ref_move_mv = $&ref_move_mv"
echo "f1_rest_v = $&f1_rest"
echo "f2_rest_v = $&f2_rest"
echo "f1_frame_min_v = $&f1_frame_min_v"
echo "f2_frame_min_v = $&f2_frame_min_v"
echo "f1_reset_min_v = $&f1_reset_min_v"
echo "f2_reset_min_v = $&f2_reset_min_v"
echo "tail_rest_v = $&tail_rest"
echo "tail_reset_min_v = $&tail_reset_min_v"
echo "out_min_v = $&out_min_v"
.endc
.end
