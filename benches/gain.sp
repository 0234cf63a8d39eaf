rimpix gain: 0, 1, 2, 5 and 10 photons, read at the SAR-DAC
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS AT THE FLIP, one frame each after a warm-up frame
iph2 0 det pulse(0 {1*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)
iph3 0 det pulse(0 {2*iph} {start+3*frame+70n} 0.5n 0.5n 4.5n 10u)
iph4 0 det pulse(0 {5*iph} {start+4*frame+70n} 0.5n 0.5n 4.5n 10u)
iph5 0 det pulse(0 {10*iph} {start+5*frame+70n} 0.5n 0.5n 4.5n 10u)


vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.top
tran 1n 1210n
meas tran level0 find v(xsar.top) at=405n
meas tran level1 find v(xsar.top) at=605n
meas tran level2 find v(xsar.top) at=805n
meas tran level3 find v(xsar.top) at=1005n
meas tran level4 find v(xsar.top) at=1205n
echo photons0 = 0
echo out0 = $&level0
echo photons1 = 1
echo out1 = $&level1
echo photons2 = 2
echo out2 = $&level2
echo photons3 = 5
echo out3 = $&level3
echo photons4 = 10
echo out4 = $&level4
.endc
.end
