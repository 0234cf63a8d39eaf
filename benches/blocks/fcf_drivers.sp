Switch drivers: non-overlap, level shift and supply step
.option method=gear reltol=1e-4
.include spice/drivers.sp
.param tstep = 150n

* SUPPLIES, VDDA STEPS BY 50 MV IN 1 NS
vdda vdda 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.05})
vddh vddh 0 {vddh}
vmeas vdda vdda_drv 0
vmeash vddh vddh_drv 0

* SEQUENCER PHASES, 1 NS EDGES, INJECTION STROBE IN TEST MODE
vrst rst0 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
vfsh fsh0 0 pwl(0 0 5n 0 6n {vdd} 15n {vdd} 16n 0)
vfpre fpre0 0 pwl(0 0 15n 0 16n {vdd} 25n {vdd} 26n 0)
vs0 s00 0 pwl(0 0 25n 0 26n {vdd} 75n {vdd} 76n 0 85n 0 86n {vdd} 135n {vdd} 136n 0)
vpha pha0 0 pwl(0 0 25n 0 26n {vdd} 75n {vdd} 76n 0)
vphb phb0 0 pwl(0 {vdd} 5n {vdd} 6n 0 75n 0 76n {vdd})
vinj inj0 0 pwl(0 0 65n 0 66n {vdd} 85n {vdd} 86n 0)
vsar sar0 0 pwl(0 0 135n 0 136n {vdd} 175n {vdd} 176n 0)
rrst rst0 rst 100
rfsh fsh0 fsh 100
rfpre fpre0 fpre 100
rs0 s00 s0 100
rpha pha0 pha 100
rphb phb0 phb 100
rinj inj0 inj 100
rsar sar0 sar 100

xdut rst fsh fpre s0 pha phb inj sar rst_h hold_h fsh_h fpre_h s0_h pha_h phb_h inj_h injb_h sar_h vdda_drv vddh_drv 0 drivers

* SWITCH GATE LOADS
xla1 0 pha_h 0 0 sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u
xla2 0 pha_h 0 0 sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xlb1 0 phb_h 0 0 sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u
xlb2 0 phb_h 0 0 sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xls0 0 s0_h 0 0 sg13_hv_nmos w=5.4u l=0.6u ng=1 ad=1.84p as=1.84p pd=11.48u ps=11.48u
xlfsh 0 fsh_h 0 0 sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xlfpre 0 fpre_h 0 0 sg13_hv_nmos w=23u l=0.6u ng=4 ad=1.96p as=1.96p pd=12.88u ps=12.88u
xlsar 0 sar_h 0 0 sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u
xw1 rst_h 0 cparasitic c=20f
xw2 hold_h 0 cparasitic c=20f
xw3 inj_h 0 cparasitic c=10f
xw4 injb_h 0 cparasitic c=10f
xw5 pha_h 0 cparasitic c=10f
xw6 phb_h 0 cparasitic c=10f

.control
set num_threads=1
save vddh_drv pha_h phb_h s0_h fsh_h fpre_h rst_h hold_h inj_h injb_h sar_h i(vmeas) i(vmeash)
tran 0.02n 200n
let half = v(vddh_drv)[0]/2
meas tran pha_fall when v(pha_h)=$&half fall=1
meas tran phb_rise when v(phb_h)=$&half rise=1
meas tran fsh_fall when v(fsh_h)=$&half fall=1
meas tran fpre_rise when v(fpre_h)=$&half rise=1
meas tran fpre_fall when v(fpre_h)=$&half fall=1
meas tran pha_rise when v(pha_h)=$&half rise=1
meas tran s0_rise1 when v(s0_h)=$&half rise=1
meas tran s0_fall1 when v(s0_h)=$&half fall=1
meas tran s0_rise2 when v(s0_h)=$&half rise=2
meas tran s0_fall2 when v(s0_h)=$&half fall=2
meas tran rst_fall when v(rst_h)=$&half fall=1
meas tran hold_fall when v(hold_h)=$&half fall=1
meas tran inj_rise when v(inj_h)=$&half rise=1
meas tran injb_fall when v(injb_h)=$&half fall=1
meas tran inj_fall when v(inj_h)=$&half fall=1
meas tran injb_rise when v(injb_h)=$&half rise=1
meas tran s0_high_before find v(s0_h) at=149n
meas tran s0_high_after max v(s0_h) from=150n to=160n
meas tran pha_low_after max v(pha_h) from=150n to=160n
meas tran sar_high_before find v(sar_h) at=149n
meas tran sar_high_min min v(sar_h) from=150n to=160n
meas tran i_vdda avg i(vmeas) from=5n to=145n
meas tran i_vddh avg i(vmeash) from=5n to=145n
meas tran i_vddh_quiet avg i(vmeash) from=100n to=130n
let ihq = 1e6*i_vddh_quiet
echo "drivers_vddh_static_ua = $&ihq"
let gap_flip = 1e9*(phb_rise - pha_fall)
let gap_reset = 1e9*(fpre_rise - fsh_fall)
let gap_start = 1e9*(pha_rise - fpre_fall)
let window_a = 1e9*(s0_fall1 - s0_rise1)
let window_b = 1e9*(s0_fall2 - s0_rise2)
let hold_lead = 1e9*(rst_fall - hold_fall)
let inj_overlap_on = 1e9*(injb_fall - inj_rise)
let inj_overlap_off = 1e9*(inj_fall - injb_rise)
let step_on = 1e3*(s0_high_after - s0_high_before)
let step_sar = 1e3*(sar_high_min - sar_high_before)
let step_off = 1e3*pha_low_after
let ia = 1e6*i_vdda
let ih = 1e6*i_vddh
echo "flip_gap_ns = $&gap_flip"
echo "reset_gap_ns = $&gap_reset"
echo "baseline_gap_ns = $&gap_start"
echo "s0_baseline_ns = $&window_a"
echo "s0_signal_ns = $&window_b"
echo "hold_before_rst_ns = $&hold_lead"
echo "inj_overlap_on_ns = $&inj_overlap_on"
echo "inj_overlap_off_ns = $&inj_overlap_off"
echo "vdda_step_on_gate_mv = $&step_on"
echo "vdda_step_on_sar_gate_mv = $&step_sar"
echo "vdda_step_off_gate_mv = $&step_off"
echo "drivers_vdda_ua = $&ia"
echo "drivers_vddh_ua = $&ih"
.endc
.end
