.subckt fcf_ota inn inp out ib vdda vssa

* BIAS
xmb0 ib ib vssa vssa sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=20.68u ps=20.68u  ; gm/ID 20 at L 1u, 10 uA
xmb1 bp ib vssa vssa sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 2.5 uA, 3.6 with its drain high
xmpd bp bp vdda vdda sg13_lv_pmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; long, so the two sources below it add little noise
xcbp bp vdda cap_cmim w=26u l=26u  ; 1 pF, filters the noise of xmb1 and xmpd

* INPUT PAIR
xmt tail ib vssa vssa sg13_lv_nmos w=70.4u l=1u ng=12 ad=5.98p as=5.98p pd=47.6u ps=47.6u  ; 36 uA, its drain only 0.2 V up
xm1 m1 inn tail vssa sg13_lv_nmos w=36u l=0.5u ng=6 ad=4.08p as=4.08p pd=28.1u ps=28.1u  ; gm/ID 24 at 18 uA, 0.46 mS
xm2 a inp tail vssa sg13_lv_nmos w=36u l=0.5u ng=6 ad=4.08p as=4.08p pd=28.1u ps=28.1u
xm3 m1 m1 vdda vdda sg13_lv_pmos w=9u l=1u ng=2 ad=1.53p as=1.53p pd=10.4u ps=10.4u  ; gm/ID 8, so gm_load/gm_pair is 0.34
xm4 a m1 vdda vdda sg13_lv_pmos w=9u l=1u ng=2 ad=1.53p as=1.53p pd=10.4u ps=10.4u

* SLEW BOOST
* The common source rises when the inverting input jumps at the flip, and the
* coupled gate then lifts a weak-inversion sink far above its rest current.
xmtb tail boost vssa vssa sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 1.7 uA at rest
xcb tail boost cap_cmim w=16u l=16u  ; 0.38 pF
xrb boost ib vssa rppd w=0.5u l=20u  ; 10 kOhm, 4 ns with the coupling cap

* CLASS-AB CONTROL
* The first stage drives the NMOS output directly and the PMOS output through
* the common-gate device xmf, whose gate sits two replica drops above ground.
* A coupling capacitor from a to gp is left out on purpose, because its high-frequency
* path against the slow one through xmf left a 10 ns tail in the store settling.
* The rest current follows the loop xms1, xms2, xmf, xmno, and no bias is held
* on a capacitor, so a long sink leaves nothing to recover.
xmps vg bp vdda vdda sg13_lv_pmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 2.5 uA, a quarter of xmpa
xms2 vg vg vs vssa sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; replica of xmf at 1/4
xcg vg vssa cap_cmim w=26u l=26u  ; 1 pF, keeps the noise of xmps and bp off the output
xms1 vs vs vssa vssa sg13_lv_nmos w=3.6u l=0.3u ng=1 ad=1.22p as=1.22p pd=7.88u ps=7.88u  ; replica of xmno, sets 33 uA (13 at slow_cold)
xmpa gp bp vdda vdda sg13_lv_pmos w=12u l=2u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u  ; 9 uA, less costs the store settling at slow_cold
xmf gp vg a vssa sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsa a ib vssa vssa sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=18.68u ps=18.68u  ; takes back the current of xmf

* MINIMUM PMOS CURRENT
* The SAR-DAC's charge lifts a and gp when it dumps upward, which would cut xmpo off and leave the output to
* undershoot. xmfp pulls gp down towards a as xmpo falls below its rest current, and carries 3.4 uA at rest.
xmr1 r1 r1 vdda vdda sg13_lv_pmos w=3u l=0.3u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; replica of xmpo at 1/10
xmr2 vgp vgp r1 vdda sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; replica of xmfp at 1/8
xmrs vgp ib vssa vssa sg13_lv_nmos w=3.2u l=1u ng=1 ad=1.09p as=1.09p pd=7.08u ps=7.08u  ; 1.4 uA
xcgp vgp vdda cap_cmim w=26u l=26u  ; 1 pF, keeps the noise of xmrs off gp
xmfp a vgp gp vdda sg13_lv_pmos w=16u l=0.3u ng=2 ad=2.72p as=2.72p pd=18.68u ps=18.68u

* OUTPUT
xmno out a vssa vssa sg13_lv_nmos w=14.4u l=0.3u ng=3 ad=1.63p as=1.63p pd=10.28u ps=10.28u  ; a second pole above the crossover with the SAR-DAC on
xmpo out gp vdda vdda sg13_lv_pmos w=30u l=0.3u ng=6 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; sources the pre-charge

* COMPENSATION
* The Miller capacitor sets the closed-loop time constant near 3.9 ns with the
* pair's 0.46 mS. The zero resistor sets the undershoot after an upward SAR-DAC
* dump at slow_cold. With the 150 fF array units 3.2 kOhm left a 0.65 mV tail at
* 40 ns and 4.2 kOhm 1.4 mV, while 2.4 kOhm keeps the store margin near 50 deg.
xrz out z vssa rppd w=1u l=9u  ; 2.4 kOhm
xcc z a cap_cmim w=26.8u l=26.8u  ; 1.08 pF

* WIRING
xw1 inn vssa cparasitic c=10f
xw2 out vssa cparasitic c=20f
xw3 a vssa cparasitic c=5f
xw4 gp vssa cparasitic c=5f
.ends fcf_ota
