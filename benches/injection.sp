rimpix injection path: charge delivered into the CSA input in a test frame, codes 16 and 128
.include spice/csa_core.sp
.include spice/rin.sp
.include build/rtl/phases_test.sp

* The tune loop would hold R_in at 1/(k f C_sc), which follows the MIM corner.
.include benches/lib/vtune.sp

* SUPPLIES
vdda vdda_source 0 {vdd}
vddh vddh_source 0 {vddh}
xr_vdda vdda_source vdda 0 rppd w=20u l=0.5u
xr_vddh vddh_source vddh 0 rppd w=20u l=0.5u
xc_vdda vdda 0 cap_cmim w=30u l=30u
xc_vddh vddh 0 cap_cmim w=20u l=20u

* PERIPHERY
xbias vcsa vfcf vpre vdump_line ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 vinj ib_dac vdda 0 inj_dac
xl_fcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xl_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xw_vcsa vcsa 0 cparasitic c=20f
xw_vdump vdump_line 0 cparasitic c=20f
xw_vinj vinj 0 cparasitic c=20f

* DUMP AMMETER
* At the pixel end of the vdump line, so the line's own charge stays outside it. The mirror's current
* leaves the pixel either here or into det, so the charge into det over a window that starts and ends
* with the pair on vdump is what this meter misses against its level before the strobe.
vmeter vdump vdump_line 0

* PIXEL
xdrivers rst fsh fpre s0 pha phb inj sar rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sar_h
+ vdda vddh 0 drivers
xcore det vcsa out rst_h hold_h vinj inj_h injb_h vdump ib_csa vdda 0 csa_core
xsensor det 0 cap_cmim w=8.165u l=8.165u
xrin out summing vtune s0_h 0 rin
* R_in returns into a stand-in for the FCF's summing node, because the vfcf line cannot sink its 9 uA.
vsumming summing 0 0.5
vtune vtune_source 0 {vtune_set}
rtune vtune_source vtune 10k
.nodeset v(det)=0.62 v(out)=0.62

* PHASES
* Reset and the strobe come from the sequencer's test-pin frame through 500 Ohm output stages. S0 is held
* on, because its flip at 80 ns took a third of the run and moved the error at code 16 by only 0.2 points.
* The FCF's own phases stay low, because nothing here loads their drivers.
xr_rst rst_q rst 0 rppd w=1u l=1.8u
xr_inj inj_q inj 0 rppd w=1u l=1.8u
xr_s0 vdda s0 0 rppd w=1u l=1.8u
xr_fsh 0 fsh 0 rppd w=1u l=1.8u
xr_fpre 0 fpre 0 rppd w=1u l=1.8u
xr_pha 0 pha 0 rppd w=1u l=1.8u
xr_phb 0 phb 0 rppd w=1u l=1.8u
xr_sar 0 sar 0 rppd w=1u l=1.8u

* CODE
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* The charge error at code 16 moves by up to a point with the tolerance (reltol 1e-4 against 1e-6), and
* trapezoidal integration rings in the meter at the strobe's edges. Gear at 1e-5 stays within 0.3 points
* of 1e-6. At that tolerance the operating point at slow_cold needs more than the default 100 iterations.
.option method=gear reltol=1e-5 itl1=1000
.control
set num_threads=1
save i(vmeter) det vdump
let high = @vdda[dc]
set high = "$&high"

* Strobe from 70 to 90 ns after the sequencer's and the drivers' delays. The window ends 30 ns after
* it, and the meter's level over the 20 ns before the window stands for the window with the strobe off.
set index = 0
foreach code 16 128
  let rest = $code
  foreach bit 7 6 5 4 3 2 1 0
    let level = $high * (floor(rest / 2^$bit) - 2 * floor(rest / 2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  tran 1n 124n
  meas tran before avg i(vmeter) from=45n to=65n
  meas tran during integ i(vmeter) from=65n to=124n
  meas tran det_rest avg v(det) from=55n to=65n
  meas tran dump_rest avg v(vdump) from=55n to=65n
  let charge = before * 59n - during
  let offset = 1000 * (dump_rest - det_rest)
  echo code$index = $code
  echo charge$index = $&charge
  echo dump_above_det_mv$index = $&offset
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
