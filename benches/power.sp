rimpix power: both supplies over two frames, injecting at code 128 in every frame
.param code=128
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases_test.sp

* PHOTONS AT THE FLIP
iph2 0 det pulse(0 {100*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vdda) i(vddh) vdda_source vddh_source
tran 1n 610n
linearize
wrdata supply_current.dat i(vdda) i(vddh)
meas tran vdd_v find v(vdda_source) at=300n
meas tran vddh_v find v(vddh_source) at=300n
echo window_start = 210e-9
echo window_stop = 610e-9
.endc
.end
