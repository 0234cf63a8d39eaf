rimpix injection DAC: DC current at every code and charge through the pixel path
* The steering switch delivers into a 0 V ammeter held at the CSA's rest level, which stands for the CSA's
* virtual ground. The CSA itself is left out because every code of the sweep needs gmin stepping, and the
* CSA in the netlist makes each operating point four times slower. Its input moves by well under 1 mV for
* the largest strobe, so the steered current and charge are the same. The pixel's mirror output and
* steering pair come from the core's schematic child, because the drawn core is simulated whole.
.include spice/inj_cell.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}

* BIAS STAND-IN
* The bias block is left out to keep the sweep's operating points quick. Its current only scales the DAC,
* which the trim removes. ib is a PMOS mirror from an rppd resistor, and vdump is held at the CSA level.
xr_bias bias_diode 0 0 rppd w=0.5u l=110u
xm_bias bias_diode bias_diode vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm_ib_dac ib_dac bias_diode vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
vdump vdump 0 0.62

* PERIPHERY
xdac code7 code6 code5 code4 code3 code2 code1 code0 vinj ib_dac vdda 0 inj_dac
xw_vinj vinj 0 cparasitic c=20f

* PIXEL PATH
xinject vinj inj_h injb_h injected vdump vdda 0 inj_cell
vmeter injected virtual 0
vvirtual virtual 0 0.62
xw_in virtual 0 cparasitic c=5f

* SWITCH GATES
* Edges of 0.2 ns on vddh through the drivers' output resistance, the pair made before break by 1 ns.
vinj_source inj_source 0 pwl(0 {vddh} 1 {vddh})
xr_inj inj_source inj_h 0 rppd w=1u l=1.8u
vinjb_source injb_source 0 pwl(0 0 1 0)
xr_injb injb_source injb_h 0 rppd w=1u l=1.8u

* CODE
* A DC sweep of one bench source runs through every code; each bit is a level of 0 or vdd decoded from it.
vsweep sweep 0 0
bcode7 code7 0 v = {vdd} * (floor((v(sweep) + 0.5) / 128) - 2 * floor((v(sweep) + 0.5) / 256))
bcode6 code6 0 v = {vdd} * (floor((v(sweep) + 0.5) / 64) - 2 * floor((v(sweep) + 0.5) / 128))
bcode5 code5 0 v = {vdd} * (floor((v(sweep) + 0.5) / 32) - 2 * floor((v(sweep) + 0.5) / 64))
bcode4 code4 0 v = {vdd} * (floor((v(sweep) + 0.5) / 16) - 2 * floor((v(sweep) + 0.5) / 32))
bcode3 code3 0 v = {vdd} * (floor((v(sweep) + 0.5) / 8) - 2 * floor((v(sweep) + 0.5) / 16))
bcode2 code2 0 v = {vdd} * (floor((v(sweep) + 0.5) / 4) - 2 * floor((v(sweep) + 0.5) / 8))
bcode1 code1 0 v = {vdd} * (floor((v(sweep) + 0.5) / 2) - 2 * floor((v(sweep) + 0.5) / 4))
bcode0 code0 0 v = {vdd} * (floor((v(sweep) + 0.5) / 1) - 2 * floor((v(sweep) + 0.5) / 2))

.control
set wr_singlescale
set wr_vecnames
op
let high = v(vdda)
set high = "$&high"
let gate = v(vddh)
set gate = "$&gate"

* DC SWEEP OF EVERY CODE
dc vsweep 0 255 1
wrdata dac_sweep.dat i(vmeter)

* CHARGE TRANSIENTS: strobe from 40 to 60 ns
alter @vinj_source[pwl] = [ 0 0 40n 0 40.2n $gate 60n $gate 60.2n 0 ]
alter @vinjb_source[pwl] = [ 0 $gate 41n $gate 41.2n 0 59n 0 59.2n $gate ]

* CURVE
set index = 0
foreach code 15 32 64 100 127 180 230 255
  alter vsweep dc = $code
  tran 0.1n 90n
  meas tran charge integ i(vmeter) from=30n to=90n
  echo curve_code$index = $code
  echo curve_charge$index = $&charge
  let next = $index + 1
  set index = "$&next"
end

* DIRECT CHECKS
set index = 0
foreach code 16 128
  alter vsweep dc = $code
  tran 0.1n 90n
  meas tran charge integ i(vmeter) from=30n to=90n
  echo direct_charge_$code = $&charge
end
.endc
.end
