.subckt fcf in out vfcf vpre vtune gain3 gain2 gain1 gain0 s0 fsh fpre pha phb ib vdda vssa

* INPUT RESISTOR
xrin in x vtune s0 vssa rin

* CAPACITOR ARRAY
* 15 units of 186 fF, grouped 8, 4, 2, 1; every unit is its own instance
xc3_0 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_1 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_2 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_3 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_4 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_5 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_6 t3 p2 cap_cmim w=11.15u l=11.15u
xc3_7 t3 p2 cap_cmim w=11.15u l=11.15u
xc2_0 t2 p2 cap_cmim w=11.15u l=11.15u
xc2_1 t2 p2 cap_cmim w=11.15u l=11.15u
xc2_2 t2 p2 cap_cmim w=11.15u l=11.15u
xc2_3 t2 p2 cap_cmim w=11.15u l=11.15u
xc1_0 t1 p2 cap_cmim w=11.15u l=11.15u
xc1_1 t1 p2 cap_cmim w=11.15u l=11.15u
xc0_0 t0 p2 cap_cmim w=11.15u l=11.15u

* GAIN ENABLES
* Widths follow the capacitance, so every branch has the same time constant.
xe3 p1 gain3 t3 vssa sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xe2 p1 gain2 t2 vssa sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xe1 p1 gain1 t1 vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xe0 p1 gain0 t0 vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* H-BRIDGE
xa1 p1 pha x vssa sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; small, its charge lands on the summing node
xa2 p2 pha out vssa sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xb1 p1 phb out vssa sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xb2 p2 phb x vssa sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* RESET
* The amplifier sits in unity gain through both steps. While the array is shorted
* its plates are held on the summing node, so every pre-charge starts from vfcf,
* and the pre-charge returns the plate charge into the amplifier output, not into
* the vfcf line.
xsh p1 fsh p2 vssa sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.36p as=1.36p pd=10.72u ps=10.72u
xh1 p1 fsh x vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; carries only the parasitic charge
xp1 p1 fpre out vssa sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.04p as=2.04p pd=15.4u ps=15.4u  ; 0.2 kOhm
xp2 p2 fpre vpre vssa sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.04p as=2.04p pd=15.4u ps=15.4u
xr1 x fsh out vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr2 x fpre out vssa sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* AMPLIFIER
xota x vfcf out ib vdda vssa fcf_ota

* WIRING
xw1 x vssa cparasitic c=15f
xw2 p1 vssa cparasitic c=20f
xw3 p2 vssa cparasitic c=50f
xw4 out vssa cparasitic c=20f
.ends fcf
