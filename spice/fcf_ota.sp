.subckt fcf_ota inn inp out ib vdda vssa

* BIAS
xmb0 ib ib vssa vssa sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=20.68u ps=20.68u  ; gm/ID 20 at L 1u, 10 uA
xmb1 bp ib vssa vssa sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 5 uA
xmpd bp bp vdda vdda sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; gm/ID 15 at L 0.5u, 5 uA

* INPUT PAIR
xmt tail ib vssa vssa sg13_lv_nmos w=32u l=1u ng=4 ad=5.44p as=5.44p pd=40.68u ps=40.68u  ; 20 uA
xm1 m1 inn tail vssa sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=1.7p pd=13.4u ps=13.4u  ; gm/ID 20 at L 0.5u, 10 uA
xm2 a inp tail vssa sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=1.7p pd=13.4u ps=13.4u
xm3 m1 m1 vdda vdda sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; gm/ID 15 at L 0.25u, 10 uA, short for a high mirror pole
xm4 a m1 vdda vdda sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* SLEW BOOST
* The common source rises when the inverting input jumps at the flip, and the
* coupled gate then lifts a weak-inversion sink far above its rest current.
xmtb tail boost vssa vssa sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 5 uA at rest
xcb tail boost cap_cmim w=16u l=16u  ; 0.38 pF
xrb boost ib vssa rppd w=0.5u l=20u  ; 10 kOhm, 4 ns with the coupling cap

* CLASS-AB CONTROL
* The first stage drives the NMOS output directly and the PMOS output through
* the common-gate device xmf, whose gate sits two replica drops above ground.
* The rest current follows the loop xms1, xms2, xmf, xmno, and no bias is held
* on a capacitor, so a long sink leaves nothing to recover.
xmps vg bp vdda vdda sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 2.5 uA
xms2 vg vg vs vssa sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; replica of xmf
xms1 vs vs vssa vssa sg13_lv_nmos w=1.2u l=0.3u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u  ; replica of xmno, 1/5
xmpa gp bp vdda vdda sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 2.5 uA
xmf gp vg a vssa sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsa a ib vssa vssa sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; takes back the 2.5 uA of xmf

* OUTPUT
xmno out a vssa vssa sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; 12.5 uA at rest, sinks the pre-charge
xmpo out gp vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.04p as=2.04p pd=15.4u ps=15.4u

* COMPENSATION
xrz out z vssa rppd w=1u l=16u  ; 4.2 kOhm
xcc z a cap_cmim w=15u l=15u  ; 0.34 pF

* WIRING
xw1 inn vssa cparasitic c=10f
xw2 out vssa cparasitic c=20f
xw3 a vssa cparasitic c=5f
xw4 gp vssa cparasitic c=5f
.ends fcf_ota
