rimpix start-up: bias, references, tune loop, CSA, FCF and pixel switch gates after ramps of vdda and vddh in both orders
* One supply ramps at 1 us and the other 1 us after the first has finished. The tune loop's clock is held
* low, as it is until the sequencer starts, and periph_tune shows the lock from that state. Every recorded
* signal ends nonzero, so a switch gate that must end low is recorded as its distance below vddh. The pixel sits
* in the state that the sequencer holds until its first frame: CSA in reset with its reference on vcsa, FCF
* capacitor shorted, every other phase low. The CSA core and the FCF draw their supply through ammeters, so
* that their internal bias currents are recorded too.
.param ramp=100n first_a=1u first_h=2.1u
.include spice/fcf.sp
.include benches/lib/sar_load.sp

* SUPPLIES
vdda_source vdda_s 0 pwl(0 0 {first_a} 0 {first_a+ramp} {vdd})
vddh_source vddh_s 0 pwl(0 0 {first_h} 0 {first_h+ramp} {vddh})
xr_vdda vdda_s vdda 0 rppd w=20u l=0.5u
xr_vddh vddh_s vddh 0 rppd w=20u l=0.5u
xc_vdda vdda 0 cap_cmim w=30u l=30u
xc_vddh vddh 0 cap_cmim w=20u l=20u

* PERIPHERY
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
vm_tune ib_tune tune_in 0
xtune tclk vcsa vfcf tune_in vtune vdda vddh 0 tune
xclk tclk 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clock held low

* LOADS AS THE BLOCKS MIRROR THEM
vm_csa ib_csa core_ib 0
vm_fcf ib_fcf fcf_ib 0
vm_dac ib_dac load_dac 0
xload_dac load_dac load_dac 0 0 sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xw_vcsa vcsa 0 cparasitic c=20f
xw_vfcf vfcf 0 cparasitic c=20f
xw_vpre vpre 0 cparasitic c=20f
xw_vdump vdump 0 cparasitic c=20f
xw_vtune vtune 0 cparasitic c=20f

* PIXEL
* rst and fsh high from a gate on vdda. Code 0 leaves the injection mirror's gate at vdda, gain code 15 has
* every capacitor enable on vddh, and the SAR-DAC sample is open.
xhigh_p high 0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhigh_n high 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrivers high high 0 0 0 0 0 0 rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sample vdda vddh 0 drivers
vm_core vdda core_vdda 0
xcore det vcsa csa_out rst_h hold_h vdda inj_h injb_h vdump core_ib core_vdda 0 csa_core
xsensor det 0 cap_cmim w=8.165u l=8.165u
vm_fcf_supply vdda fcf_vdda 0
xfcf csa_out out vfcf vpre vtune vddh vddh vddh vddh s0_h fsh_h fpre_h pha_h phb_h fcf_ib fcf_vdda 0 fcf
xsar out sample 0 sar_load

* The reference's HBT stalls the time step at slow_cold on the slow ramps while vdda passes about 0.5 to 0.65 V.
* A current tolerance of 10 pA instead of the default 1 pA lets it through, and so does a 2 ns step cap, at
* more time points.
.option abstol=1e-11

.control
set wr_singlescale
set wr_vecnames
save vcsa vfcf vpre vdump vtune vddh pha_h s0_h rst_h fsh_h injb_h i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac) i(vm_core) i(vm_fcf_supply)
let cases = 0

foreach order 0 1
  foreach length 100n 10u
    let ramp_value = $length
    let second = 2u + ramp_value
    alterparam ramp = $length
    if $order = 0
      set case = vdda_first_$length
      alterparam first_a = 1u
      alterparam first_h = $&second
    else
      set case = vddh_first_$length
      alterparam first_h = 1u
      alterparam first_a = $&second
    end
    reset
    let ramp_end = 2u + 2*ramp_value
    let stop = ramp_end + 16u
    * On the slow ramps the step is capped at 2 ns, because the reference's HBT otherwise stalls the time step
    * while vdda passes 0.65 V (at slow_cold with 20 ns and 10 ns caps, at typical with 5 ns and the pixel).
    if ramp_value > 1u
      tran 2n $&stop 0 2n
    else
      tran 5n $&stop
    end
    linearize vcsa vfcf vpre vdump vtune vddh pha_h s0_h rst_h fsh_h injb_h i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac) i(vm_core) i(vm_fcf_supply)
    let pha_off = v(vddh) - v(pha_h)
    let s0_off = v(vddh) - v(s0_h)
    wrdata startup_{$case}.dat vcsa vfcf vpre vdump vtune i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac) i(vm_core) i(vm_fcf_supply) rst_h fsh_h injb_h pha_off s0_off
    echo ramp_end_{$case} = $&ramp_end
    let cases = cases + 1
  end
end
echo cases = $&cases
.endc
.end
