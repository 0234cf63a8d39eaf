periph_psrr: supply rejection of the reference string
.option method=gear reltol=1e-4

vsupply vdda 0 dc {vdd} ac 1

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
.endc
.end
