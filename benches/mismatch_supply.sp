rimpix mismatch_supply: cancellation of a 50 mV vdda step between the CSA input and its held node
* The CSA core with the periphery's bias and R_in runs one frame twice, with and without a vdda step at the
* flip (75 ns), and prints what the FCF's windows read of the difference: 1.2 x the signal-window mean less
* the baseline-window mean of the CSA output. R_in returns its current into a 0.5 V virtual ground that
* stands for the FCF's summing node, so the row holds the CSA's own part of the supply step.
.include benches/lib/vtune.sp
.param dstep=0
.include spice/csa_core.sp

* SUPPLIES AND PERIPHERY
vdda vdda 0 pwl(0 {vdd} 75n {vdd} 76n {vdd+dstep})
vddh vddh 0 {vddh}
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xload_fcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdac 0 0 0 0 0 0 0 0 vinj ib_dac vdda 0 inj_dac
vtune vtune 0 {vtune_set}

* SWITCH DRIVES
* rst from 170 ns of the frame before to 20 ns, hold opening 2 ns earlier, injection steered to vdump
vrst rst_src 0 pulse(0 {vddh} -31n 1n 1n 50n 200n)
vhold hold_src 0 pulse(0 {vddh} -31n 1n 1n 48n 200n)
vinjb injb_src 0 {vddh}
vinj inj_src 0 0
xrrst rst_src rst 0 rppd w=1u l=2u
xrhold hold_src hold 0 rppd w=1u l=2u
xrinjb injb_src injb 0 rppd w=1u l=2u
xrinjs inj_src inj 0 rppd w=1u l=2u

* CORE, SENSOR AND R_IN
xsensor det 0 cap_cmim w=8.165u l=8.165u
xcore det vcsa csa_out rst hold vinj inj injb vdump ib_csa vdda 0 csa_core
.nodeset v(det)=0.62 v(csa_out)=0.62
xrin csa_out sum vtune vddh 0 rin
vvirtual sum 0 0.5

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(csa_out)
tran 0.05n 200n 0 0.1n
meas tran base_quiet avg v(csa_out) from=20n to=70n
meas tran signal_quiet avg v(csa_out) from=80n to=130n
set base_quiet_value = $&base_quiet
set signal_quiet_value = $&signal_quiet
alterparam dstep = 0.05
reset
tran 0.05n 200n 0 0.1n
meas tran base_stepped avg v(csa_out) from=20n to=70n
meas tran signal_stepped avg v(csa_out) from=80n to=130n
let read_mv = 1000*(1.2*(signal_stepped - $signal_quiet_value) - (base_stepped - $base_quiet_value))
let output_shift_mv = abs(read_mv)
echo "read_mv = $&read_mv"
echo "output_shift_mv = $&output_shift_mv"
.endc
.end
