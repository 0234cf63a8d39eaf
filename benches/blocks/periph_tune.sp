periph_tune: tune loop lock from its operating point, replica and pixel resistance
* Every node gets the 1 TOhm shunt of the channel benches, so that the divider's latches reach
* their operating point as they do in the channel.
.option method=gear reltol=1e-4 rshunt=1e12

* SWITCHED-CAPACITOR PERIOD, FOUR CLOCK CYCLES
.csparam period=40n

vsupply vdda 0 {vdd}
vtsupply vddt 0 {vdd}
vhigh vddhs 0 pwl(0 {vddh} 2000n {vddh} 2001n {vddh+0.1})
xrhigh vddhs vddh 0 rppd w=10u l=1u

xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xlcsa ib_csa ib_csa 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* SEQUENCER'S TUNE CLOCK, 25 MHZ THROUGH ITS OUTPUT STAGE
vclk clks 0 pulse(0 {vdd} 20.12n 0.2n 0.2n 19.8n 40n)
xrclk clks tclk 0 rppd w=1u l=1.8u

xdut tclk vcsa vfcf ib_tune vtune vddt vddh 0 tune
* The plate phases' shifters are cross-coupled pairs, and those of the two phases hold each other; the nodeset
* gives them the state of the clock at zero, p1 low and p2 high. Without it the operating point failed at typical
* devices, 1.08 V and 85 C, in a cut with four such shifters.
.nodeset v(xdut.xls1.q)={vddh} v(xdut.xls1.qb)=0 v(xdut.xls2.q)=0 v(xdut.xls2.qb)={vddh} v(xdut.p1h)=0 v(xdut.p2h)={vddh}

* PIXEL R_IN ON THE TUNED LINE, 0.12 V ACROSS
vpa pas 0 0.62
vpb pbs 0 0.5
vma pas pa 0
xpix pa pbs vtune vddh 0 rin

* TRIM RANGE PROBE, SAME RIN, VTUNE SWEPT
vprobe probe 0 0
vqa qas 0 0.62
vqm qas qa 0
xprobe qa pbs probe vddh 0 rin

* ONE HALF OF C_SC, SAME SIZE AS IN THE TUNE LOOP, FOR THE IDEAL LOCK T / (4 C)
vcsc csc 0 dc 0.6 ac 1
xcsc csc 0 cap_cmim w=20.15u l=20.15u

.control
set num_threads=1
save v(vtune) v(xdut.vt) v(xdut.x) v(xdut.fcfb) v(xdut.csab) v(vcsa) v(vfcf) v(vddh) i(vma) i(vtsupply) i(vhigh) i(vqm) i(vcsc)
tran 0.1n 2300n
let rpix = 0.12/i(vma)
meas tran rlock avg rpix from=1760n to=2000n
meas tran vtune_locked avg v(vtune) from=1760n to=2000n
meas tran xavg avg v(xdut.x) from=1760n to=2000n
meas tran fcfbavg avg v(xdut.fcfb) from=1760n to=2000n
meas tran csabavg avg v(xdut.csab) from=1760n to=2000n
meas tran vcsaavg avg v(vcsa) from=1760n to=2000n
meas tran vfcfavg avg v(vfcf) from=1760n to=2000n
meas tran tune_vdda_a avg i(vtsupply) from=1760n to=2000n
meas tran tune_vddh_a avg i(vhigh) from=1760n to=2000n
meas tran vddh_level avg v(vddh) from=1760n to=2000n
meas tran vtune_start find v(vtune) at=1960n
meas tran vtune_end find v(vtune) at=2000n
meas tran rstep avg rpix from=2160n to=2300n
let rk = rlock/1000
echo "pixel_rin_kohm = $&rk"
set rlock_at = $&rlock
let xo = (xavg - fcfbavg)*1000
echo "x_minus_vfcf_mv = $&xo"
let ce = (csabavg - vcsaavg)*1000
let fe = (fcfbavg - vfcfavg)*1000
echo "vcsa_copy_error_mv = $&ce"
echo "vfcf_copy_error_mv = $&fe"
let shift = (rstep - rlock)/rlock*100
echo "rin_shift_per_100mv_vddh_pct = $&shift"

* RIPPLE ON VTUNE
* Peak to peak over the last period before the vddh step, less the drift across that period.
let slope = (vtune_end - vtune_start)/40n
let vflat = v(vtune) - slope*(time - 1960n)
meas tran vtune_pp pp vflat from=1960n to=2000n
let ripple = vtune_pp*1000
echo "vtune_ripple_mv = $&ripple"
let itune = -(tune_vdda_a + tune_vddh_a)*1e6
let itune_vdda = -tune_vdda_a*1e6
let itune_vddh = -tune_vddh_a*1e6
echo "tune_vdda_ua = $&itune_vdda"
echo "tune_vddh_ua = $&itune_vddh"
echo "tune_current_ua = $&itune"

* ONE-PERIOD AVERAGES OF THE PIXEL RESISTANCE AND OF VTUNE
let tp = period
let nw = floor(2000n/tp)
let rw = vector(nw)
let vw = vector(nw)
let i = 0
while i < nw
  let t1 = i*tp
  let t2 = t1 + tp
  meas tran wavg avg rpix from=$&t1 to=$&t2
  meas tran vwavg avg v(vtune) from=$&t1 to=$&t2
  let rw[i] = wavg
  let vw[i] = vwavg
  let i = i + 1
end
let dev = rw - rlock
let vdev = vw - vtune_locked

* LOCK FROM THE OPERATING POINT
* vtune within 0.2 % and the pixel resistance within 1 % and 0.1 % of their values at 1760 to 2000 ns
let i = nw - 1
while i > 0
  if abs(vdev[i]) > 0.002*vtune_locked
    break
  end
  let i = i - 1
end
let lock = (i + 1)*tp*1e9
echo "vtune_lock_ns = $&lock"
let i = nw - 1
while i > 0
  if abs(dev[i]) > 0.01*rlock
    break
  end
  let i = i - 1
end
let lock = (i + 1)*tp*1e9
echo "lock_from_op_ns = $&lock"
let i = nw - 1
while i > 0
  if abs(dev[i]) > 0.001*rlock
    break
  end
  let i = i - 1
end
let lock = (i + 1)*tp*1e9
echo "lock_0p1pct_ns = $&lock"
let vstart = vw[0]
let rstart = rw[0]/1000
echo "vtune_at_op = $&vstart"
echo "pixel_rin_at_op_kohm = $&rstart"
let i200 = floor(200n/tp) - 1
let v200 = (vw[i200] - vtune_locked)/vtune_locked*100
echo "vtune_error_at_200ns_pct = $&v200"
let r200 = dev[i200]/rlock*100
echo "rin_error_at_200ns_pct = $&r200"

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
let zeta = 1
if peak1 > 0
  if peak2 > 0.001*rlock
    let lr = ln(peak2/peak1)
    let zeta = -lr/sqrt(pi*pi + lr*lr)
  end
end
let pm = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
echo "ring_peak1_ohm = $&peak1"
echo "ring_peak2_ohm = $&peak2"
echo "phase_margin_deg = $&pm"

* TRIM HEADROOM
* The useful range runs from the vtune at which the trim takes 1 % of R_in's range to vddh, the
* highest level the output stage reaches.
set vddh_at = $&vddh_level
set vtune_at = $&vtune_locked
dc vprobe 0 3 5m
let rprobe = 0.12/i(vqm)
meas dc rmax find rprobe at=0
meas dc rmin find rprobe at=$vddh_at
meas dc rlocked find rprobe at=$vtune_at
let rfloor = rmax - 0.01*(rmax - rmin)
meas dc vlow when rprobe=$&rfloor fall=1
let low_v = $vtune_at - vlow
let high_v = $vddh_at - $vtune_at
let low_pct = (rmax - rlocked)/(rmax - rmin)*100
let high_pct = (rlocked - rmin)/(rmax - rmin)*100
let rmaxk = rmax/1000
let rmink = rmin/1000
echo "rin_trim_off_kohm = $&rmaxk"
echo "rin_trim_full_kohm = $&rmink"
echo "trim_low_end_v = $&vlow"
echo "headroom_low_v = $&low_v"
echo "headroom_high_v = $&high_v"
echo "headroom_low_pct = $&low_pct"
echo "headroom_high_pct = $&high_pct"

* LOCK AGAINST THE IDEAL SWITCHED CAPACITOR
* Two halves of C_sc, each turned over once a period, against two R_in in series: R = T / (4 C).
ac lin 1 1meg 1meg
let csc = -imag(i(vcsc))/(2*pi*1e6)
let cscf = csc*1e15
echo "csc_half_ff = $&cscf"
let rcerr = ($rlock_at*4*csc/period - 1)*100
echo "rin_c_over_ideal_pct = $&rcerr"
.endc
.end
