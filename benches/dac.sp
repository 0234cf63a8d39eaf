rimpix injection DAC: DC current at every code and charge through the pixel path
* The steering switch delivers into a 0 V ammeter held at the CSA's rest level, which stands for the CSA's
* virtual ground. The CSA itself is left out because it makes each operating point four times slower. The
* real input moves by about 50 mV during a strobe at code 128, and vdump comes from the bias block, so this
* bench reads the DAC and the pixel path alone. The injection bench reads the charge at the CSA's input.
* The pixel's mirror output and steering pair come from the core's schematic child, because the drawn core
* is simulated whole.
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
* Edges of 0.2 ns on vddh through the drivers' output resistance, the pair broken before it makes by 0.4 ns
* as the drivers do.
vinj_source inj_source 0 pwl(0 {vddh} 1 {vddh})
xr_inj inj_source inj_h 0 rppd w=1u l=1.8u
vinjb_source injb_source 0 pwl(0 0 1 0)
xr_injb injb_source injb_h 0 rppd w=1u l=1.8u

* CODE
* The transients set the code through vcode. The DC sweep runs vsweep over the positions 0 to 255 of a
* Gray sequence, so that one bit switches from each code to the next, with three points between codes. The
* bit switches at the first of them. Each bit adds its binary bit of vcode to its Gray bit of the sweep
* position, one of which is always zero. Newton from the previous code fails at most codes when a switching
* bit drags vinj, a high-impedance node, so vinj is held there by a conductance of 1 mS to vdda - 0.35 V,
* which falls by a decade at each of the next two points. It is exactly zero at whole positions, where the
* codes are read.
.func bit(code, weight) {floor((code + 0.5) / weight) - 2 * floor((code + 0.5) / (2 * weight))}
.func graybit(position, weight) {bit(floor(position + 0.875) + weight, 2 * weight)}
vsweep sweep 0 0
vcode direct 0 0
bcode7 code7 0 v = {vdd} * (bit(v(direct), 128) + graybit(v(sweep), 128))
bcode6 code6 0 v = {vdd} * (bit(v(direct), 64) + graybit(v(sweep), 64))
bcode5 code5 0 v = {vdd} * (bit(v(direct), 32) + graybit(v(sweep), 32))
bcode4 code4 0 v = {vdd} * (bit(v(direct), 16) + graybit(v(sweep), 16))
bcode3 code3 0 v = {vdd} * (bit(v(direct), 8) + graybit(v(sweep), 8))
bcode2 code2 0 v = {vdd} * (bit(v(direct), 4) + graybit(v(sweep), 4))
bcode1 code1 0 v = {vdd} * (bit(v(direct), 2) + graybit(v(sweep), 2))
bcode0 code0 0 v = {vdd} * (bit(v(direct), 1) + graybit(v(sweep), 1))
bhold vinj vdda i = pwl(v(sweep) - floor(v(sweep)), 0, 0, 0.25, 1m, 0.5, 100u, 0.75, 10u, 1, 0) * (v(vinj) - v(vdda) + 0.35)

.control
set wr_singlescale
set wr_vecnames
op
let gate = v(vddh)
set gate = "$&gate"

* CHARGE TRANSIENTS: strobe from 5 to 25 ns
* The current settles within 2 ns of each edge, so the run ends 5 ns after the strobe. At reltol = 1e-4 the
* charge at the low codes moved by a few tenths of a percent with the time step, and the charge error by up
* to half a point, so the whole run holds reltol = 1e-6, at which steps of 0.1 and 0.01 ns agree within
* 0.03 %.
option reltol=1e-6
alter @vinj_source[pwl] = [ 0 0 5.6n 0 5.8n $gate 25n $gate 25.2n 0 ]
alter @vinjb_source[pwl] = [ 0 $gate 5n $gate 5.2n 0 25.6n 0 25.8n $gate ]

* CURVE
set index = 0
foreach code 15 32 64 100 127 180 230 255
  alter vcode dc = $code
  tran 0.1n 30n
  meas tran charge integ i(vmeter) from=0 to=30n
  echo curve_code$index = $code
  echo curve_charge$index = $&charge
  let next = $index + 1
  set index = "$&next"
end

* DIRECT CHECKS
foreach code 16 128
  alter vcode dc = $code
  tran 0.1n 30n
  meas tran charge integ i(vmeter) from=0 to=30n
  echo direct_charge_$code = $&charge
end

* DC SWEEP OF EVERY CODE
* The sweep runs last, with the pair steered into the ammeter again, because its option holds for the rest
* of the run. The tight tolerance also keeps a code's current independent of the path the sweep takes to
* it, and noopiter sends a code whose Newton fails straight to gmin stepping.
alter vcode dc = 0
alter @vinj_source[pwl] = [ 0 $gate 1 $gate ]
alter @vinjb_source[pwl] = [ 0 0 1 0 ]
option noopiter
dc vsweep 0 255 0.25
let code = (128 * v(code7) + 64 * v(code6) + 32 * v(code5) + 16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / v(vdda)
wrdata dac_sweep.dat code i(vmeter)
.endc
.end
