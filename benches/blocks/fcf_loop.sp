FCF amplifier loop gain with its load
.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(inn)=0.5 v(xota.a)=0.42 v(xota.gp)=0.6
.include spice/rin.sp
.include spice/fcf_ota.sp
.include benches/lib/sar_load.sp
.param vtune_set = {vddh < 2.4 ? 1.86 : (vddh > 2.6 ? 1.24 : 1.556)}
.param s0_on = 0
.param sar_on = {1 - s0_on}
.param vshift = 0

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vgate vgate 0 {vddh}
vfcf vfcf 0 0.5
vcsa csa 0 0.62
vtune vtune 0 {vtune_set}
vs0 s0 0 {s0_on*vddh}
vsar sample 0 {sar_on*vddh}
xpb ibp ibp vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpm ib ibp vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xrb ibp 0 0 rppd w=1u l=240u

* LOAD: ORIENTATION B THROUGH THE H-BRIDGE
xrin csa x vtune s0 0 rin
xb1 p1 vgate out 0 sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xb2 p2 vgate x 0 sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xe3 p1 vgate t3 0 sg13_hv_nmos w=15u l=0.45u ng=3 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xc t3 p2 cap_cmim w=43.2u l=43.2u
xwx x 0 cparasitic c=110f
xwp2 p2 0 cparasitic c=50f
xwp1 p1 0 cparasitic c=20f
xwo out 0 cparasitic c=40f
xsar out sample 0 sar_load

* LOOP BREAK AT THE INVERTING INPUT
xota inn vfcf out ib vddo 0 fcf_ota
vddo vdda vddo 0
rbreak outs inn 1meg
vsh out outs {vshift}
cinj inn ac 1
vac ac 0 dc 0 ac 1

.control
set num_threads=1
* signal window: S0 on, SAR off; store: S0 off, SAR-DAC on
foreach mode 1 0
  alterparam s0_on = $mode
  if $mode = 1
    set name = signal
  else
    set name = store
  end
  set pmmin = 360
  set fumin = 1e12
  foreach sv -0.3 0 0.4
    alterparam vshift = $sv
    reset
    op
    let iota = 1e6*i(vddo)
    echo "ota_supply_ua = $&iota"
    ac dec 40 1k 2g
    let t = -v(x)
    let tmag = db(t)
    let tph = 180/pi*cph(t)
    meas ac fu when tmag=0 fall=last
    meas ac ph_u find tph at=fu
    let pm = 180 - abs(ph_u - 360*floor((ph_u+180)/360))
    let adb = db(v(out))
    meas ac a_dc find adb at=1k
    echo "ota_gain_db = $&a_dc"
    if pm < $pmmin
      set pmmin = $&pm
    end
    if fu < $fumin
      set fumin = $&fu
    end
  end
  echo "pm_{$name}_deg = $pmmin"
  echo "fu_{$name}_hz = $fumin"
end
.endc
.end
