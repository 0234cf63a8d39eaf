periph_tune: tune loop lock from its operating point, replica and pixel resistance
.option method=gear reltol=1e-4

vsupply vdda 0 {vdd}
vtsupply vddt 0 {vdd}
vhigh vddhs 0 pwl(0 {vddh} 600n {vddh} 601n {vddh+0.1})
xrhigh vddhs vddh 0 rppd w=10u l=1u

xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xlcsa ib_csa ib_csa 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* 100 MHZ CLOCK, 1 NS EDGES
vclk clks 0 pulse(0 {vdd} 2n 1n 1n 4n 10n)
xrclk clks clk 0 rppd w=0.5u l=2u

xdut clk vcsa vfcf ib_tune vtune vddt vddh 0 tune

* PIXEL R_IN ON THE TUNED LINE, 0.12 V ACROSS
vpa pas 0 0.62
vpb pbs 0 0.5
vma pas pa 0
xpix pa pbs vtune vddh 0 rin

.control
set num_threads=1
save v(vtune) v(xdut.vt) v(xdut.x) v(xdut.fcfb) i(vma) i(vtsupply) i(vhigh)
tran 0.1n 900n
let rpix = 0.12/i(vma)
meas tran rlock avg rpix from=500n to=600n
meas tran vtune_locked avg v(vtune) from=500n to=600n
meas tran xavg avg v(xdut.x) from=500n to=600n
meas tran fcfbavg avg v(xdut.fcfb) from=500n to=600n
meas tran tune_vdda_a avg i(vtsupply) from=500n to=600n
meas tran tune_vddh_a avg i(vhigh) from=500n to=600n
meas tran rstep avg rpix from=800n to=900n
let rk = rlock/1000
echo "pixel_rin_kohm = $&rk"
let xo = (xavg - fcfbavg)*1000
echo "x_minus_vfcf_mv = $&xo"
let shift = (rstep - rlock)/rlock*100
echo "rin_shift_per_100mv_vddh_pct = $&shift"

* ONE-PERIOD AVERAGES OF THE PIXEL RESISTANCE AND OF VTUNE
let nw = 60
let rw = vector(60)
let vw = vector(60)
let i = 0
while i < nw
  let t1 = i*10n
  let t2 = t1 + 10n
  meas tran wavg avg rpix from=$&t1 to=$&t2
  meas tran vwavg avg v(vtune) from=$&t1 to=$&t2
  let rw[i] = wavg
  let vw[i] = vwavg
  let i = i + 1
end
let dev = rw - rlock
let vdev = vw - vtune_locked

* LOCK FROM THE OPERATING POINT
* vtune within 0.2 % and the pixel resistance within 1 % of their values at 500 to 600 ns
let i = nw - 1
while i > 0
  if abs(vdev[i]) > 0.002*vtune_locked
    break
  end
  let i = i - 1
end
let lock = (i + 1)*10
echo "vtune_lock_ns = $&lock"
let i = nw - 1
while i > 0
  if abs(dev[i]) > 0.01*rlock
    break
  end
  let i = i - 1
end
let lock = (i + 1)*10
echo "lock_from_op_ns = $&lock"
let vstart = vw[0]
let rstart = rw[0]/1000
echo "vtune_at_op = $&vstart"
echo "pixel_rin_at_op_kohm = $&rstart"
let v200 = (vw[19] - vtune_locked)/vtune_locked*100
echo "vtune_error_at_200ns_pct = $&v200"

* PHASE MARGIN FROM THE RING-DOWN
* Two successive half-cycle peaks give the damping of the dominant pole pair.
let i = 1
while i < nw
  if dev[i]*dev[i-1] < 0
    break
  end
  let i = i + 1
end
let peak1 = 0
let i = i + 1
while i < nw
  if dev[i]*dev[i-1] < 0
    break
  end
  if abs(dev[i]) > peak1
    let peak1 = abs(dev[i])
  end
  let i = i + 1
end
let peak2 = 0
let i = i + 1
while i < nw
  if dev[i]*dev[i-1] < 0
    break
  end
  if abs(dev[i]) > peak2
    let peak2 = abs(dev[i])
  end
  let i = i + 1
end
if peak2 > 0.001*rlock
  let lr = ln(peak2/peak1)
  let zeta = -lr/sqrt(pi*pi + lr*lr)
else
  let zeta = 1
end
let pm = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
echo "ring_peak1_ohm = $&peak1"
echo "ring_peak2_ohm = $&peak2"
echo "phase_margin_deg = $&pm"
.endc
.end
