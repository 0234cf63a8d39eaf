rimpix transfer: 0 to 1000 photons, read at the SAR-DAC
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS AT THE FLIP, one frame each after a warm-up frame
* The tune loop still locks through the first frames, and at fast_hot it moved the zero level by more than a
* photon from one frame to the next, so an empty frame follows the one-photon frame and the zero level is the
* mean of the empty frames on either side of it, as in the gain bench. The close pair at 990 and 1000 photons
* catches an output that clips just below 1000.
iph2 0 det pulse(0 {1*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)
iph4 0 det pulse(0 {10*iph} {start+4*frame+70n} 0.5n 0.5n 4.5n 10u)
iph5 0 det pulse(0 {100*iph} {start+5*frame+70n} 0.5n 0.5n 4.5n 10u)
iph6 0 det pulse(0 {200*iph} {start+6*frame+70n} 0.5n 0.5n 4.5n 10u)
iph7 0 det pulse(0 {300*iph} {start+7*frame+70n} 0.5n 0.5n 4.5n 10u)
iph8 0 det pulse(0 {400*iph} {start+8*frame+70n} 0.5n 0.5n 4.5n 10u)
iph9 0 det pulse(0 {600*iph} {start+9*frame+70n} 0.5n 0.5n 4.5n 10u)
iph10 0 det pulse(0 {800*iph} {start+10*frame+70n} 0.5n 0.5n 4.5n 10u)
iph11 0 det pulse(0 {900*iph} {start+11*frame+70n} 0.5n 0.5n 4.5n 10u)
iph12 0 det pulse(0 {990*iph} {start+12*frame+70n} 0.5n 0.5n 4.5n 10u)
iph13 0 det pulse(0 {1000*iph} {start+13*frame+70n} 0.5n 0.5n 4.5n 10u)

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.top xdut.csa_out
tran 1n 2810n
meas tran zero_before find v(xsar.top) at=405n
meas tran floor0 min v(xdut.csa_out) from=280n to=380n
meas tran level1 find v(xsar.top) at=605n
meas tran floor1 min v(xdut.csa_out) from=480n to=580n
meas tran zero_after find v(xsar.top) at=805n
let level0 = (zero_before + zero_after)/2
meas tran level2 find v(xsar.top) at=1005n
meas tran floor2 min v(xdut.csa_out) from=880n to=980n
meas tran level3 find v(xsar.top) at=1205n
meas tran floor3 min v(xdut.csa_out) from=1080n to=1180n
meas tran level4 find v(xsar.top) at=1405n
meas tran floor4 min v(xdut.csa_out) from=1280n to=1380n
meas tran level5 find v(xsar.top) at=1605n
meas tran floor5 min v(xdut.csa_out) from=1480n to=1580n
meas tran level6 find v(xsar.top) at=1805n
meas tran floor6 min v(xdut.csa_out) from=1680n to=1780n
meas tran level7 find v(xsar.top) at=2005n
meas tran floor7 min v(xdut.csa_out) from=1880n to=1980n
meas tran level8 find v(xsar.top) at=2205n
meas tran floor8 min v(xdut.csa_out) from=2080n to=2180n
meas tran level9 find v(xsar.top) at=2405n
meas tran floor9 min v(xdut.csa_out) from=2280n to=2380n
meas tran level10 find v(xsar.top) at=2605n
meas tran floor10 min v(xdut.csa_out) from=2480n to=2580n
meas tran level11 find v(xsar.top) at=2805n
meas tran floor11 min v(xdut.csa_out) from=2680n to=2780n
echo zero_before = $&zero_before
echo zero_after = $&zero_after
echo photons0 = 0
echo out0 = $&level0
echo csa0 = $&floor0
echo photons1 = 1
echo out1 = $&level1
echo csa1 = $&floor1
echo photons2 = 10
echo out2 = $&level2
echo csa2 = $&floor2
echo photons3 = 100
echo out3 = $&level3
echo csa3 = $&floor3
echo photons4 = 200
echo out4 = $&level4
echo csa4 = $&floor4
echo photons5 = 300
echo out5 = $&level5
echo csa5 = $&floor5
echo photons6 = 400
echo out6 = $&level6
echo csa6 = $&floor6
echo photons7 = 600
echo out7 = $&level7
echo csa7 = $&floor7
echo photons8 = 800
echo out8 = $&level8
echo csa8 = $&floor8
echo photons9 = 900
echo out9 = $&level9
echo csa9 = $&floor9
echo photons10 = 990
echo out10 = $&level10
echo csa10 = $&floor10
echo photons11 = 1000
echo out11 = $&level11
echo csa11 = $&floor11
.endc
.end
