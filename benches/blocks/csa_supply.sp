csa core output shift for a 50 mV vdda step
.include spice/csa_core.sp
.option method=gear reltol=1e-4
.param nph=0 qph=0.1335f vcsa=0.62 dstep=0

* SUPPLIES AND LEVELS
vdda vdda 0 pwl(0 {vdd} 100n {vdd} 101n {vdd+dstep})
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
* rst high 0 to 20 ns, hold opens 2 ns earlier, injection steered to vdump
vrst rst_src 0 pulse(0 {vddh} -1n 1n 1n 20n 200n)
vhold hold_src 0 pulse(0 {vddh} -1n 1n 1n 18n 200n)
vinjb injb_src 0 {vddh}
vinj inj_src 0 0
xrrst rst_src rst 0 rppd w=1u l=2u
xrhold hold_src hold 0 rppd w=1u l=2u
xrinjb injb_src injb 0 rppd w=1u l=2u
xrinjs inj_src inj 0 rppd w=1u l=2u

* SENSOR AND PHOTONS
xcdet det 0 cap_cmim w=8.165u l=8.165u
iph 0 det pulse(0 {nph*qph/5n} 70n 0.5n 0.5n 4.5n 1)

* DUT AND R_IN LOAD
xcore det vcsa out rst hold vinj inj injb vdump ib vdda 0 csa_core
xrin out vfcf 0 rppd w=1u l=57u

.control
set num_threads=1
save v(out) v(xcore.xamp.f1) v(xcore.xamp.f2) v(xcore.xamp.c1) v(xcore.xamp.c2) v(xcore.ref)
tran 0.05n 200n 0 0.1n
meas tran base_mid find v(out) at=130n
meas tran base_end find v(out) at=195n
meas tran f1_base find v(xcore.xamp.f1) at=130n
meas tran f2_base find v(xcore.xamp.f2) at=130n
meas tran ref_base find v(xcore.ref) at=130n
meas tran c1_base find v(xcore.xamp.c1) at=130n
meas tran c2_base find v(xcore.xamp.c2) at=130n
set base_mid_value = $&base_mid
set base_end_value = $&base_end
set f1_base_value = $&f1_base
set f2_base_value = $&f2_base
set ref_base_value = $&ref_base
set c1_base_value = $&c1_base
set c2_base_value = $&c2_base
alterparam dstep = 0.05
reset
tran 0.05n 200n 0 0.1n
meas tran step_mid find v(out) at=130n
meas tran step_end find v(out) at=195n
meas tran f1_step find v(xcore.xamp.f1) at=130n
meas tran f2_step find v(xcore.xamp.f2) at=130n
meas tran ref_step find v(xcore.ref) at=130n
meas tran c1_step find v(xcore.xamp.c1) at=130n
meas tran c2_step find v(xcore.xamp.c2) at=130n
let shift_mid_mv = 1000*(step_mid - $base_mid_value)
let shift_end_mv = 1000*(step_end - $base_end_value)
let f1_move_mv = 1000*(f1_step - $f1_base_value)
let f2_move_mv = 1000*(f2_step - $f2_base_value)
let fold_mismatch_mv = f1_move_mv - f2_move_mv
let ref_move_mv = 1000*(ref_step - $ref_base_value)
let c1_move_mv = 1000*(c1_step - $c1_base_value)
let c2_move_mv = 1000*(c2_step - $c2_base_value)
let drain_mismatch_mv = c1_move_mv - c2_move_mv
echo "shift_30ns_mv = $&shift_mid_mv"
echo "shift_95ns_mv = $&shift_end_mv"
echo "f1_move_mv = $&f1_move_mv"
echo "f2_move_mv = $&f2_move_mv"
echo "fold_mismatch_mv = $&fold_mismatch_mv"
echo "ref_move_mv = $&ref_move_mv"
echo "c1_move_mv = $&c1_move_mv"
echo "c2_move_mv = $&c2_move_mv"
echo "drain_mismatch_mv = $&drain_mismatch_mv"
.endc
.end
