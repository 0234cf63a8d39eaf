rimpix mismatch_gain: untrimmed gain and zero level of one pixel under mismatch, read at the SAR-DAC
* The tune loop locks from its operating point in the first frame, which is not read. Frame 1 carries no
* photon and gives the zero level, frame 2 carries 10 photons at the flip. R_in against its replica, the
* FCF units and C_f all enter the gain.
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS AT THE FLIP
iph2 0 det pulse(0 {10*iph} {start+2*frame+70n} 0.5n 0.5n 4.5n 10u)

vstep vdda_step 0 0

.option method=gear reltol=1e-4
* Mismatch samples have lost their operating point in the reference's HBT at the default current tolerance
* of 1 pA (four of ten in one run), so this bench takes 10 pA.
.option abstol=1e-11
.control
save xsar.top
tran 1n 610n
meas tran level1 find v(xsar.top) at=405n
meas tran level2 find v(xsar.top) at=605n
let zero_v = level1
let mv_per_photon = 1000*(level2 - level1)/10
echo "zero_v = $&zero_v"
echo "mv_per_photon = $&mv_per_photon"
.endc
.end
