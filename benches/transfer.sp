rimpix transfer: 0 to 1000 photons, read at the SAR-DAC
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp

* PHOTONS AT THE FLIP, one frame each after a warm-up frame
iph2 0 det pulse(0 {1*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)
iph3 0 det pulse(0 {10*iph} {start+3*frame+70n} 0.5n 0.5n 4.5n 10u)
iph4 0 det pulse(0 {30*iph} {start+4*frame+70n} 0.5n 0.5n 4.5n 10u)
iph5 0 det pulse(0 {60*iph} {start+5*frame+70n} 0.5n 0.5n 4.5n 10u)
iph6 0 det pulse(0 {100*iph} {start+6*frame+70n} 0.5n 0.5n 4.5n 10u)
iph7 0 det pulse(0 {150*iph} {start+7*frame+70n} 0.5n 0.5n 4.5n 10u)
iph8 0 det pulse(0 {200*iph} {start+8*frame+70n} 0.5n 0.5n 4.5n 10u)
iph9 0 det pulse(0 {250*iph} {start+9*frame+70n} 0.5n 0.5n 4.5n 10u)
iph10 0 det pulse(0 {300*iph} {start+10*frame+70n} 0.5n 0.5n 4.5n 10u)
iph11 0 det pulse(0 {350*iph} {start+11*frame+70n} 0.5n 0.5n 4.5n 10u)
iph12 0 det pulse(0 {400*iph} {start+12*frame+70n} 0.5n 0.5n 4.5n 10u)
iph13 0 det pulse(0 {500*iph} {start+13*frame+70n} 0.5n 0.5n 4.5n 10u)
iph14 0 det pulse(0 {600*iph} {start+14*frame+70n} 0.5n 0.5n 4.5n 10u)
iph15 0 det pulse(0 {700*iph} {start+15*frame+70n} 0.5n 0.5n 4.5n 10u)
iph16 0 det pulse(0 {800*iph} {start+16*frame+70n} 0.5n 0.5n 4.5n 10u)
iph17 0 det pulse(0 {900*iph} {start+17*frame+70n} 0.5n 0.5n 4.5n 10u)
iph18 0 det pulse(0 {990*iph} {start+18*frame+70n} 0.5n 0.5n 4.5n 10u)
iph19 0 det pulse(0 {1000*iph} {start+19*frame+70n} 0.5n 0.5n 4.5n 10u)

vtest test 0 0

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.held xdut.csa_out
tran 0.1n 4010n
meas tran out0 find v(xsar.held) at=405n
meas tran csa0 min v(xdut.csa_out) from=280n to=380n
meas tran out1 find v(xsar.held) at=605n
meas tran csa1 min v(xdut.csa_out) from=480n to=580n
meas tran out2 find v(xsar.held) at=805n
meas tran csa2 min v(xdut.csa_out) from=680n to=780n
meas tran out3 find v(xsar.held) at=1005n
meas tran csa3 min v(xdut.csa_out) from=880n to=980n
meas tran out4 find v(xsar.held) at=1205n
meas tran csa4 min v(xdut.csa_out) from=1080n to=1180n
meas tran out5 find v(xsar.held) at=1405n
meas tran csa5 min v(xdut.csa_out) from=1280n to=1380n
meas tran out6 find v(xsar.held) at=1605n
meas tran csa6 min v(xdut.csa_out) from=1480n to=1580n
meas tran out7 find v(xsar.held) at=1805n
meas tran csa7 min v(xdut.csa_out) from=1680n to=1780n
meas tran out8 find v(xsar.held) at=2005n
meas tran csa8 min v(xdut.csa_out) from=1880n to=1980n
meas tran out9 find v(xsar.held) at=2205n
meas tran csa9 min v(xdut.csa_out) from=2080n to=2180n
meas tran out10 find v(xsar.held) at=2405n
meas tran csa10 min v(xdut.csa_out) from=2280n to=2380n
meas tran out11 find v(xsar.held) at=2605n
meas tran csa11 min v(xdut.csa_out) from=2480n to=2580n
meas tran out12 find v(xsar.held) at=2805n
meas tran csa12 min v(xdut.csa_out) from=2680n to=2780n
meas tran out13 find v(xsar.held) at=3005n
meas tran csa13 min v(xdut.csa_out) from=2880n to=2980n
meas tran out14 find v(xsar.held) at=3205n
meas tran csa14 min v(xdut.csa_out) from=3080n to=3180n
meas tran out15 find v(xsar.held) at=3405n
meas tran csa15 min v(xdut.csa_out) from=3280n to=3380n
meas tran out16 find v(xsar.held) at=3605n
meas tran csa16 min v(xdut.csa_out) from=3480n to=3580n
meas tran out17 find v(xsar.held) at=3805n
meas tran csa17 min v(xdut.csa_out) from=3680n to=3780n
meas tran out18 find v(xsar.held) at=4005n
meas tran csa18 min v(xdut.csa_out) from=3880n to=3980n
echo photons0 = 0
echo out0 = $&out0
echo csa0 = $&csa0
echo photons1 = 1
echo out1 = $&out1
echo csa1 = $&csa1
echo photons2 = 10
echo out2 = $&out2
echo csa2 = $&csa2
echo photons3 = 30
echo out3 = $&out3
echo csa3 = $&csa3
echo photons4 = 60
echo out4 = $&out4
echo csa4 = $&csa4
echo photons5 = 100
echo out5 = $&out5
echo csa5 = $&csa5
echo photons6 = 150
echo out6 = $&out6
echo csa6 = $&csa6
echo photons7 = 200
echo out7 = $&out7
echo csa7 = $&csa7
echo photons8 = 250
echo out8 = $&out8
echo csa8 = $&csa8
echo photons9 = 300
echo out9 = $&out9
echo csa9 = $&csa9
echo photons10 = 350
echo out10 = $&out10
echo csa10 = $&csa10
echo photons11 = 400
echo out11 = $&out11
echo csa11 = $&csa11
echo photons12 = 500
echo out12 = $&out12
echo csa12 = $&csa12
echo photons13 = 600
echo out13 = $&out13
echo csa13 = $&csa13
echo photons14 = 700
echo out14 = $&out14
echo csa14 = $&csa14
echo photons15 = 800
echo out15 = $&out15
echo csa15 = $&csa15
echo photons16 = 900
echo out16 = $&out16
echo csa16 = $&csa16
echo photons17 = 990
echo out17 = $&out17
echo csa17 = $&csa17
echo photons18 = 1000
echo out18 = $&out18
echo csa18 = $&csa18
.endc
.end
