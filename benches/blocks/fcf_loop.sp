FCF amplifier loop gain with its load
.option method=gear reltol=1e-4 rshunt=1e12
.nodeset v(inn)=0.5 v(xota.a)=0.42 v(xota.gp)=0.6
.include spice/rin.sp
.include spice/fcf_ota.sp
.include benches/lib/sar_load.sp
.include benches/lib/vtune.sp
.param mode = 0
.param s0_on = {mode == 0 ? 1 : 0}
.param sar_on = {mode == 1 ? 1 : 0}
.param pre_on = {mode == 2 ? 1 : 0}
.param b_on = {1 - pre_on}
.param vshift = 0
.param ib_set = {vddh < 2.4 ? 6.6u : (vddh > 2.6 ? 14.6u : 9.8u)}
.param rbias_l = {(vdd - 0.52)/ib_set/260*1u * (vddh < 2.4 ? 1/1.1 : (vddh > 2.6 ? 1/0.9 : 1))}

* SUPPLIES AND BIAS AS THE BIAS BLOCK GIVES IT
vdda vdda 0 {vdd}
vfcf vfcf 0 0.5
vpre vpre 0 0.2
vcsa csa 0 0.62
vtune vtune 0 {vtune_set}
vs0 s0 0 {s0_on*vddh}
vsar sample 0 {sar_on*vddh}
vb gb 0 {b_on*vddh}
vp gp 0 {pre_on*vddh}
xpb ibp ibp vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpm ib ibp vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xrb ibp 0 0 rppd w=1u l={rbias_l}

* LOAD: ORIENTATION B OR THE PRE-CHARGE, THE WHOLE ARRAY ENABLED
xrin csa x vtune s0 0 rin
xb1 p1 gb out 0 sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xb2 p2 gb x 0 sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u
xp1 p1 gp vpre 0 sg13_hv_nmos w=16u l=0.6u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xp2 p2 gp out 0 sg13_hv_nmos w=12u l=0.6u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xr2 x gp out 0 sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=9.28u ps=9.28u
xe p1 vgate t 0 sg13_hv_nmos w=20u l=0.6u ng=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u
vgate vgate 0 {vddh}
xc t p2 cap_cmim w=38.7u l=38.7u
* the amplifier's input pair sits on x in the circuit, so a copy of its gate load stays there
xinput 0 x 0 0 sg13_lv_nmos w=36u l=0.5u ng=6 ad=4.08p as=4.08p pd=28.1u ps=28.1u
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
* signal window, store with the SAR-DAC, pre-charge in unity gain
foreach m 0 1 2
  alterparam mode = $m
  if $m = 0
    set name = signal
  end
  if $m = 1
    set name = store
  end
  if $m = 2
    set name = precharge
  end
  set pmmin = 360
  set fumin = 1e12
  set taumax = 0
  set taumin = 1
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
    let closed = db(t/(1+t))
    meas ac f3db when closed=-3.0103 fall=1
    let tau = 1/(2*pi*f3db)
    let adb = db(v(out))
    meas ac a_dc find adb at=1k
    echo "ota_gain_db = $&a_dc"
    if pm < $pmmin
      set pmmin = $&pm
    end
    if fu < $fumin
      set fumin = $&fu
    end
    if tau > $taumax
      set taumax = $&tau
    end
    if tau < $taumin
      set taumin = $&tau
    end
  end
  echo "pm_{$name}_deg = $pmmin"
  echo "fu_{$name}_hz = $fumin"
  echo "tau_{$name}_max_s = $taumax"
  echo "tau_{$name}_min_s = $taumin"
end
.endc
.end
