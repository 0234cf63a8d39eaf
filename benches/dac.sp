rimpix injection DAC: DC current at every code and charge through the pixel path
* The pixel path is built from its leaf cells so that an ammeter can sit between the steering switch and
* the CSA input. The CSA holds its input as a virtual ground, in reset for the DC sweep and integrating for
* the charge transients.

* SUPPLIES
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* PERIPHERY
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xdac code7 code6 code5 code4 code3 code2 code1 code0 vinj ib_dac vdda 0 inj_dac
xw_vinj vinj 0 cparasitic c=20f
xload_fcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.18p as=2.18p pd=13.48u ps=13.48u

* PIXEL PATH
xinject vinj inj_h injb_h injected vdump vdda 0 inj_cell
vmeter injected det 0
xamp det vcsa csa_out ib_csa vdda 0 csa_amp
xfeedback det csa_out rst_h 0 csa_feedback
xsensor det 0 cap_cmim w=8.165u l=8.165u
xrin csa_out sum vtune_level s0_level 0 rin
vvirtual sum 0 0.5
vtune_level vtune_level 0 1.9
vs0_level s0_level 0 {vddh}

* DRIVERS
xdrivers rst 0 0 0 0 0 inj 0 rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sample vdda vddh 0 drivers
vrst_source rst_source 0 pwl(0 {vdd} 1 {vdd})
xr_rst rst_source rst 0 rppd w=1u l=1.8u
vinj_source inj_source 0 pwl(0 {vdd} 1 {vdd})
xr_inj inj_source inj 0 rppd w=1u l=1.8u

* CODE
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdda)
set high = "$&high"

* DC SWEEP OF EVERY CODE, CSA IN RESET
set code = 0
repeat 256
  set bit = 0
  repeat 8
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vcode$bit dc = $&level
    let next = $bit + 1
    set bit = "$&next"
  end
  op
  let current = i(vmeter)
  echo dc_current$code = $&current
  let next = $code + 1
  set code = "$&next"
end

* CHARGE TRANSIENTS: reset to 20 ns, strobe from 40 to 60 ns
alter @vrst_source[pwl] = [ 0 $high 20n $high 20.2n 0 ]
alter @vinj_source[pwl] = [ 0 0 40n 0 40.2n $high 60n $high 60.2n 0 ]

* CURVE
set index = 0
foreach code 15 24 40 64 96 127 160 200 240 255
  set bit = 0
  repeat 8
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vcode$bit dc = $&level
    let next = $bit + 1
    set bit = "$&next"
  end
  tran 0.05n 100n
  meas tran charge integ i(vmeter) from=30n to=100n
  meas tran steady avg i(vmeter) from=50n to=59n
  echo curve_current$index = $&steady
  echo curve_charge$index = $&charge
  let next = $index + 1
  set index = "$&next"
end

* DIRECT CHECKS
set index = 0
foreach code 16 128
  set bit = 0
  repeat 8
    let level = $high * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vcode$bit dc = $&level
    let next = $bit + 1
    set bit = "$&next"
  end
  tran 0.05n 100n
  meas tran charge integ i(vmeter) from=30n to=100n
  meas tran steady avg i(vmeter) from=50n to=59n
  echo direct_charge_$code = $&charge
end
.endc
.end
