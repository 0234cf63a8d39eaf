csa core input and held node capacitances at rest
.include spice/csa_core.sp
.option reltol=1e-4
.param vcsa=0.62 acdet=1 acref=0

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vfixture vfix 0 {vdd}
vddh vddh 0 {vddh}
vref vcsa 0 {vcsa}
vdump vdump 0 {vcsa}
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

* SWITCHES AS IN THE FRAME
* Reset and hold open, injection steered to vdump
vrst rst 0 0
vhold hold 0 0
vinjb injb 0 {vddh}
vinj inj 0 0

* DUT, SENSOR AND R_IN LOAD
xcdet det 0 cap_cmim w=8.165u l=8.165u
xcore det vcsa out rst hold vinj inj injb vdump ib vdda 0 csa_core
xrin out vfcf 0 rppd w=1u l=57u

* DC PATHS
* The 1 GOhm paths only set the operating point of the two floating nodes: det
* through the amplifier's own loop, the held node at vcsa.
rdcdet det out 1g
rdcref xcore.ref vcsa 1g

* AC DRIVES AND GROUNDS
* Each input is driven alone while every node across its capacitances (out,
* the other input, both folding nodes and the tail) is held at AC ground, so
* the current into it is its total capacitance at the operating point.
vdrive_det drive_det 0 dc 0 ac {acdet}
cdrive_det drive_det det 1
vdrive_ref drive_ref 0 dc 0 ac {acref}
cdrive_ref drive_ref xcore.ref 1
cground_out out 0 1
cground_f1 xcore.xamp.f1 0 1
cground_f2 xcore.xamp.f2 0 1
cground_tail xcore.xamp.tail 0 1

.control
set num_threads=1
let fmeas = 1e6

* INPUT NODE
alterparam acdet = 1
alterparam acref = 0
reset
ac lin 1 1meg 1meg
let c_in = abs(imag(i(vdrive_det)))/(2*pi*fmeas)
let c_in_ff = 1e15*c_in
set in_plot = $curplot

* HELD NODE
alterparam acdet = 0
alterparam acref = 1
reset
ac lin 1 1meg 1meg
let c_hold = abs(imag(i(vdrive_ref)))/(2*pi*fmeas)
let c_hold_ff = 1e15*c_hold

let c_in_ff = {$in_plot}.c_in_ff
let mismatch_pct = 100*(c_hold_ff - c_in_ff)/c_in_ff
echo "c_in_ff = $&c_in_ff"
echo "c_hold_ff = $&c_hold_ff"
echo "hold_mismatch_pct = $&mismatch_pct"
.endc
.end
