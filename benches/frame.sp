rimpix frame sequence: 0, 1000, 1 and 0 photons, then an injection frame, read at the SAR-DAC
.param code=16
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include benches/lib/sequencer.sp

* PHOTONS AT THE FLIP
iph2 0 det pulse(0 {1000*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)
iph3 0 det pulse(0 {iph} {start+3*frame+70n} 0.5n 0.5n 4.5n 10u)

* TEST PIN, high for the last frame
vtest test_source 0 pwl(0 0 {start+5*frame-30n} 0 {start+5*frame-29.8n} {vdd})
xr_test test_source test 0 rppd w=1u l=1.8u

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save out xsar.top xdut.csa_out
tran 1n 1210n
meas tran s0 find v(xsar.top) at=205n
meas tran s1 find v(xsar.top) at=405n
meas tran s2 find v(xsar.top) at=605n
meas tran s3 find v(xsar.top) at=805n
meas tran s4 find v(xsar.top) at=1005n
meas tran s5 find v(xsar.top) at=1205n
let photon_mv = (s3 - s4) * 1e3
let swing_mv = (s2 - s1) * 1e3
let inj_mv = (s5 - s4) * 1e3
let zero_v = s1
meas tran csa_min_v min v(xdut.csa_out) from=410n to=600n
echo photon_mv = $&photon_mv
echo swing_mv = $&swing_mv
echo inj_mv = $&inj_mv
echo zero_v = $&zero_v
set wr_singlescale
set wr_vecnames
linearize out xsar.top xdut.csa_out
wrdata frame.dat v(out) v(xsar.top) v(xdut.csa_out)
.endc
.end
