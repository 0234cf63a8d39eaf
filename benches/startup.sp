rimpix start-up: bias, references, tune loop and pixel switch gates after ramps of vdda and vddh in both orders
* One supply ramps at 1 us and the other 1 us after the first has finished. The tune loop's clock is held
* low, as it is until the sequencer starts, and periph_tune shows the lock from that state. Every recorded
* signal ends nonzero, so a switch gate that must end low is recorded as its distance below vddh.
.param ramp=100n first_a=1u first_h=2.1u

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
vm_csa ib_csa load_csa 0
xload_csa load_csa load_csa 0 0 sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u
vm_fcf ib_fcf load_fcf 0
xload_fcf load_fcf load_fcf 0 0 sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=20.68u ps=20.68u
vm_dac ib_dac load_dac 0
xload_dac load_dac load_dac 0 0 sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xw_vcsa vcsa 0 cparasitic c=20f
xw_vfcf vfcf 0 cparasitic c=20f
xw_vpre vpre 0 cparasitic c=20f
xw_vdump vdump 0 cparasitic c=20f
xw_vtune vtune 0 cparasitic c=20f

* PIXEL SWITCH DRIVERS
* The phases are static: pha high from a gate on vdda, every other phase low.
xhigh_p high 0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhigh_n high 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdrivers 0 0 0 0 high 0 0 0 rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sar_h vdda vddh 0 drivers
xg_pha 0 pha_h 0 0 sg13_hv_nmos w=20u l=0.6u ng=3 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xg_s0 0 s0_h 0 0 sg13_hv_nmos w=5.4u l=0.6u ng=1 ad=1.84p as=1.84p pd=11.48u ps=11.48u
xg_rst 0 rst_h 0 0 sg13_hv_nmos w=2.5u l=0.6u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xg_injb 0 injb_h 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* The reference's HBT stalls the time step at slow_cold on the slow ramps while vdda passes about 0.5 to 0.65 V.
* A current tolerance of 10 pA instead of the default 1 pA lets it through, and so does a 2 ns step cap, at
* more time points.
.option abstol=1e-11

.control
set wr_singlescale
set wr_vecnames
save vcsa vfcf vpre vdump vtune vddh pha_h s0_h rst_h injb_h i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)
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
    * On the slow ramps the step is capped at 5 ns, because at slow_cold the reference's HBT otherwise
    * stalls the time step while vdda passes 0.65 V (20 ns and 10 ns caps still fail).
    if ramp_value > 1u
      tran 5n $&stop 0 5n
    else
      tran 5n $&stop
    end
    linearize vcsa vfcf vpre vdump vtune vddh pha_h s0_h rst_h injb_h i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)
    let s0_off = v(vddh) - v(s0_h)
    let rst_off = v(vddh) - v(rst_h)
    wrdata startup_{$case}.dat vcsa vfcf vpre vdump vtune i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac) pha_h injb_h s0_off rst_off
    echo ramp_end_{$case} = $&ramp_end
    let cases = cases + 1
  end
end
echo cases = $&cases
.endc
.end
