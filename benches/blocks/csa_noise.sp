csa amplifier input-referred voltage noise
.option reltol=1e-4

* SUPPLIES AND LEVELS
vdda vdda 0 {vdd}
vfcf vfcf 0 0.5
vref ref 0 dc 0.62 ac 1

* BIAS
* ib comes from the bias block, whose constant-gm current rises with
* temperature (9.8 uA at typical, 11.4 uA at 1.08 V and 85 C). Its other
* current outputs sink into diodes.
xbias bias_vcsa bias_vfcf bias_vpre bias_vdump ib ib_fcf ib_tune ib_dac vdda 0 bias
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* AMPLIFIER AS A FOLLOWER
* The reference source is the noise input, so the output noise over the gain
* is the amplifier's own input-referred voltage noise.
xamp out ref out ib vdda 0 csa_amp
xrin out vfcf 0 rppd w=1u l=57u

.control
set num_threads=1
noise v(out) vref dec 20 10k 100meg
setplot noise1
* dec 20 from 10 kHz puts 100 kHz, 1 MHz, 10 MHz and 31.6 MHz on points 20, 40, 60
* and 70
let en_100k = inoise_spectrum[20]
let en_1m = inoise_spectrum[40]
let en_10m = inoise_spectrum[60]
let en_32m = inoise_spectrum[70]
let grid_check = frequency[20]*frequency[60]/(frequency[40]*frequency[40])
echo "grid_check = $&grid_check"
let en_100k_nv = 1e9*en_100k
let en_1m_nv = 1e9*en_1m
let en_10m_nv = 1e9*en_10m
echo "en_100k_nv = $&en_100k_nv"
echo "en_1m_nv = $&en_1m_nv"
echo "en_10m_nv = $&en_10m_nv"
let en_32m_nv = 1e9*en_32m
echo "en_32m_nv = $&en_32m_nv"
.endc
.end
