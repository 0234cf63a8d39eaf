csa core operating point, headroom of the stacked devices
.include spice/csa_core.sp
.option reltol=1e-4
.param vcsa=0.62

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vfixture vfix 0 {vdd}
vddh vddh 0 {vddh}
vref vcsa 0 {vcsa}
vdump vdump 0 {vcsa}
vfcf vfcf 0 0.5

* BIAS
* ib comes from the bias block, as in the other CSA benches.
xbias bias_vcsa bias_vfcf bias_vpre bias_vdump ib ib_fcf ib_tune ib_dac vfix 0 bias
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vib ib ib_core 0

* INJECTION DIODE STAND-IN
xminj vinj vinj vdda vdda sg13_lv_pmos w=16u l=2u ng=4 ad=2.72p as=3.4p pd=10.72u ps=13.6u
xrinj vinj 0 0 rppd w=0.5u l=200u

* CORE AT REST
* Reset and hold closed, so the output sits at the held reference in unity
* gain, within a few mV of where it rests in the windows.
vrst rst 0 {vddh}
vhold hold 0 {vddh}
vinjb injb 0 {vddh}
vinj inj 0 0
xcdet det 0 cap_cmim w=8.165u l=8.165u
xcore det vcsa out rst hold vinj inj injb vdump ib_core vdda 0 csa_core
xrin out vfcf 0 rppd w=1u l=57u

.control
set num_threads=1
op
let ib_ua = 1e6*i(vib)
echo "ib_ua = $&ib_ua"
foreach node f1 f2 s1 s2 pb vcp vcpg vga vcn vck c1 c2 tail xp xn d1
  let level = v(xcore.xamp.$node)
  echo "{$node}_v = $&level"
end
echo "out_v = $&v(out)"

* Drain-source voltage and its margin over the model's saturation voltage
* (vdss), both with the sign of the device, so a negative margin is triode.
foreach device xmp1 xmp2 xmpc1 xmpc2 xmgc
  let vds = @n.xcore.xamp.{$device}.nsg13_lv_pmos[vds]
  let margin = vds - @n.xcore.xamp.{$device}.nsg13_lv_pmos[vdss]
  let ids_ua = 1e6*@n.xcore.xamp.{$device}.nsg13_lv_pmos[ids]
  echo "{$device}_vds_v = $&vds"
  echo "{$device}_margin_v = $&margin"
  echo "{$device}_ids_ua = $&ids_ua"
end
foreach device xmk1 xmk2 xmnc1 xmnc2 xmt xm1 xm2 xmn1 xmn2 xmon xmbg
  let vds = @n.xcore.xamp.{$device}.nsg13_lv_nmos[vds]
  let margin = vds - @n.xcore.xamp.{$device}.nsg13_lv_nmos[vdss]
  let ids_ua = 1e6*@n.xcore.xamp.{$device}.nsg13_lv_nmos[ids]
  echo "{$device}_vds_v = $&vds"
  echo "{$device}_margin_v = $&margin"
  echo "{$device}_ids_ua = $&ids_ua"
end
.endc
.end
