csa loop gain with C_f,min and C_f,max
.option reltol=1e-4
.param iforce=0

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vref ref 0 0.62
vdump vdump 0 0.62
vfcf vfcf 0 0.5
vrst rst 0 0
vinj inj 0 0
vinjb injb 0 {vddh}

* BIAS
* ib comes from the bias block, whose constant-gm current rises with
* temperature (9.8 uA at typical, 11.4 uA at 1.08 V and 85 C). Its other
* current outputs sink into diodes.
xbias bias_vcsa bias_vfcf bias_vpre bias_vdump ib ib_fcf ib_tune ib_dac vdda 0 bias
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xminj vinj vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrinj vinj 0 0 rppd w=0.5u l=200u

* CORE WITH THE LOOP OPENED AT THE AMPLIFIER OUTPUT
* Same wiring as csa_core, with the reference held by an ideal source. The probe
* sits between the amplifier output (amp) and everything it drives (out).
xcdet det 0 cap_cmim w=8.165u l=8.165u
xamp det ref amp ib vdda 0 csa_amp
xfeedback det out rst 0 csa_feedback
xinject vinj inj injb det vdump vdda 0 inj_cell
xrin out vfcf 0 rppd w=1u l=57u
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
  let k = k + 1
end
.endc
.end
