rimpix noise: ENC estimate from .noise at each instant of the frame, gated and sampled terms
* ngspice has no periodic noise analysis, so every term is a .noise of the circuit as it stands at one
* instant. The front end (sensor, CSA, R_in with S0 and trim) drives a summing node that a 0 V ammeter holds
* at 0.5 V. The FCF runs twice, at the end of the pre-charge and in store with the SAR-DAC on.
* Lower limits of the integrals, all printed: 1 kHz for the gated terms (|G(f)|^2 falls as f^2 below 1 MHz),
* 1 kHz for the sampled pair (its weight falls as f^2 below 1 MHz) and 1 kHz for the terms that count once
* (the zero level is taken afresh at least every millisecond).
.include benches/lib/vtune.sp
.param store = 0
.include spice/csa_core.sp
.include spice/fcf.sp
.include benches/lib/sar_load.sp

* SUPPLIES AND PERIPHERY
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdac 0 0 0 0 0 0 0 0 vinj ib_dac vdda 0 inj_dac
xw_vpre vpre 0 cparasitic c=20f
vtune vtune 0 {vtune_set}

* FRONT END
xsensor det 0 cap_cmim w=8.165u l=8.165u
iinput 0 det dc 0 ac 1
* The reference hold switch is open through the windows, as in a frame. The held node then has no DC path of
* its own, and the pair's gate leakage (about 7 pA at slow_cold) would set its level, so a noiseless 10 MOhm from
* vcsa holds it where the hold leaves it. Its corner with the 465 fF hold capacitor lies near 34 kHz, where the
* gated weight is 1e-4 of its peak.
vhold hold_gate 0 0
xcore det vcsa csa_out 0 hold_gate vinj 0 vddh vdump ib_csa vdda 0 csa_core
rref vcsa xcore.ref 10meg noisy=0
rdc det csa_out 1g noisy=0
* The nodeset starts the search at the rest levels (vcsa 0.62 V at every corner, csa_out 0.63 to 0.65 V) and
* moves nothing at the solution.
.nodeset v(det)=0.62 v(csa_out)=0.64 v(xcore.ref)=0.62 v(fcf_out)=0.5
xrin csa_out sum vtune vddh 0 rin
vmeter sum virtual 0
vvirtual virtual 0 0.5
hsense sense 0 vmeter 1

* FCF AT ONE INSTANT
* store = 0: end of the pre-charge, the amplifier in unity gain, p1 on vpre and p2 on its output.
* store = 1: orientation B holding through the array, SAR-DAC tracking. The held summing node has no DC
* path, so S0 is left on and R_in's input is tied to the output through 1 GOhm, noiseless. R_in then adds
* about 2 uV to the store term, which is left in.
* The pre-charge takes vpre from a stand-in (0.2 V, 20 kOhm, 50 pF), left out of the sum, because the
* real line's own noise is taken once from the bias block.
vfcf_ac fcf_ref vfcf dc 0 ac 1
vpre_source vpre_set 0 0.2
xrpre vpre_set vpre_standin 0 rppd w=1u l=77u
xcpre vpre_standin 0 cap_cmim w=182u l=182u
vphb phb 0 {store*vddh}
vfpre fpre 0 {(1-store)*vddh}
vs0 s0 0 {store*vddh}
vsar sample 0 {store*vddh}
xfcf hold fcf_out fcf_ref vpre_standin vtune vddh vddh vddh vddh s0 0 fpre 0 phb ib_fcf vdda 0 fcf
rhold hold fcf_out 1g noisy=0
xsar fcf_out sample 0 sar_load

* UNIT CAPACITOR OF THE ARRAY, for C_FCF at the corner
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=10u l=10u

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
set filetype=ascii
echo f_low_gated_hz = 1e3
echo f_low_pair_hz = 1e3
echo f_low_once_hz = 1e3
echo pair_dt_s = 150e-9

* OPERATING POINT AND CHARGE GAIN
op
let r_in = (v(csa_out) - v(virtual)) / i(vmeter)
echo r_in = $&r_in
let level = v(fcf_out)
echo fcf_out_precharge_v = $&level
let held = 1e3 * (v(xcore.ref) - v(vcsa))
echo held_reference_offset_mv = $&held
* summing-node current per input charge once the CSA has integrated it
ac dec 20 1k 1g
let gain_magnitude = mag(i(vmeter))
meas ac gain_at_10k find gain_magnitude at=10k
let charge_gain = gain_at_10k * 2 * pi * 10e3
echo charge_gain = $&charge_gain
let unit_current = mag(i(vunit))
meas ac unit_at_10k find unit_current at=10k
let c_fcf = 15 * unit_at_10k / (2 * pi * 10e3)
echo c_fcf = $&c_fcf

* GATED: FRONT-END CURRENT INTO THE SUMMING NODE
noise v(sense) iinput dec 40 1k 3g 1
setplot previous
write noise_front.raw

* GATED: AMPLIFIER AND VFCF LINE ON THE SUMMING NODE, FROM THE UNITY-GAIN PRE-CHARGE
noise v(fcf_out) vfcf_ac dec 40 1k 3g 1
setplot previous
write noise_amplifier.raw

* SAMPLED: CAPACITOR VOLTAGE AT THE END OF THE PRE-CHARGE, ACROSS THE EIGHT-UNIT GROUP
noise v(xfcf.p2,xfcf.t3) vfcf_ac dec 40 1k 3g 1
setplot previous
write noise_precharge.raw

* SAMPLED: VPRE LINE
noise v(vpre) vfcf_ac dec 40 1k 3g 1
setplot previous
write noise_vpre.raw

* SAMPLED: SAR-DAC PLATE IN STORE
alterparam store = 1
reset
op
let level = v(fcf_out)
echo fcf_out_store_v = $&level
noise v(xsar.top) vfcf_ac dec 40 1k 3g 1
setplot previous
write noise_store.raw
.endc
.end
