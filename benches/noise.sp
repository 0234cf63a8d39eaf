rimpix noise: summing-node current noise at the integration operating point, estimated from .noise
* The front end (sensor, CSA, R_in with S0 and trim, vcsa) drives the summing node, which a 0 V ammeter
* holds at 0.5 V as the FCF amplifier would. The vfcf line's own noise reaches the summing node through the
* amplifier's positive input, so it is read apart and added to the amplifier's input noise. A 1 GOhm noiseless resistor across the CSA
* feedback gives the integrator a DC operating point; it acts below 2 kHz. The reference hold switch is
* left on, so the vcsa line's noise reaches the CSA (pessimistic: in the frame it is sampled and removed by
* the flip). The FCF amplifier is run alone in unity gain with its SAR-DAC load for its own noise.
.param vtune_set={vddh < 2.4 ? 1.86 : (vddh > 2.6 ? 1.24 : 1.556)}
.include spice/csa_core.sp
.include benches/lib/sar_load.sp

* SUPPLIES AND PERIPHERY
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
xbias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias
xload_tune ib_tune ib_tune 0 0 sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xdac 0 0 0 0 0 0 0 0 vinj ib_dac vdda 0 inj_dac
vtune vtune 0 {vtune_set}

* FRONT END
xsensor det 0 cap_cmim w=8.165u l=8.165u
iinput 0 det dc 0 ac 1
xcore det vcsa csa_out 0 vddh vinj 0 vddh vdump ib_csa vdda 0 csa_core
rdc det csa_out 1g noisy=0
* At slow_cold gmin and source stepping fail here, and the transient fallback leaves the CSA railed. The
* nodeset starts the search at the rest level and moves nothing at the solution.
.nodeset v(det)=0.62 v(csa_out)=0.62
xrin csa_out sum vtune vddh 0 rin
vmeter sum virtual 0
vvirtual virtual 0 0.5
hsense sense 0 vmeter 1

* FCF AMPLIFIER IN UNITY GAIN
xota ota_out ota_in ota_out ib_fcf vdda 0 fcf_ota
vota_in ota_in ota_ref dc 0 ac 1
vota_ref ota_ref 0 0.5
xsar ota_out vddh 0 sar_load

.control
set wr_singlescale
set wr_vecnames
op
let r_in = (v(csa_out) - v(virtual)) / i(vmeter)
echo r_in = $&r_in

* CHARGE GAIN, summing-node current per input charge once the CSA has integrated it
ac dec 20 1k 1g
let gain_magnitude = mag(i(vmeter))
meas ac gain_at_10k find gain_magnitude at=10k
let charge_gain = gain_at_10k * 2 * pi * 10e3
echo charge_gain = $&charge_gain

* FRONT-END CURRENT NOISE
noise v(sense) iinput dec 40 1k 3g
setplot previous
let front = onoise_spectrum
wrdata front_noise.dat front

* AMPLIFIER NOISE: input-referred and at its output
noise v(ota_out) vota_in dec 40 1k 3g
setplot previous
let input_referred = inoise_spectrum
let at_output = onoise_spectrum
wrdata ota_noise.dat input_referred at_output

* VFCF LINE NOISE
noise v(vfcf) vota_in dec 40 1k 3g
setplot previous
let line = onoise_spectrum
wrdata vfcf_noise.dat line

* CAPACITANCES OF THE FCF: the array at gain code 15, and the summing node's own load (amplifier gate,
* switch junctions and wiring), estimated from the schematic
echo c_fcf = 2.797e-12
echo c_par = 0.10e-12
.endc
.end
