csa core transfer from 0 to 1000 photons
.include spice/csa_core.sp
.option method=gear reltol=1e-4
.param nph=0 qph=0.1335f vcsa=0.62

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vfixture vfix 0 {vdd}
vddh vddh 0 {vddh}
vref vcsa_src 0 {vcsa}
xrcsa vcsa_src vcsa 0 rppd w=1u l=4u
xrdump vcsa_src vdump 0 rppd w=1u l=4u
vfcf vfcf 0 0.5

* BIAS
* ib comes from the bias block, whose constant-gm current rises with
* temperature (9.8 uA at typical, 11.4 uA at 1.08 V and 85 C). The block runs
* from its own source, as the periphery's bias rejects vdda. Its other
* current outputs sink into diodes.
xbias bias_vcsa bias_vfcf bias_vpre bias_vdump ib ib_fcf ib_tune ib_dac vfix 0 bias
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* INJECTION DIODE STAND-IN
xminj1 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj2 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj3 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj4 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrinj vinj 0 0 rppd w=0.5u l=200u

* SWITCH DRIVES
* rst high 0 to 20 ns, hold opens 2 ns earlier, injection steered to vdump
vrst rst_src 0 pulse(0 {vddh} -1n 1n 1n 20n 200n)
vhold hold_src 0 pulse(0 {vddh} -1n 1n 1n 18n 200n)
vinjb injb_src 0 {vddh}
vinj inj_src 0 0
xrrst rst_src rst 0 rppd w=1u l=2u
xrhold hold_src hold 0 rppd w=1u l=2u
xrinjb injb_src injb 0 rppd w=1u l=2u
xrinjs inj_src inj 0 rppd w=1u l=2u

* SENSOR AND PHOTONS
xcdet det 0 cap_cmim w=8.165u l=8.165u
iph 0 det pulse(0 {nph*qph/5n} 70n 0.5n 0.5n 4.5n 1)

* DUT AND R_IN LOAD
xcore det vcsa out rst hold vinj inj injb vdump ib vdda 0 csa_core
xrin out vfcf 0 rppd w=1u l=57u

.control
set num_threads=1
save v(out) v(det)
compose photons values 0 10 20 50 100 150 200 250 300 350 400 450 500 600 700 800 900 950 990 1000
let count = length(photons)
let signal = vector(count)
let floor = vector(count)
let peak_in = vector(count)
let k = 0
while k < count
  let n = photons[k]
  alterparam nph = $&n
  reset
  tran 0.05n 200n 0 0.1n
  meas tran rest find v(out) at=69n
  meas tran late find v(out) at=195n
  meas tran low min v(out) from=70n to=200n
  meas tran inmax max v(det) from=70n to=200n
  let signal[k] = rest - late
  let floor[k] = low
  let peak_in[k] = inmax - rest
  let s = 1000*signal[k]
  echo "photons $&n signal_mv $&s out_v $&late in_peak_v $&inmax"
  let k = k + 1
end
let slopes = vector(count - 1)
let k = 0
let kink = -1
while k < count - 1
  let slopes[k] = 1e6*(signal[k+1] - signal[k])/(photons[k+1] - photons[k])
  if kink < 0
    if slopes[k] < 0.5*slopes[0]
      let kink = photons[k]
    end
  end
  let k = k + 1
end
print slopes
let min_slope = vecmin(slopes)
let out_min = vecmin(floor)
let swing_1000 = signal[count - 1]
echo "min_slope_uv_per_photon = $&min_slope"
echo "out_min_v = $&out_min"
echo "swing_1000_v = $&swing_1000"
echo "kink_photons = $&kink"

* 1000 photons again with vcsa at its low tolerance
alterparam vcsa = 0.595
alterparam nph = 1000
reset
tran 0.05n 200n 0 0.1n
meas tran late_low find v(out) at=195n
echo "out_1000_vcsa_low_v = $&late_low"
.endc
.end
