rimpix mismatch_gain: untrimmed gain and zero level of one pixel, two frames read at the SAR-DAC
* Frame 0 carries no photon and gives the zero level, frame 1 carries 10 photons at the flip. The tune loop
* runs from its operating point, so R_in against its replica, the FCF units and C_f all enter the gain.
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS AT THE FLIP
iph1 0 det pulse(0 {10*iph} {start+frame+70n} 0.5n 0.5n 4.5n 10u)

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.top
tran 1n 410n
meas tran level0 find v(xsar.top) at=205n
meas tran level1 find v(xsar.top) at=405n
let zero_v = level0
let mv_per_photon = 1000*(level1 - level0)/10
echo "zero_v = $&zero_v"
echo "mv_per_photon = $&mv_per_photon"
.endc
.end
