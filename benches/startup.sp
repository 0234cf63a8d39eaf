rimpix start-up: bias currents and references after supply ramps of 100 ns and 10 us
* Each bias output feeds a diode-connected load through a 0 V ammeter. vddh drives no device of the bias block.
.param ramp=100n

vdda vdda 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias

* LOADS AS THE BLOCKS MIRROR THEM
vm_csa ib_csa load_csa 0
xload_csa load_csa load_csa 0 0 sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u
vm_fcf ib_fcf load_fcf 0
xload_fcf load_fcf load_fcf 0 0 sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=20.68u ps=20.68u
vm_tune ib_tune load_tune 0
xload_tune load_tune load_tune 0 0 sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
vm_dac ib_dac load_dac 0
xload_dac load_dac load_dac 0 0 sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xw_vcsa vcsa 0 cparasitic c=20f
xw_vfcf vfcf 0 cparasitic c=20f
xw_vpre vpre 0 cparasitic c=20f
xw_vdump vdump 0 cparasitic c=20f

.control
set wr_singlescale
set wr_vecnames
save vcsa vfcf vpre vdump i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)

* FAST RAMP
alterparam ramp = 100n
reset
tran 5n 21.1u
linearize vcsa vfcf vpre vdump i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)
wrdata startup_ramp_100ns.dat vcsa vfcf vpre vdump i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)
echo ramp_end_ramp_100ns = 1.1e-6

* SLOW RAMP
alterparam ramp = 10u
reset
tran 5n 31u
linearize vcsa vfcf vpre vdump i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)
wrdata startup_ramp_10us.dat vcsa vfcf vpre vdump i(vm_csa) i(vm_fcf) i(vm_tune) i(vm_dac)
echo ramp_end_ramp_10us = 11e-6
echo cases = 2
.endc
.end
