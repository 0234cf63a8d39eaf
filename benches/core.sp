csa core loop gain with C_f,min and C_f,max, on the extracted core
.include header.spice
.include core_split.spice
.option method=gear reltol=1e-4
.param iforce=0 vcsa=0.62

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vfixture vfix 0 {vdd}
vddh vddh 0 {vddh}
vref vcsa_src 0 {vcsa}
xrcsa vcsa_src vcsa 0 rppd w=1u l=4u
xrdump vcsa_src vdump 0 rppd w=1u l=4u
vfcf vfcf 0 0.5

* BIAS STAND-IN
* ib is 6.6, 9.8 and 14.6 uA at slow_cold, typical and fast_hot, the spread of
* the constant-gm core.
xrbias bias_diode 0 0 rppd w=0.5u l={vdd < 1.1 ? 133u : (vdd > 1.3 ? 112u : 124u)}
xmbias_diode bias_diode bias_diode vfix vfix sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbias_out ib bias_diode vfix vfix sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* INJECTION DIODE STAND-IN
xminj1 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj2 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj3 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj4 vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrinj vinj 0 0 rppd w=0.5u l=200u

* SWITCH DRIVES
* Reset open, the held node tracking vcsa so that it has an operating point, and
* the injection steered to vdump.
vrst rst_src 0 0
vhold hold_src 0 {vddh}
vinjb injb_src 0 {vddh}
vinj inj_src 0 0
xrrst rst_src rst 0 rppd w=1u l=1.8u
xrhold hold_src hold 0 rppd w=1u l=1.8u
xrinjb injb_src injb 0 rppd w=1u l=1.8u
xrinjs inj_src inj 0 rppd w=1u l=1.8u

* SENSOR AND R_IN
xcdet det 0 cap_cmim w=8.165u l=8.165u
xrin out vfcf 0 rppd w=1u l=57u

* CORE WITH THE LOOP OPENED AT THE AMPLIFIER OUTPUT
* In core_split.spice the output devices and xrz drive amp, and the feedback,
* the wiring and the loads stay on out. The probe sits between the two.
xdut det vcsa out rst hold vinj inj injb vdump ib vdda 0 amp csa_core
vprobe out amp dc 0 ac 1
iprobe 0 out dc 0 ac 0

* DC PATH
* Only fixes the operating point of the floating input. iforce pulls the
* output down to the compressed region for the C_f,max case.
rdc det out 1g
idc 0 det dc {iforce}

.control
set num_threads=1
let cases = vector(2)
let cases[0] = 0
let cases[1] = 0.42n
let margins = vector(2)
let k = 0
while k < 2
  let force = cases[k]
  alterparam iforce = $&force
  reset
  op
  let vout_op = v(out)
  if k = 0
    echo "out_cfmin_v = $&vout_op"
  else
    echo "out_cfmax_v = $&vout_op"
  end
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 10g
  let tv = -v(amp)/v(out)
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 10g
  let ia = i(vprobe)
  let ti = ia/(1 - ia)
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=1 fall=1
  meas ac phase find tph when tmag=1 fall=1
  meas ac dcgain_db find vdb(t) at=1k
  let pm = 180 + phase
  if k = 0
    echo "ugf_cfmin_hz = $&ugf"
    echo "pm_cfmin_deg = $&pm"
    echo "loop_gain_cfmin_db = $&dcgain_db"
  else
    echo "ugf_cfmax_hz = $&ugf"
    echo "pm_cfmax_deg = $&pm"
    echo "loop_gain_cfmax_db = $&dcgain_db"
  end
  let margins[k] = pm
  let k = k + 1
end
let least = vecmin(margins)
echo "min_phase_margin_deg = $&least"
.endc
.end
