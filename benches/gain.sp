rimpix gain: 0, 1, 2, 5 and 10 photons, read at the SAR-DAC
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp

* PHOTONS AT THE FLIP, one frame each after a warm-up frame
iph2 0 det pulse(0 {1*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)
iph3 0 det pulse(0 {2*iph} {start+3*frame+70n} 0.5n 0.5n 4.5n 10u)
iph4 0 det pulse(0 {5*iph} {start+4*frame+70n} 0.5n 0.5n 4.5n 10u)
iph5 0 det pulse(0 {10*iph} {start+5*frame+70n} 0.5n 0.5n 4.5n 10u)

vtest test 0 0

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.held
tran 0.1n 1210n
meas tran out0 find v(xsar.held) at=405n
meas tran out1 find v(xsar.held) at=605n
meas tran out2 find v(xsar.held) at=805n
meas tran out3 find v(xsar.held) at=1005n
meas tran out4 find v(xsar.held) at=1205n
echo photons0 = 0
echo out0 = $&out0
echo photons1 = 1
echo out1 = $&out1
echo photons2 = 2
echo out2 = $&out2
echo photons3 = 5
echo out3 = $&out3
echo photons4 = 10
echo out4 = $&out4
.endc
.end
