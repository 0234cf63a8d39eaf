csa core gain, rest level and supply current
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
vsense vdda vdda_core 0
xcore det vcsa out rst hold vinj inj injb vdump ib vdda_core 0 csa_core
xrin out vfcf 0 rppd w=1u l=57u

.control
set num_threads=1
save v(out) i(vsense) i(vddh)
let photons = vector(5)
let photons[0] = 0
let photons[1] = 1
let photons[2] = 2
let photons[3] = 5
let photons[4] = 10
let signal = vector(5)
let window = vector(5)
let k = 0
while k < 5
  let n = photons[k]
  alterparam nph = $&n
  reset
  tran 0.05n 200n 0 0.1n
  meas tran rest find v(out) at=69n
  meas tran late find v(out) at=195n
  meas tran inwindow avg v(out) from=80n to=130n
  let signal[k] = rest - late
  let window[k] = rest - inwindow
  if k = 0
    meas tran out30 find v(out) at=30n
    meas tran out50 find v(out) at=50n
    meas tran ivdd avg i(vsense) from=0 to=200n
    meas tran ivddh avg i(vddh) from=0 to=200n
    let rest_level = rest
    let settle30_mv = 1000*(out30 - rest)
    let settle50_mv = 1000*(out50 - rest)
    let drift_mv = 1000*(rest - late)
    let supply_ua = 1e6*ivdd
    let vddh_ua = 1e6*abs(ivddh)
    echo "rest_v = $&rest_level"
    echo "settle30_mv = $&settle30_mv"
    echo "settle50_mv = $&settle50_mv"
    echo "drift_mv = $&drift_mv"
    echo "supply_ua = $&supply_ua"
    echo "vddh_ua = $&vddh_ua"
  end
  let s = 1000*signal[k]
  echo "photons $&n signal_mv $&s"
  let k = k + 1
end
let sx = mean(photons)
let sy = mean(signal)
let slope = mean((photons - sx)*(signal - sy))/mean((photons - sx)*(photons - sx))
let gain_mv = 1000*slope
echo "gain_mv_per_photon = $&gain_mv"

* Gain as the FCF's signal window (80 to 130 ns) averages it, which a slow loop
* leaves short of the settled gain above.
let wy = mean(window)
let window_slope = mean((photons - sx)*(window - wy))/mean((photons - sx)*(photons - sx))
let window_gain_mv = 1000*window_slope
echo "window_gain_mv_per_photon = $&window_gain_mv"
.endc
.end
