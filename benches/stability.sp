rimpix stability: loop gain of every feedback loop by Tian's double injection
* The probe of each loop is a 0 V source from the amplifier output (x) to what it drives, with a current
* source into x. A 1 GOhm resistor across the CSA feedback and 50 kOhm across the FCF capacitor give the
* integrators a DC operating point; both act far below the crossover. A DC current into the input moves
* each loop to the end of its range.
.param iforce=0 ishift=0
.param vtune_set={vddh < 2.4 ? 1.86 : (vddh > 2.6 ? 1.24 : 1.556)}
.include benches/lib/sar_load.sp

* SUPPLIES AND PERIPHERY
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdac 0 0 0 0 0 0 0 0 vinj ib_dac vdda 0 inj_dac
vtune vtune 0 {vtune_set}

* CSA LOOP
xcsa_amp det vcsa csa_x ib_csa vdda 0 csa_amp
vprobe_csa csa_x csa_out dc 0 ac 0
iprobe_csa 0 csa_x dc 0 ac 0
xcsa_feedback det csa_out 0 0 csa_feedback
xcsa_inject vinj 0 vddh det vdump vdda 0 inj_cell
xsensor det 0 cap_cmim w=8.165u l=8.165u
xcsa_rin csa_out csa_sum vtune vddh 0 rin
vcsa_sum csa_sum 0 0.5
rdc_csa det csa_out 1g
idc_csa 0 det dc {iforce}
* At slow_cold gmin and source stepping fail here, and the transient fallback leaves the CSA railed. The
* nodeset starts the search at the rest level and moves nothing at the solution.
.nodeset v(det)=0.62 v(csa_out)=0.62

* FCF LOOP, orientation B with every capacitor enabled and the SAR-DAC tracking
xfcf_ota fcf_sum vfcf fcf_x ib_fcf vdda 0 fcf_ota
vprobe_fcf fcf_x fcf_out dc 0 ac 0
iprobe_fcf 0 fcf_x dc 0 ac 0
xfcf_rin fcf_in fcf_sum vtune vddh 0 rin
vfcf_in fcf_in 0 0.5
xb1 fcf_p1 vddh fcf_out 0 sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xb2 fcf_p2 vddh fcf_sum 0 sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xe3 fcf_p1 vddh fcf_t 0 sg13_hv_nmos w=15u l=0.45u ng=3 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xc_fcf fcf_t fcf_p2 cap_cmim w=43.2u l=43.2u
xw_sum fcf_sum 0 cparasitic c=15f
xw_p1 fcf_p1 0 cparasitic c=20f
xw_p2 fcf_p2 0 cparasitic c=50f
xw_out fcf_out 0 cparasitic c=20f
xsar fcf_out vddh 0 sar_load
rdc_fcf fcf_out fcf_sum 50k
idc_fcf 0 fcf_sum dc {ishift}

.control
set wr_singlescale
set wr_vecnames

* CSA MIN
alterparam iforce = 0
alterparam ishift = 0
reset
op
let level = v(csa_out)
echo level_csa_min = $&level
alter @vprobe_csa[acmag] = 1
alter @iprobe_csa[acmag] = 0
ac dec 40 1k 10g
let vx1 = v(csa_x)
let ix1 = i(vprobe_csa)
set voltage_run = $curplot
alter @vprobe_csa[acmag] = 0
alter @iprobe_csa[acmag] = 1
ac dec 40 1k 10g
let vx2 = v(csa_x)
let ix2 = i(vprobe_csa)
wrdata loop_csa_min.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_csa[acmag] = 0

* CSA MAX
alterparam iforce = 0.42n
alterparam ishift = 0
reset
op
let level = v(csa_out)
echo level_csa_max = $&level
alter @vprobe_csa[acmag] = 1
alter @iprobe_csa[acmag] = 0
ac dec 40 1k 10g
let vx1 = v(csa_x)
let ix1 = i(vprobe_csa)
set voltage_run = $curplot
alter @vprobe_csa[acmag] = 0
alter @iprobe_csa[acmag] = 1
ac dec 40 1k 10g
let vx2 = v(csa_x)
let ix2 = i(vprobe_csa)
wrdata loop_csa_max.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_csa[acmag] = 0

* FCF LOW
alterparam iforce = 0
alterparam ishift = 3.8u
reset
op
let level = v(fcf_out)
echo level_fcf_low = $&level
alter @vprobe_fcf[acmag] = 1
alter @iprobe_fcf[acmag] = 0
ac dec 40 1k 10g
let vx1 = v(fcf_x)
let ix1 = i(vprobe_fcf)
set voltage_run = $curplot
alter @vprobe_fcf[acmag] = 0
alter @iprobe_fcf[acmag] = 1
ac dec 40 1k 10g
let vx2 = v(fcf_x)
let ix2 = i(vprobe_fcf)
wrdata loop_fcf_low.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_fcf[acmag] = 0

* FCF MID
alterparam iforce = 0
alterparam ishift = -2.2u
reset
op
let level = v(fcf_out)
echo level_fcf_mid = $&level
alter @vprobe_fcf[acmag] = 1
alter @iprobe_fcf[acmag] = 0
ac dec 40 1k 10g
let vx1 = v(fcf_x)
let ix1 = i(vprobe_fcf)
set voltage_run = $curplot
alter @vprobe_fcf[acmag] = 0
alter @iprobe_fcf[acmag] = 1
ac dec 40 1k 10g
let vx2 = v(fcf_x)
let ix2 = i(vprobe_fcf)
wrdata loop_fcf_mid.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_fcf[acmag] = 0

* FCF HIGH
alterparam iforce = 0
alterparam ishift = -9.2u
reset
op
let level = v(fcf_out)
echo level_fcf_high = $&level
alter @vprobe_fcf[acmag] = 1
alter @iprobe_fcf[acmag] = 0
ac dec 40 1k 10g
let vx1 = v(fcf_x)
let ix1 = i(vprobe_fcf)
set voltage_run = $curplot
alter @vprobe_fcf[acmag] = 0
alter @iprobe_fcf[acmag] = 1
ac dec 40 1k 10g
let vx2 = v(fcf_x)
let ix2 = i(vprobe_fcf)
wrdata loop_fcf_high.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_fcf[acmag] = 0

* The reference buffers and the tune loop are not probed yet, so the figure stays open.
echo loops = 8
.endc
.end
