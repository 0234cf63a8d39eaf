.subckt fcf in out vfcf vpre vtune gain3 gain2 gain1 gain0 s0 fsh fpre pha phb ib vdda vssa

* INPUT RESISTOR
xrin in x vtune s0 vssa rin

* CAPACITOR ARRAY
* 15 units of 150 fF, grouped 8, 4, 2, 1; every unit is its own instance
* The unit is sized for about 1.6 mV a photon at typical.
xc3_0 t3 p2 cap_cmim w=10u l=10u
xc3_1 t3 p2 cap_cmim w=10u l=10u
xc3_2 t3 p2 cap_cmim w=10u l=10u
xc3_3 t3 p2 cap_cmim w=10u l=10u
xc3_4 t3 p2 cap_cmim w=10u l=10u
xc3_5 t3 p2 cap_cmim w=10u l=10u
xc3_6 t3 p2 cap_cmim w=10u l=10u
xc3_7 t3 p2 cap_cmim w=10u l=10u
xc2_0 t2 p2 cap_cmim w=10u l=10u
xc2_1 t2 p2 cap_cmim w=10u l=10u
xc2_2 t2 p2 cap_cmim w=10u l=10u
xc2_3 t2 p2 cap_cmim w=10u l=10u
xc1_0 t1 p2 cap_cmim w=10u l=10u
xc1_1 t1 p2 cap_cmim w=10u l=10u
xc0_0 t0 p2 cap_cmim w=10u l=10u

* GAIN ENABLES
* Widths follow the capacitance, so every branch has the same time constant.
xe3 p1 gain3 t3 vssa sg13_hv_nmos w=10.6u l=0.6u ng=2 ad=1.8p as=1.8p pd=11.28u ps=11.28u
xe2 p1 gain2 t2 vssa sg13_hv_nmos w=5.3u l=0.6u ng=1 ad=1.8p as=1.8p pd=11.28u ps=11.28u
xe1 p1 gain1 t1 vssa sg13_hv_nmos w=2.7u l=0.6u ng=1 ad=0.92p as=0.92p pd=6.08u ps=6.08u
xe0 p1 gain0 t0 vssa sg13_hv_nmos w=1.4u l=0.6u ng=1 ad=0.48p as=0.48p pd=3.48u ps=3.48u

* H-BRIDGE
xa1 p1 pha x vssa sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u  ; small, its charge lands on the summing node
xa2 p2 pha out vssa sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xb1 p1 phb out vssa sg13_hv_nmos w=13.4u l=0.6u ng=2 ad=2.28p as=2.28p pd=14.08u ps=14.08u
xb2 p2 phb x vssa sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u

* RESET
* The amplifier sits in unity gain through both steps. While the array is shorted its plates are held on the
* summing node, so every pre-charge starts from vfcf whatever the last frame held. The pre-charge then puts
* p1 on vpre and p2 on the amplifier output, so the sample is a correlated double sample of the summing node.
xsh p1 fsh p2 vssa sg13_hv_nmos w=10.6u l=0.6u ng=2 ad=1.8p as=1.8p pd=11.28u ps=11.28u
xh1 p1 fsh x vssa sg13_hv_nmos w=1.4u l=0.6u ng=1 ad=0.48p as=0.48p pd=3.48u ps=3.48u  ; carries only the parasitic charge
xp1 p1 fpre vpre vssa sg13_hv_nmos w=16u l=0.6u ng=2 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 0.2 kOhm
xp2 p2 fpre out vssa sg13_hv_nmos w=12u l=0.6u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u  ; 0.25 kOhm, so the pre-charge completes in its 10 ns
xr1 x fsh out vssa sg13_hv_nmos w=1.4u l=0.6u ng=1 ad=0.48p as=0.48p pd=3.48u ps=3.48u
xr2 x fpre out vssa sg13_hv_nmos w=4u l=0.6u ng=1 ad=1.36p as=1.36p pd=9.28u ps=9.28u  ; in the unity-gain loop, so no slower than the amplifier

* AMPLIFIER
xota x vfcf out ib vdda vssa fcf_ota

* WIRING
xw1 x vssa cparasitic c=15f
xw2 p1 vssa cparasitic c=20f
xw3 p2 vssa cparasitic c=50f
xw4 out vssa cparasitic c=20f
.ends fcf
