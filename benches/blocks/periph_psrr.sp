periph_psrr: supply rejection of the reference string
.option method=gear reltol=1e-4

vsupply vdda vstep dc {vdd} ac 1
vstep vstep 0 pwl(0 0 2u 0 2.001u 0.05)

xdut vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias

xlcsa ib_csa ib_csa 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgen gdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrgen gdump 0 0 rppd w=0.5u l=180u
xinj vdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
op
set vtop = $&v(xdut.vpretap)
set vsup = $&v(vdda)
ac dec 10 10 100meg
* relative change of the string current against the relative change of vdda
let rel = mag(v(xdut.vpretap))/$vtop*$vsup
let db = -20*log10(rel)
meas ac string_psrr_1k_db find db at=1k
let dbmin = vecmin(db)
echo "string_psrr_min_db = $&dbmin"
let vc = -20*log10(mag(v(vcsa)))
meas ac vcsa_rejection_1k_db find vc at=1k
let vcmin = vecmin(vc)
echo "vcsa_rejection_min_db = $&vcmin"
let vf = -20*log10(mag(v(vfcf)))
let vfmin = vecmin(vf)
echo "vfcf_rejection_min_db = $&vfmin"

* 50 MV STEP OF VDDA, 1 NS EDGE
* The moves are read over one frame after the step, against the level just before it.
save vfcf vpre vcsa xdut.vfcftap xdut.vcsatap xdut.vpretap xdut.pref
tran 0.5n 2.4u
meas tran vfcf_before find v(vfcf) at=1.999u
meas tran vpre_before find v(vpre) at=1.999u
meas tran vcsa_before find v(vcsa) at=1.999u
meas tran tap_before find v(xdut.vfcftap) at=1.999u
meas tran vfcf_high max v(vfcf) from=2u to=2.2u
meas tran vfcf_low min v(vfcf) from=2u to=2.2u
meas tran vpre_high max v(vpre) from=2u to=2.2u
meas tran vpre_low min v(vpre) from=2u to=2.2u
meas tran vcsa_high max v(vcsa) from=2u to=2.2u
meas tran vcsa_low min v(vcsa) from=2u to=2.2u
meas tran tap_high max v(xdut.vfcftap) from=2u to=2.2u
meas tran tap_low min v(xdut.vfcftap) from=2u to=2.2u
let vfcf_move = 1e6*max(abs(vfcf_high - vfcf_before), abs(vfcf_low - vfcf_before))
let vpre_move = 1e6*max(abs(vpre_high - vpre_before), abs(vpre_low - vpre_before))
let vcsa_move = 1e6*max(abs(vcsa_high - vcsa_before), abs(vcsa_low - vcsa_before))
let tap_move = 1e6*max(abs(tap_high - tap_before), abs(tap_low - tap_before))
echo "vfcf_step_move_uv = $&vfcf_move"
echo "vpre_step_move_uv = $&vpre_move"
echo "vcsa_step_move_uv = $&vcsa_move"
echo "vfcf_tap_step_move_uv = $&tap_move"
wrdata psrr_step.dat v(vfcf) v(vpre) v(vcsa) v(xdut.vfcftap) v(xdut.vcsatap) v(xdut.vpretap) v(xdut.pref)
.endc
.end
