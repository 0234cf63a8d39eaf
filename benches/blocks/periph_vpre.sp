periph_vpre: vpre and vfcf under the frame's pre-charge load
.option method=gear reltol=1e-4

vsupply vdda 0 {vdd}
vhigh vddh 0 {vddh}

xdut vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias

xlcsa ib_csa ib_csa 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgen gdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrgen gdump 0 0 rppd w=0.5u l=180u
xinj vdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* FCF CAPACITOR, SHORTED IN CYCLE 0 AND CHARGED FROM VPRE IN CYCLE 1
vfsh fshs 0 pulse(0 {vddh} 1n 1n 1n 8n 200n)
vfpre fpres 0 pulse(0 {vddh} 11n 1n 1n 8n 200n)
xrfsh fshs fsh 0 rppd w=0.5u l=2u
xrfpre fpres fpre 0 rppd w=0.5u l=2u
xcfcf top bottom cap_cmim w=43.2u l=43.2u
xshort top fsh bottom 0 sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpretop vpre fpre top 0 sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xprebot sum fpre bottom 0 sg13_hv_nmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* summing-node stand-in at vfcf
xrsum sums sum 0 rppd w=2u l=2u
vsum sums 0 0.5

.control
set num_threads=1
save v(vpre) v(top) v(bottom) v(vfcf) v(vcsa) i(vsupply)
tran 0.2n 2u
let t0 = 1.8u
meas tran vpre_before find v(vpre) at=1.8u
meas tran vpre_end find v(vpre) at=1.82u
meas tran vpre_min min v(vpre) from=1.8u to=2u
meas tran vpre_next find v(vpre) at=2u
meas tran charged find v(top) at=1.8199u
meas tran bottomv find v(bottom) at=1.8199u
let across = charged - bottomv
let droop = (vpre_before - vpre_min)*1000
echo "precharge_across = $&across"
echo "vpre_droop_mv = $&droop"
meas tran supply_avg avg i(vsupply) from=1.6u to=2u
.endc
.end
