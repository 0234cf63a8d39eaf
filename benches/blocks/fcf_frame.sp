FCF frame without signal and with input steps
.option method=gear reltol=1e-4 rshunt=1e12
.include spice/rin.sp
.include spice/fcf_ota.sp
.include spice/fcf.sp
.include spice/drivers.sp
.include benches/lib/sar_load.sp

* The tune loop would hold R_in at 1/(k f C_sc), which follows the MIM corner.
.include benches/lib/vtune.sp
.param vrest = 0.62
.param dv1 = 0
.param dv2 = 0
.param vbase2 = 0.62
.param ts1 = 285n

* SUPPLIES
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vfcfota vdda vdda_fcf 0
vdrv vdda vdda_drv 0
vdrvh vddh vddh_drv 0

* BIAS CURRENT AS THE BIAS BLOCK GIVES IT, 9.8 UA (6.6 AT SLOW_COLD, 14.6 AT FAST_HOT)
.param ib_set = {vddh < 2.4 ? 6.6u : (vddh > 2.6 ? 14.6u : 9.8u)}
.param rbias_l = {(vdd - 0.52)/ib_set/260*1u * (vddh < 2.4 ? 1/1.1 : (vddh > 2.6 ? 1/0.9 : 1))}
xpb ibp ibp vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xpm ib ibp vdda vdda sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xrb ibp 0 0 rppd w=1u l={rbias_l}

* REFERENCES
* vpre sits behind 20 kOhm of rppd on a 50 pF reservoir, as the slow periphery buffer would hold it, so
* each pre-charge lifts it by about 16 mV. vfcf is its own divider from vddh on 20 pF.
.param rsum_l = {vddh/100u/260*1u * (vddh < 2.4 ? 1/1.1 : (vddh > 2.6 ? 1/0.9 : 1))}
vpre_source vpre_set 0 0.2
xrpre vpre_set vpre 0 rppd w=1u l=77u
xcpre vpre 0 cap_cmim w=182u l=182u
xrf vddh vfcf 0 rppd w=1u l={rsum_l*(vddh-0.5)/vddh}
xrl vfcf 0 0 rppd w=1u l={rsum_l*0.5/vddh}
xcfcf vfcf 0 cap_cmim w=115u l=115u

* CSA STAND-IN
vcsa csa0 0 pwl(0 {vrest} 80n {vrest} 81n {vrest-dv1} 205n {vrest-dv1} 206n {vbase2} 280n {vbase2} 281n {vbase2-dv2})
rcsa csa0 csa 100

* STATIC LEVELS
vtune vt0 0 {vtune_set}
rtune vt0 vtune 10k
rgain vddh gain 100

* SEQUENCER PHASES, TWO FRAMES FROM 5 NS AND 205 NS, 1 NS EDGES
vrst rst0 0 pwl(0 0 {5n+0} 0 {5n+0+1n} {vdd} {5n+20n} {vdd} {5n+20n+1n} 0 {205n+0} 0 {205n+0+1n} {vdd} {205n+20n} {vdd} {205n+20n+1n} 0)
vfsh fsh0 0 pwl(0 0 {5n+0} 0 {5n+0+1n} {vdd} {5n+10n} {vdd} {5n+10n+1n} 0 {205n+0} 0 {205n+0+1n} {vdd} {205n+10n} {vdd} {205n+10n+1n} 0)
vfpre fpre0 0 pwl(0 0 {5n+10n} 0 {5n+10n+1n} {vdd} {5n+20n} {vdd} {5n+20n+1n} 0 {205n+10n} 0 {205n+10n+1n} {vdd} {205n+20n} {vdd} {205n+20n+1n} 0)
vpha pha0 0 pwl(0 0 {5n+20n} 0 {5n+20n+1n} {vdd} {5n+70n} {vdd} {5n+70n+1n} 0 {205n+20n} 0 {205n+20n+1n} {vdd} {205n+70n} {vdd} {205n+70n+1n} 0)
vphb phb0 0 pwl(0 {vdd} {5n+0} {vdd} {5n+0+1n} 0 {5n+70n} 0 {5n+70n+1n} {vdd} {205n+0} {vdd} {205n+0+1n} 0 {205n+70n} 0 {205n+70n+1n} {vdd})
vsar sar0 0 pwl(0 0 {5n+130n} 0 {5n+130n+1n} {vdd} {5n+170n} {vdd} {5n+170n+1n} 0 {205n+130n} 0 {205n+130n+1n} {vdd} {205n+170n} {vdd} {205n+170n+1n} 0)
vs0 s00 0 pwl(0 0 {5n+20n} 0 {5n+20n+1n} {vdd} {5n+70n} {vdd} {5n+70n+1n} 0 {5n+80n} 0 {5n+80n+1n} {vdd} {5n+130n} {vdd} {5n+130n+1n} 0 {205n+20n} 0 {205n+20n+1n} {vdd} {205n+70n} {vdd} {205n+70n+1n} 0 {ts1} 0 {ts1+1n} {vdd} {ts1+50n} {vdd} {ts1+50n+1n} 0)
rrst rst0 rst 100
rfsh fsh0 fsh 100
rfpre fpre0 fpre 100
rs0 s00 s0 100
rpha pha0 pha 100
rphb phb0 phb 100
rsar sar0 sar 100
rinj 0 inj 100

* DEVICES UNDER TEST
xdrv rst fsh fpre s0 pha phb inj sar rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sar_h vdda_drv vddh_drv 0 drivers
xdut csa out vfcf vpre vtune gain gain gain gain s0_h fsh_h fpre_h pha_h phb_h ib vdda_fcf 0 fcf
xsar out sar_h 0 sar_load

.control
set num_threads=1
save out xsar.top i(vfcfota) i(vdrv) i(vdrvh)
let steps = vector(7)
let steps[0] = 0
let steps[1] = 0.005
let steps[2] = 0.05
let steps[3] = 0.15
let steps[4] = 0.3
let steps[5] = 0.45
let steps[6] = 0.55
let stored = vector(7)
let k = 0
while k < 7
  let dvk = steps[k]
  alterparam dv2 = $&dvk
  reset
  tran 0.1n 380n
  meas tran vs find v(xsar.top) at=375n
  let stored[k] = vs
  if k = 0
    meas tran v_flip find v(out) at=285n
    meas tran v_sig find v(out) at=335n
    meas tran i_ota avg i(vfcfota) from=205n to=375n
    meas tran i_drv avg i(vdrv) from=205n to=375n
    meas tran i_drvh avg i(vdrvh) from=205n to=375n
    echo "out_after_flip_v = $&v_flip"
    echo "v0_store_v = $&vs"
    let iota = 1e6*i_ota
    let idrv = 1e6*i_drv
    let idrvh = 1e6*i_drvh
    echo "ota_ua = $&iota"
    echo "drivers_vdda_ua = $&idrv"
    echo "drivers_vddh_ua = $&idrvh"
  end
  let k = k + 1
end
let rise = stored - stored[0]
print steps stored rise
let gain_small = rise[1]/steps[1]
let gain_50mv = rise[2]/steps[2]
let gain_full = rise[6]/steps[6]
let line = steps*gain_full
let dev = rise - line
let inl = 1e3*maximum(abs(dev))
let swing = rise[6]
echo "gain_5mv = $&gain_small"
echo "gain_50mv = $&gain_50mv"
echo "gain_550mv = $&gain_full"
echo "swing_550mv_v = $&swing"
echo "inl_endpoint_mv = $&inl"
.endc
.end
