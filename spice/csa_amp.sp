.subckt csa_amp in ref out ib vdda vssa

* BIAS
* The PMOS gate line and the vcp current source are cascoded, so a vdda step
* moves neither the folding currents nor vcp.
xmb0 ib ib vssa vssa sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u  ; gm/ID 15.8 at L 1u, 10 uA
xmb1 pbc ib vssa vssa sg13_lv_nmos w=7.2u l=1u ng=1 ad=2.448p as=2.448p pd=15.08u ps=15.08u  ; wider than xmb0 for its lower drain voltage
xmb1c pb vcn pbc vssa sg13_lv_nmos w=24u l=0.5u ng=2 ad=4.08p as=8.16p pd=0.68u ps=49.36u  ; wide, so pbc keeps 0.2 V
xmpd pb pb vdda vdda sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; gm/ID 11 at L 1u, 10 uA
xmb2 vabp ib vssa vssa sg13_lv_nmos w=3.2u l=1u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u  ; 5 uA
xmb3 vabn pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 5 uA
xmb4 vcn pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmb5 vcps pb vdda vdda sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmb5c vcp vabp vcps vdda sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* CASCODE GATES
* The PMOS cascode gate is a resistor drop from ground, not a diode from vdda,
* so the folding nodes under the input pair move little when vdda steps. Its
* level relies on ib following the constant-gm trend (low when cold, high when
* hot), which keeps both the folding sources and the cascodes saturated from
* 1.08 V to 1.32 V.
xrcp vcp vssa vssa rppd w=0.5u l=205u  ; 0.55 V at 5 uA
xccp vcp vssa cap_cmim w=7u l=7u
xmcn vcn vcn vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; 10 uA/um, about 0.53 V
xccn vcn vssa cap_cmim w=5u l=5u

* INPUT PAIR
* L 0.5u keeps the pair near 100 fF at gm/ID 21 with its 1/f corner near 0.6 MHz.
xm1 f1 in tail vssa sg13_lv_nmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=2.04u ps=42.72u  ; gm/ID 21 at L 0.5u, 60 uA
xm2 f2 ref tail vssa sg13_lv_nmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=2.04u ps=42.72u
xmt tail ib vssa vssa sg13_lv_nmos w=76.8u l=1u ng=8 ad=13.056p as=16.32p pd=2.72u ps=41.8u  ; 120 uA

* FOLDING SOURCES
xmp1 f1 pb vdda vdda sg13_lv_pmos w=80u l=1u ng=8 ad=13.6p as=17p pd=2.72u ps=43.4u  ; gm/ID 11 at L 1u, 80 uA
xmp2 f2 pb vdda vdda sg13_lv_pmos w=80u l=1u ng=8 ad=13.6p as=17p pd=2.72u ps=43.4u

* FOLDED CASCODE
xmpc1 d1 vcp f1 vdda sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.04p as=4.08p pd=0.68u ps=25.36u  ; 20 uA
xmpc2 xp vcp f2 vdda sg13_lv_pmos w=12u l=0.5u ng=2 ad=2.04p as=4.08p pd=0.68u ps=25.36u
xmnc1 d1 vcn n1 vssa sg13_lv_nmos w=5.2u l=0.5u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u  ; gm/ID 14 at L 0.5u
xmnc2 xn vcn n2 vssa sg13_lv_nmos w=5.2u l=0.5u ng=1 ad=1.768p as=1.768p pd=11.08u ps=11.08u
xmn1 n1 d1 vssa vssa sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u  ; gm/ID 12 at L 1u, 20 uA
xmn2 n2 d1 vssa vssa sg13_lv_nmos w=6.4u l=1u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u

* CLASS-AB CONTROL
* The replicas set 8 uA in each control device, below half of the 20 uA branch,
* so the quiescent current does not run away when the branch comes out low.
* The NMOS replica is also sized for the output's drain-induced shift at 0.62 V.
xmabp xn vabp xp vdda sg13_lv_pmos w=24u l=0.5u ng=2 ad=4.08p as=8.16p pd=0.68u ps=49.36u  ; gm/ID 20 at L 0.5u, 10 uA
xmabn xp vabn xn vssa sg13_lv_nmos w=2.6u l=0.5u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u  ; gm/ID 14 at L 0.5u, 10 uA
xmrop rp rp vdda vdda sg13_lv_pmos w=7u l=0.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xmrap vabp vabp rp vdda sg13_lv_pmos w=15u l=0.5u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
xmron rn rn vssa vssa sg13_lv_nmos w=1.8u l=0.5u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
xmran vabn vabn rn vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* OUTPUT
xmop out xp vdda vdda sg13_lv_pmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=2.04u ps=42.72u  ; gm/ID 17 at L 0.5u, 50 uA
xmon out xn vssa vssa sg13_lv_nmos w=13u l=0.5u ng=2 ad=2.21p as=4.42p pd=0.68u ps=27.36u  ; gm/ID 14 at L 0.5u, 50 uA

* COMPENSATION
* One Miller capacitor onto the NMOS gate with a series resistor for a left
* half-plane zero. The output runs at about 50 uA because the loop must keep
* 45 degrees with C_f,max, where the feedback factor is four times larger and
* the inverted compression device loads the output with its channel.
xcc outz xn cap_cmim w=30u l=30u  ; 1.35 pF
xrz out outz vssa rppd w=1u l=2u

* WIRING
xw1 in vssa cparasitic c=2f
xw2 xp vssa cparasitic c=3f
xw3 xn vssa cparasitic c=3f
xw4 out vssa cparasitic c=5f
.ends csa_amp
