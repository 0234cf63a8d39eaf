.subckt tune clk vcsa vfcf ib vtune vdda vddh vssa

* BIAS
xmbias ib ib vssa vssa sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; gm/ID 12 at L 2u, 10 uA
xmtcsa tcsa ib vssa vssa sg13_lv_nmos w=2u l=2u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; uA
xmtfcf tfcf ib vssa vssa sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmterr terr ib vssa vssa sg13_lv_nmos w=3u l=2u ng=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; uA

* VCSA COPY
* The replica and the switched capacitor draw 16 uA at lock, far more than the quiet line can give.
xmcsap csaload csab tcsa vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; gm/ID 17 at L 2u
xmcsan csagate vcsa tcsa vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmcsad csaload csaload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcsao csagate csaload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmcsapass csab csagate vdda vdda sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; sources up to 20 uA
xcsab1 csab vssa cap_cmim w=45u l=45u
xcsab2 csab vssa cap_cmim w=45u l=45u

* VFCF COPY
xmfcfp fcfload fcfb tfcf vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmfcfn fcfgate vfcf tfcf vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmfcfd fcfload fcfload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfcfo fcfgate fcfload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfcfsink fcfb fcfgate vssa vssa sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; narrow, so its gate sits near the mirror's diode level
xfcfb1 fcfb vssa cap_cmim w=45u l=45u
xfcfb2 fcfb vssa cap_cmim w=45u l=45u
* A standing current keeps both copies in regulation with the clock stopped.
xrstand csab fcfb vssa rppd w=0.5u l=120u

* REPLICA OF R_IN
xreplica csab x vt vddh vssa rin
xcx1 x vssa cap_cmim w=36u l=36u

* SWITCHED CAPACITORS
* Two halves of C_sc work on opposite phases. Each is charged to vcsa - vfcf and then
* turned over between vfcf and x, so it removes f C (vcsa - 2 vfcf + x) from x.
xca atop abot cap_cmim w=14.55u l=14.55u
xcb btop bbot cap_cmim w=14.55u l=14.55u
xmsa1 csab p1h atop vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1.1 kOhm at vgs 1.6
xmsa2 abot p1h fcfb vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsa3 atop p2h fcfb vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsa4 abot p2h x vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsb1 csab p2h btop vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsb2 bbot p2h fcfb vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsb3 btop p1h fcfb vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsb4 bbot p1h x vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ERROR AMPLIFIER
* The second stage copies the load diode at the same current, so the first stage's output
* sits at the diode level and has no systematic offset. Each 1 mV at x is 1.7 % of R.
xmerrp errload fcfb terr vssa sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; wide pair for low random offset
xmerrn vint x terr vssa sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xmerrd errload errload vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short: a first-stage gain near 12 keeps the integrator's linear range near 8 mV
xmerro vint errload vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsecond y vint vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same device and current as merrd
xmsecondload y ib vssa vssa sg13_lv_nmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 1.5 uA

* OUTPUT STAGE ON VDDH
xmdrive casc y vssa vssa sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcasc vt vdda casc vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; keeps vddh off the thin-oxide device
xrpu1 vddh pu1 vssa rppd w=0.5u l=100u
xrpu2 pu1 pu2 vssa rppd w=0.5u l=100u
xrpu3 pu2 pu3 vssa rppd w=0.5u l=100u
xrpu4 pu3 pu4 vssa rppd w=0.5u l=100u
xrpu5 pu4 pu5 vssa rppd w=0.5u l=100u
xrpu6 pu5 pu6 vssa rppd w=0.5u l=100u
xrpu7 pu6 pu7 vssa rppd w=0.5u l=100u
xrpu8 pu7 vt vssa rppd w=0.5u l=100u

* INTEGRATING CAPACITOR
* Miller around the output stage. The series resistor puts a zero near 4 MHz, below the
* loop crossover, which keeps the faster integrator from ringing.
xrzero vt zero vssa rppd w=0.5u l=120u
xcint zero y cap_cmim w=20u l=20u

* LINE FILTER
* The pixels see vt through a 20 ns filter outside the loop, which strips the clock ripple.
* A small capacitor keeps the load on vt, and so the output pole, light.
xrline1 vt line vssa rppd w=0.5u l=200u
xrline2 line vtune vssa rppd w=0.5u l=200u
xcline vtune vssa cap_cmim w=8.2u l=8.2u

* NON-OVERLAP ON VDDA
xi0 clk clkb vdda vssa tune_inv
xn1 clkb d2 p1 vdda vssa tune_nor
xn2 clk d1 p2 vdda vssa tune_nor
xd1a p1 d1b vdda vssa tune_inv
xd1b d1b d1 vdda vssa tune_inv
xd2a p2 d2b vdda vssa tune_inv
xd2b d2b d2 vdda vssa tune_inv

* CLOCK MONITOR
* With the clock stopped (at the DC operating point) the switched capacitor carries no
* current and the integrator would rail. The monitor then loads x with a resistor that
* holds the replica within about 15 % of its lock, so the loop starts near its final
* state. Either clock level held for over 10 ns counts as a stopped clock, so the load
* lets go at the first edge. The monitor has its own clock buffers, because any load on
* the phases moves the lock by about 2 %.
xmi1 clk clkm vdda vssa tune_inv
xmi2 clkm clkp vdda vssa tune_inv
xrmon1 clkp mon1 vssa rppd w=0.5u l=400u
xcmon1 mon1 vssa cap_cmim w=5.8u l=5.8u
xmclr1 mon1 clkm vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrmon2 clkm mon2 vssa rppd w=0.5u l=400u
xcmon2 mon2 vssa cap_cmim w=5.8u l=5.8u
xmclr2 mon2 clkp vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmon1p run1 mon1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; strong PMOS puts the threshold near vdda - 0.45
xmon1n run1 mon1 vssa vssa sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmon2p run2 mon2 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmon2n run2 mon2 vssa vssa sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xstop1p stopped run1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstop2p stopped run2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstop1n stopped run1 stopm vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstop2n stopm run2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrstart x start vssa rppd w=0.5u l=104u
xmstart start stopped vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The copies of vcsa and vfcf carry about 16 uA once the clock runs. A second path gives
* them that current while it is stopped, so that they do not step when it starts.
xrstart2 csab start2 vssa rppd w=1u l=28.8u
xmstart2 start2 stopped fcfb vssa sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* LEVEL SHIFT
xls1 p1 d1b p1h vddh vssa tune_shift
xls2 p2 d2b p2h vddh vssa tune_shift

.subckt tune_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends tune_inv

.subckt tune_nor a b y vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1 y a m vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp2 m b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends tune_nor

* Inputs y and yb are vdda logic and z swings 0 to vddh.
.subckt tune_shift y yb z vddh vss
xn1 q y vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn2 qb yb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1 q qb vddh vddh sg13_hv_pmos w=0.4u l=0.45u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xp2 qb q vddh vddh sg13_hv_pmos w=0.4u l=0.45u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xn3 z q vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp3 z q vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends tune_shift

.ends tune
