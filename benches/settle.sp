rimpix settle: full-swing steps on the SAR-DAC load in store, both orders
* Frames after the warm-up: 0, 1000, 1000, 0, 0 photons. A repeated frame starts its store with the SAR-DAC
* already at its own level, so its sample is the final value that the frame before it had to reach.
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS AT THE FLIP
iph2 0 det pulse(0 {1000*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)
iph3 0 det pulse(0 {1000*iph} {start+3*frame+70n} 0.5n 0.5n 4.5n 10u)

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.top out
tran 1n 1210n
meas tran rise_sampled find v(xsar.top) at=605n
meas tran rise_final find v(xsar.top) at=805n
meas tran fall_sampled find v(xsar.top) at=1005n
meas tran fall_final find v(xsar.top) at=1205n
echo sampled0 = $&rise_sampled
echo final0 = $&rise_final
echo sampled1 = $&fall_sampled
echo final1 = $&fall_final
.endc
.end
