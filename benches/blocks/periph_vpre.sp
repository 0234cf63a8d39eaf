periph_vpre: vpre under the frame's pre-charge, its recovery and its noise
.option method=gear reltol=1e-4 rshunt=1e12
.param iprecharge=0

vsupply vdda 0 dc {vdd} ac 1
vhigh vddh 0 {vddh}

xdut vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias

xlcsa ib_csa ib_csa 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlfcf ib_fcf ib_fcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ib_tune ib_tune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ib_dac ib_dac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xgen gdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrgen gdump 0 0 rppd w=0.5u l=180u
xinj vdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xw_vpre vpre 0 cparasitic c=20f

* FCF CAPACITOR, SHORTED ON THE SUMMING NODE IN CYCLE 0, P1 ON VPRE AND P2 ON THE OUTPUT IN CYCLE 1
vfsh fshs 0 pulse(0 {vddh} 1n 1n 1n 8n 200n)
vfpre fpres 0 pulse(0 {vddh} 11n 1n 1n 8n 200n)
xrfsh fshs fsh 0 rppd w=0.5u l=2u
xrfpre fpres fpre 0 rppd w=0.5u l=2u
xcfcf p1 p2 cap_cmim w=38.7u l=38.7u
xshort p1 fsh p2 0 sg13_hv_nmos w=13.3u l=0.6u ng=1 ad=4.52p as=4.52p pd=26.6u ps=26.6u
xhold p2 fsh sum 0 sg13_hv_nmos w=13.3u l=0.6u ng=1 ad=4.52p as=4.52p pd=26.6u ps=26.6u
xpre1 vpre fpre p1 0 sg13_hv_nmos w=13.3u l=0.6u ng=1 ad=4.52p as=4.52p pd=26.6u ps=26.6u
xpre2 sum fpre p2 0 sg13_hv_nmos w=13.3u l=0.6u ng=1 ad=4.52p as=4.52p pd=26.6u ps=26.6u
* amplifier output stand-in at vfcf
xrsum sums sum 0 rppd w=2u l=2u
vsum sums 0 0.5

* AVERAGE PRE-CHARGE CURRENT FOR THE NOISE RUN, A PMOS MIRROR FROM A RESISTOR
xnoisegen ngen ngen vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrnoisegen ngen nsw 0 rppd w=0.5u l=360u
vnoisesw nsw 0 0
xnoiseout vpre ngen vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1

* NOISE AT THE OPERATING POINT OF THE RUNNING FRAME
* The switches are open at the operating point.
alter vnoisesw dc = 0
op
set supply_level = "$&v(vdda)"
let iload = -@n.xnoiseout.nsg13_lv_pmos[ids]*1e6
echo "noise_run_load_ua = $&iload"
noise v(vpre) vsupply dec 20 1k 1g
setplot noise2
let vn = onoise_total*1e6
echo "vpre_noise_uv = $&vn"

* FORTY FRAMES OF PRE-CHARGE FROM THE OPERATING POINT
* The zero level is vpre at the end of each pre-charge. From the second frame on it must sit on the last one.
setplot const
alter vnoisesw dc = $supply_level
save v(vpre) v(p1) v(p2) i(vsupply) v(xdut.xvprebuf.gate) v(xdut.xvprebuf.x) v(xdut.xvprebuf.rep)
tran 0.2n 8u
meas tran first_sample find v(vpre) at=19.9n
meas tran last_sample find v(vpre) at=7.8199u
let worst = 0
let frame = 1
while frame < 39
  let at_sample = frame*200n + 19.9n
  meas tran sample find v(vpre) at=$&at_sample
  let error = abs(sample - last_sample)
  if error > worst
    let worst = error
  end
  let frame = frame + 1
end
meas tran before_last find v(vpre) at=7.81u
meas tran sampled_last find v(vpre) at=7.8199u
meas tran sampled_prev find v(vpre) at=7.6199u
meas tran sampled_early find v(vpre) at=6.0199u
meas tran before_next find v(vpre) at=7.999u
meas tran vpre_avg avg v(vpre) from=7.8u to=8u
meas tran vpre_max max v(vpre) from=7.8u to=8u
meas tran across_p1 find v(p1) at=7.8199u
meas tran across_p2 find v(p2) at=7.8199u
meas tran supply_avg avg i(vsupply) from=7.8u to=8u
let rise = (vpre_max - before_last)*1000
let frame_change = (sampled_last - sampled_prev)*1e6
let drift = (sampled_last - sampled_early)*1e6
let recovery = (before_next - before_last)*1e6
let across = across_p2 - across_p1
let charge = across*2.25e-12*1e12
let first_error = (first_sample - sampled_last)*1e6
let later_error = worst*1e6
echo "first_frame_error_uv = $&first_error"
echo "later_frame_error_uv = $&later_error"
echo "vpre_sampled = $&sampled_last"
echo "vpre_average = $&vpre_avg"
echo "vpre_rise_mv = $&rise"
echo "frame_to_frame_uv = $&frame_change"
echo "drift_over_8_frames_uv = $&drift"
echo "recovery_error_uv = $&recovery"
echo "precharge_across = $&across"
echo "precharge_charge_pc = $&charge"
.endc
.end
