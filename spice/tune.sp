.subckt tune tclk vcsa vfcf ib vtune vdda vddh vssa

* BIAS
xmbias ib ib vssa vssa sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; gm/ID 12 at L 2u, 10 uA

* VCSA AND VFCF COPIES
* The replica and the switched capacitor draw 8 uA at lock, far more than the quiet lines can give.
xcsacopy vcsa csab csab ib vdda vssa tune_source_copy
xcsab1 csab vssa cap_cmim w=45u l=45u
xcsab2 csab vssa cap_cmim w=45u l=45u
xcsab3 csab vssa cap_cmim w=45u l=45u
xcsab4 csab vssa cap_cmim w=45u l=45u
xfcfcopy vfcf fcfb fcfb ib vdda vssa tune_sink_copy
xfcfb1 fcfb vssa cap_cmim w=45u l=45u
xfcfb2 fcfb vssa cap_cmim w=45u l=45u
xfcfb3 fcfb vssa cap_cmim w=45u l=45u
xfcfb4 fcfb vssa cap_cmim w=45u l=45u
* A standing current keeps both copies in regulation with the clock stopped.
xrstand csab fcfb vssa rppd w=0.5u l=480u ; 0.5 uA

* REPLICA OF R_IN
* Two copies of R_in in series halve the current of the replica and the switched capacitor. The lower
* copy sits at the summing-node end, as R_in does in the pixel.
xreplica1 csab mid vt vddh vssa rin
xreplica2 mid x vt vddh vssa rin
xwmid mid vssa cparasitic c=5f
xcx1 x vssa cap_cmim w=36u l=36u ; 1.9 pF keeps the pole of x near 5 MHz, with 20 mV of ripple

* SWITCHED CAPACITORS
* Two halves of C_sc work on opposite phases of the clock divided by four. Each is charged to
* vcsa - vfcf and then turned over between vfcf and x, so it removes f C (vcsa - 2 vfcf + x)
* from x. C_sc is half of what one R_in needs, because the replica is two of them.
xca atop abot cap_cmim w=20.15u l=20.15u ; each packet carries 9 to 16 % more than C (vcsa - vfcf), mostly the plate switches' charge
xcb btop bbot cap_cmim w=20.15u l=20.15u
xmsa1 csab p1h atop vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; a third of the resistance of 1 um, which at ss and 85 C settled only 90 % of the plate voltage in a phase
xmsa2 abot p1h fcfb vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsa3 atop p2h fcfb vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsa4 abot p2h x vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsb1 csab p2h btop vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsb2 bbot p2h fcfb vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsb3 btop p1h fcfb vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsb4 bbot p1h x vssa sg13_hv_nmos w=3u l=0.6u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ERROR AMPLIFIER AND OUTPUT STAGE
xamp fcfb x vt ib vdda vddh vssa tune_amp

* LINE FILTER
* The pixels see vt through two RC sections outside the loop, which strip the 50 MHz ripple.
* The first capacitor is small, which keeps the load on vt, and so the output pole, light.
xrline1 vt line vssa rppd w=0.5u l=200u
xrline2 line line2 vssa rppd w=0.5u l=200u
xcline line2 vssa cap_cmim w=8.2u l=8.2u
xrline3 line2 line3 vssa rppd w=0.5u l=200u
xrline4 line3 vtune vssa rppd w=0.5u l=200u
xcline2 vtune vssa cap_cmim w=16u l=16u ; second pole near 2 MHz, a twenty-fifth of the ripple

* CLOCK BUFFER ON VDDA
* The sequencer gives the clock divided by four, because the switched capacitor's charge packets set the time
* step of every channel transient.
xckb tclk slowb vdda vssa tune_inv
xck slowb slow vdda vssa tune_inv

* NON-OVERLAP ON VDDA
xn1 slowb d2 p1 vdda vssa tune_nor
xn2 slow d1 p2 vdda vssa tune_nor
xd1a p1 d1b vdda vssa tune_inv
xd1b d1b d1 vdda vssa tune_inv
xd2a p2 d2b vdda vssa tune_inv
xd2b d2b d2 vdda vssa tune_inv

* CLOCK MONITOR
* With the clock stopped (at the DC operating point) the switched capacitor carries no
* current and the integrator would rail. The monitor then loads x with a resistor that
* holds the replica within about 15 % of its lock, so the loop starts near its final
* state. It watches the divided clock, so that its ramps do not add time points at every
* clock edge. Either level of the divided clock held for about 40 ns counts as a stopped
* clock, so the load lets go at the first divided edge. The monitor has its own buffers,
* because any load on the phases moves the lock by about 2 %.
xmi1 slow clkm vdda vssa tune_inv
xmi2 clkm clkp vdda vssa tune_inv
xrmon1 clkp mon1 vssa rhigh w=0.5u l=305u ; 0.83 MOhm in rhigh, whose fifth of the rppd area keeps the clocked load light
xcmon1 mon1 vssa cap_cmim w=5.8u l=5.8u
xmclr1 mon1 clkm vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrmon2 clkm mon2 vssa rhigh w=0.5u l=305u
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
xrstart x start vssa rppd w=0.5u l=211u ; holds the replica near its lock at typical
xmstart start stopped vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The copies of vcsa and vfcf carry 8 uA once the clock runs. While it is stopped the replica
* takes 4 uA of it into the start resistor, and two more paths give each copy the rest, so
* that neither steps when the clock starts. A step of either moves the trim's gate drive and
* so the lock by about 0.2 % per mV.
xrstart2 csab start2 vssa rppd w=1u l=124u
xmstart2 start2 stopped fcfb vssa sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrstart3 vdda start3 vssa rppd w=0.5u l=336u
xmstart3 start3 stopped fcfb vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LEVEL SHIFT
* On vddh each phase rises only once the other has fallen, so no switch of one phase conducts while one of the
* other does, whatever the shifters' delays at each corner.
xls1 p1 d1b p1h p2h vddh vssa tune_shift
xls2 p2 d2b p2h p1h vddh vssa tune_shift

.subckt tune_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends tune_inv

.subckt tune_nor a b y vdd vss
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp1 y a m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=2.88u ps=2.88u
xp2 m b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=2.88u ps=2.88u
.ends tune_nor

* Inputs y and yb are vdda logic and z swings 0 to vddh; z rises only while other is low. The input pair sees
* vdda on its gates and keeps the short channel.
.subckt tune_shift y yb z other vddh vss
xn1 q y vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn2 qb yb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1 q qb vddh vddh sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp2 qb q vddh vddh sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn3 z q vss vss sg13_hv_nmos w=0.67u l=0.6u ng=1 ad=0.228p as=0.228p pd=2.02u ps=2.02u
xn4 z other vss vss sg13_hv_nmos w=0.67u l=0.6u ng=1 ad=0.228p as=0.228p pd=2.02u ps=2.02u
xp3 zm q vddh vddh sg13_hv_pmos w=2.2u l=0.5u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; twice the inverter's, as it is one of two in series
xp4 z other zm vddh sg13_hv_pmos w=2.2u l=0.5u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
.ends tune_shift

.ends tune

.subckt tune_amp inp inn vt ib vdda vddh vssa
xmterr terr ib vssa vssa sg13_lv_nmos w=3u l=2u ng=3 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 3 uA
* FIRST STAGE
* The second stage copies the load diode at the same current, so the first stage's output
* sits at the diode level and has no systematic offset. Each 1 mV at x is 1.7 % of R.
xmerrp errload inp terr vssa sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; wide pair for low random offset
xmerrn vint inn terr vssa sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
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
* Miller around the output stage. The series resistor puts a zero near 3 MHz, below the
* loop crossover, which keeps the faster integrator from ringing.
xrzero vt zero vssa rppd w=0.5u l=180u
xcint zero y cap_cmim w=28.3u l=28.3u ; twice the area it had with the 1.5 um trim, whose double width doubled the loop gain

.ends tune_amp

* The pass device sources, with Miller compensation from its gate, because the 12 pF line would
* otherwise make a second pole as low as the amplifier's own.
.subckt tune_source_copy in sense out ib vdda vssa
xmtail tail ib vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
xmp load sense tail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; gm/ID 17 at L 2u
xmn gate in tail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmd load load vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmo gate load vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpass out gate vdda vdda sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; sources up to 20 uA
xcc gate out cap_cmim w=45u l=45u
.ends tune_source_copy

.subckt tune_sink_copy in sense out ib vdda vssa
xmtail tail ib vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
xmp load sense tail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmn gate in tail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmd load load vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmo gate load vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmsink out gate vssa vssa sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcc gate out cap_cmim w=52u l=52u
.ends tune_sink_copy
