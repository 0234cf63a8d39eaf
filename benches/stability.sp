rimpix stability: loop gain of every feedback loop by Tian's double injection
* The probe of each loop is a 0 V source from the amplifier output (x) to what it drives, with a current
* source into x. A 1 GOhm resistor across the CSA feedback and 50 kOhm across the FCF capacitor give the
* integrators a DC operating point; both act far below the crossover. A DC current into the input moves
* each loop to the end of its range. The periphery's loops are second instances of the buffers and of the
* tune amplifier, fed from the bias block's own internal nodes and loaded as in the channel.
.param iforce=0 ishift=0
.include benches/lib/vtune.sp
.include benches/lib/sar_load.sp
* The tune loop is probed through its parts, so its file is included whole. The CSA loop is opened on the
* schematic of the core's children; the drawn core's own loop is held on its extracted netlist by the core
* bench of rimpix_core.
.include spice/tune.sp
.include spice/csa_amp.sp
.include spice/csa_feedback.sp
.include spice/inj_cell.sp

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
xb1 fcf_p1 vddh fcf_out 0 sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xb2 fcf_p2 vddh fcf_sum 0 sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u
xe3 fcf_p1 vddh fcf_t 0 sg13_hv_nmos w=20u l=0.6u ng=4 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xc_fcf fcf_t fcf_p2 cap_cmim w=38.7u l=38.7u
xw_sum fcf_sum 0 cparasitic c=15f
xw_p1 fcf_p1 0 cparasitic c=20f
xw_p2 fcf_p2 0 cparasitic c=50f
xw_out fcf_out 0 cparasitic c=20f
xsar fcf_out vddh 0 sar_load
rdc_fcf fcf_out fcf_sum 50k
idc_fcf 0 fcf_sum dc {ishift}

* VPRE BUFFER, reservoir and the average pre-charge current of a running frame
xvpre_buffer xbias.prein vpre_x vpre_y xbias.pref vdda 0 bias_vpre
vprobe_vpre vpre_x vpre_y dc 0 ac 0
iprobe_vpre 0 vpre_x dc 0 ac 0
xvpre_c1 vpre_y 0 cap_cmim w=91u l=91u
xvpre_c2 vpre_y 0 cap_cmim w=91u l=91u
xvpre_c3 vpre_y 0 cap_cmim w=91u l=91u
xvpre_c4 vpre_y 0 cap_cmim w=91u l=91u
xvpre_w vpre_y 0 cparasitic c=20f
xvpre_gen vpre_gen vpre_gen vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xvpre_rgen vpre_gen 0 0 rppd w=0.5u l=290u
xvpre_load vpre_y vpre_gen vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 4.2 uA

* VDUMP BUFFER, reservoir, no injection current
xvdump_buffer vcsa vdump_y vdump_x xbias.pref xbias.nself vdda 0 bias_vdump
vprobe_vdump vdump_x vdump_y dc 0 ac 0
iprobe_vdump 0 vdump_x dc 0 ac 0
xvdump_c1 vdump_y 0 cap_cmim w=90u l=90u
xvdump_w vdump_y 0 cparasitic c=20f

* TUNE COPIES, each with its line capacitance and the replica's current
xcopy_source vcsa csab_y csab_x ib_tune vdda 0 tune_source_copy
vprobe_csab csab_x csab_y dc 0 ac 0
iprobe_csab 0 csab_x dc 0 ac 0
xcsab_c1 csab_y 0 cap_cmim w=45u l=45u
xcsab_c2 csab_y 0 cap_cmim w=45u l=45u
xcsab_c3 csab_y 0 cap_cmim w=45u l=45u
xcsab_c4 csab_y 0 cap_cmim w=45u l=45u
xcsab_load csab_y 0 0 rppd w=0.5u l=140u ; 8.5 uA
xcopy_sink vfcf fcfb_y fcfb_x ib_tune vdda 0 tune_sink_copy
vprobe_fcfb fcfb_x fcfb_y dc 0 ac 0
iprobe_fcfb 0 fcfb_x dc 0 ac 0
xfcfb_c1 fcfb_y 0 cap_cmim w=45u l=45u
xfcfb_c2 fcfb_y 0 cap_cmim w=45u l=45u
xfcfb_c3 fcfb_y 0 cap_cmim w=45u l=45u
xfcfb_c4 fcfb_y 0 cap_cmim w=45u l=45u
xfcfb_load vdda fcfb_y 0 rppd w=0.5u l=158u ; 8.5 uA

* TUNE LOOP
* The switched capacitor is averaged from x to 2 vfcf - vcsa, the level that its charge packets see: 28 kOhm,
* twice the R_in at which the loop locks on periph_tune at typical. 1/(f 2 C_half) is 33 kOhm at 25 MHz; the
* plate switches' charge takes about 14 % off it. The copies are second instances with their own lines.
xtune_copy_source vcsa tune_csab tune_csab ib_tune vdda 0 tune_source_copy
xtune_copy_sink vfcf tune_fcfb tune_fcfb ib_tune vdda 0 tune_sink_copy
xtune_cs1 tune_csab 0 cap_cmim w=45u l=45u
xtune_cs2 tune_csab 0 cap_cmim w=45u l=45u
xtune_cs3 tune_csab 0 cap_cmim w=45u l=45u
xtune_cs4 tune_csab 0 cap_cmim w=45u l=45u
xtune_cf1 tune_fcfb 0 cap_cmim w=45u l=45u
xtune_cf2 tune_fcfb 0 cap_cmim w=45u l=45u
xtune_cf3 tune_fcfb 0 cap_cmim w=45u l=45u
xtune_cf4 tune_fcfb 0 cap_cmim w=45u l=45u
xtune_stand tune_csab tune_fcfb 0 rppd w=0.5u l=480u
xtune_rep1 tune_csab tune_mid tune_vt vddh 0 rin
xtune_rep2 tune_mid tune_sum tune_vt vddh 0 rin
xtune_cx tune_sum 0 cap_cmim w=36u l=36u
etune_low tune_low 0 poly(2) tune_fcfb 0 tune_csab 0 0 2 -1
xtune_sc tune_sum tune_low 0 rppd w=0.5u l=54.6u
xtune_amp tune_fcfb tune_sum tune_x ib_tune vdda vddh 0 tune_amp
vprobe_tune tune_x tune_vt dc 0 ac 0
iprobe_tune 0 tune_x dc 0 ac 0
xtune_l1 tune_vt tune_l1 0 rppd w=0.5u l=200u
xtune_l2 tune_l1 tune_l2 0 rppd w=0.5u l=200u
xtune_lc1 tune_l2 0 cap_cmim w=8.2u l=8.2u
xtune_l3 tune_l2 tune_l3 0 rppd w=0.5u l=200u
xtune_l4 tune_l3 tune_line 0 rppd w=0.5u l=200u
xtune_lc2 tune_line 0 cap_cmim w=16u l=16u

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

* VPRE BUFFER
alterparam iforce = 0
alterparam ishift = 0
reset
op
let level = v(vpre_x)
echo level_vpre = $&level
alter @vprobe_vpre[acmag] = 1
alter @iprobe_vpre[acmag] = 0
ac dec 40 10 10g
let vx1 = v(vpre_x)
let ix1 = i(vprobe_vpre)
set voltage_run = $curplot
alter @vprobe_vpre[acmag] = 0
alter @iprobe_vpre[acmag] = 1
ac dec 40 10 10g
let vx2 = v(vpre_x)
let ix2 = i(vprobe_vpre)
wrdata loop_vpre.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_vpre[acmag] = 0

* VDUMP BUFFER
alterparam iforce = 0
alterparam ishift = 0
reset
op
let level = v(vdump_x)
echo level_vdump = $&level
alter @vprobe_vdump[acmag] = 1
alter @iprobe_vdump[acmag] = 0
ac dec 40 10 10g
let vx1 = v(vdump_x)
let ix1 = i(vprobe_vdump)
set voltage_run = $curplot
alter @vprobe_vdump[acmag] = 0
alter @iprobe_vdump[acmag] = 1
ac dec 40 10 10g
let vx2 = v(vdump_x)
let ix2 = i(vprobe_vdump)
wrdata loop_vdump.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_vdump[acmag] = 0

* VCSA COPY
alterparam iforce = 0
alterparam ishift = 0
reset
op
let level = v(csab_x)
echo level_copy_vcsa = $&level
alter @vprobe_csab[acmag] = 1
alter @iprobe_csab[acmag] = 0
ac dec 40 100 10g
let vx1 = v(csab_x)
let ix1 = i(vprobe_csab)
set voltage_run = $curplot
alter @vprobe_csab[acmag] = 0
alter @iprobe_csab[acmag] = 1
ac dec 40 100 10g
let vx2 = v(csab_x)
let ix2 = i(vprobe_csab)
wrdata loop_copy_vcsa.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_csab[acmag] = 0

* VFCF COPY
alterparam iforce = 0
alterparam ishift = 0
reset
op
let level = v(fcfb_x)
echo level_copy_vfcf = $&level
alter @vprobe_fcfb[acmag] = 1
alter @iprobe_fcfb[acmag] = 0
ac dec 40 100 10g
let vx1 = v(fcfb_x)
let ix1 = i(vprobe_fcfb)
set voltage_run = $curplot
alter @vprobe_fcfb[acmag] = 0
alter @iprobe_fcfb[acmag] = 1
ac dec 40 100 10g
let vx2 = v(fcfb_x)
let ix2 = i(vprobe_fcfb)
wrdata loop_copy_vfcf.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_fcfb[acmag] = 0

* TUNE LOOP
alterparam iforce = 0
alterparam ishift = 0
reset
op
let level = v(tune_x)
echo level_tune = $&level
alter @vprobe_tune[acmag] = 1
alter @iprobe_tune[acmag] = 0
ac dec 40 10 10g
let vx1 = v(tune_x)
let ix1 = i(vprobe_tune)
set voltage_run = $curplot
alter @vprobe_tune[acmag] = 0
alter @iprobe_tune[acmag] = 1
ac dec 40 10 10g
let vx2 = v(tune_x)
let ix2 = i(vprobe_tune)
wrdata loop_tune.dat {$voltage_run}.vx1 {$voltage_run}.ix1 vx2 ix2
alter @iprobe_tune[acmag] = 0

echo loops = 10
.endc
.end
