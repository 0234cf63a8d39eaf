.subckt bias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda vssa

* CONSTANT-GM CORE
xmp1 ncore pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; gm/ID 12 at L 2u, 2.5 uA
xmp2 pcore pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmn1 ncore ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; gm/ID 15 at L 2u
xmn2a pcore ncore degen vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; four unit copies of mn1 set the ratio
xmn2b pcore ncore degen vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn2c pcore ncore degen vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmn2d pcore ncore degen vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xrdegen degen vssa vssa rppd w=0.5u l=60u
xcore pcore vdda cap_cmim w=10u l=10u

* CORE START-UP
xmpkick1 kick1 vssa vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; about 0.1 uA pull-up
xmnkill1 kick1 ncore vssa vssa sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnstart1 pcore kick1 vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BIAS OUTPUTS
xmpcsa1 ib_csa pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpcsa2 ib_csa pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpcsa3 ib_csa pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpcsa4 ib_csa pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpfcf1 ib_fcf pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpfcf2 ib_fcf pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpfcf3 ib_fcf pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpfcf4 ib_fcf pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmptune1 ib_tune pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmptune2 ib_tune pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmptune3 ib_tune pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmptune4 ib_tune pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpdac1 ib_dac pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpdac2 ib_dac pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpdac3 ib_dac pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpdac4 ib_dac pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* REFERENCE CORE
xmpa da pref vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; gm/ID 12 at L 2u, 3 uA
xmpb db pref vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpstring ds pref vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Cascodes hold all three drains near vdda - 0.17 V to raise the string current's supply rejection.
xmpcasa nodea vcp da vdda sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpcasb nodeb vcp db vdda sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpcass vpretap vcp ds vdda sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpcbias vcp vcp vdda vdda sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; narrow diode, its Vsg exceeds the cascode's by the drain headroom
xmncbias vcp ncore vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Self-heating is off: at 1 uA it is below 0.1 K, and its thermal node upsets the operating point.
xq1 nodea nodea vssa vssa npn13G2 Nx=1 selft=0
xq2 nodeq nodeq vssa vssa npn13G2 Nx=8 selft=0
xr0 nodeb nodeq vssa rppd w=0.5u l=115u
xr1a nodea r1a1 vssa rppd w=0.5u l=98u
xr1b r1a1 r1a2 vssa rppd w=0.5u l=98u
xr1c r1a2 r1a3 vssa rppd w=0.5u l=98u
xr1d r1a3 r1a4 vssa rppd w=0.5u l=98u
xr1e r1a4 r1a5 vssa rppd w=0.5u l=98u
xr1f r1a5 r1a6 vssa rppd w=0.5u l=98u
xr1g r1a6 r1a7 vssa rppd w=0.5u l=98u
xr1h r1a7 vssa vssa rppd w=0.5u l=98u
xr2a nodeb r2a1 vssa rppd w=0.5u l=98u
xr2b r2a1 r2a2 vssa rppd w=0.5u l=98u
xr2c r2a2 r2a3 vssa rppd w=0.5u l=98u
xr2d r2a3 r2a4 vssa rppd w=0.5u l=98u
xr2e r2a4 r2a5 vssa rppd w=0.5u l=98u
xr2f r2a5 r2a6 vssa rppd w=0.5u l=98u
xr2g r2a6 r2a7 vssa rppd w=0.5u l=98u
xr2h r2a7 vssa vssa rppd w=0.5u l=98u

* REFERENCE AMPLIFIER
xmnrefp refload nodeb reftail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; gm/ID 17 at L 2u, 1.25 uA
xmnrefn pref nodea reftail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmprefd refload refload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmprefo pref refload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnreft reftail ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcref pref vdda cap_cmim w=30u l=30u

* REFERENCE START-UP
xmpkick2 kick2 vssa vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmnkill2 kick2 nodea vssa vssa sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnstart2 pref kick2 vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STRING
xrs1 vpretap vcsatap vssa rppd w=0.5u l=144u ; 12 mV above 0.80 V, the reservoir droop at the pre-charge
xrs2 vcsatap vfcftap vssa rppd w=0.5u l=91u
xrs3 vfcftap vssa vssa rppd w=0.5u l=378u

* QUIET LINES
xrfcsa vcsatap vcsa vssa rppd w=0.5u l=20u
xrffcf vfcftap vfcf vssa rppd w=0.5u l=20u
* Kept small so that the string current charges them within the start-up time
xccsa vcsa vssa cap_cmim w=42u l=42u
xcfcf vfcf vssa cap_cmim w=42u l=42u
xcpre vpretap vssa cap_cmim w=15u l=15u

* VPRE BUFFER
xmnprep preload vpre pretail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; gm/ID 17 at L 2u, 2.5 uA
xmnpren pregate vpretap pretail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmppred preload preload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmppreo pregate preload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnpret1 pretail ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmnpret2 pretail ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmppass vpre pregate vdda vdda sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; carries the 4.2 uA average of the pre-charge
xmnpresink vpre ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* The reservoir gives the 0.84 pC pre-charge with about 12 mV of droop.
xcpre1 vpre vssa cap_cmim w=90u l=90u
xcpre2 vpre vssa cap_cmim w=90u l=90u
xcpre3 vpre vssa cap_cmim w=90u l=90u
xcpre4 vpre vssa cap_cmim w=90u l=90u
xcpre5 vpre vssa cap_cmim w=90u l=90u
xcpre6 vpre vssa cap_cmim w=90u l=90u

* VDUMP BUFFER
xmndumpp dumpload vdump dumptail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; gm/ID 17 at L 2u, 2.5 uA
xmndumpn dumpgate vcsa dumptail vssa sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmpdumpd dumpload dumpload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpdumpo dumpgate dumpload vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmndumpt1 dumptail ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmndumpt2 dumptail ncore vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmndumpsink vdump dumpgate vssa vssa sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; narrow, so its gate sits near the mirror's diode level
xmpdumpsrc vdump pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcdump1 vdump vssa cap_cmim w=90u l=90u
xcdump2 vdump vssa cap_cmim w=90u l=90u
.ends bias
