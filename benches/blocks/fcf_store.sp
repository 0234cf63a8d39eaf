FCF store settling with the SAR-DAC holding the other end of the swing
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
.param tsar2 = 600n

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
vsar sar0 0 pwl(0 0 {5n+130n} 0 {5n+130n+1n} {vdd} {5n+170n} {vdd} {5n+170n+1n} 0 {205n+130n} 0 {205n+130n+1n} {vdd} {tsar2} {vdd} {tsar2+1n} 0)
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
save out xsar.top
* The SAR-DAC stays on to 600 ns in frame 2, so its node at 555 ns is the final value.

* rising step: SAR holds about 0.2 V, frame 2 ends near 0.82 V
alterparam dv1 = 0
alterparam dv2 = 0.55
reset
tran 0.1n 560n
meas tran a170 find v(xsar.top) at=375n
meas tran afin find v(xsar.top) at=555n
set up_170 = $&a170
set up_fin = $&afin

* falling step: SAR holds about 0.82 V, frame 2 ends near 0.2 V
alterparam dv1 = 0.55
alterparam dv2 = 0
reset
tran 0.1n 560n
meas tran b170 find v(xsar.top) at=375n
meas tran bfin find v(xsar.top) at=555n
set dn_170 = $&b170
set dn_fin = $&bfin

* zero frame after a full frame and after a zero frame, sampled at 170 ns and read at 195 ns
alterparam tsar2 = 375n
reset
tran 0.1n 400n
meas tran zhigh find v(xsar.top) at=395n
set zero_after_high = $&zhigh
alterparam dv1 = 0
reset
tran 0.1n 400n
meas tran zlow find v(xsar.top) at=395n

let err_up = 1e3*($up_170 - $up_fin)
let err_dn = 1e3*($dn_170 - $dn_fin)
let memory = 1e3*($zero_after_high - zlow)
echo "store_final_high_v = $up_fin"
echo "store_final_low_v = $dn_fin"
echo "store_error_rising_mv = $&err_up"
echo "store_error_falling_mv = $&err_dn"
echo "zero_after_zero_frame_v = $&zlow"
echo "memory_after_full_frame_mv = $&memory"
.endc
.end
