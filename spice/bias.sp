.subckt bias vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda vssa

* CONSTANT-GM CORE
xmp1 ncore pcore vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; gm/ID 12, 2.5 uA, long against 1/f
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
xmpa da pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; gm/ID 12, 2.5 uA, long against 1/f
xmpb db pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* The string runs at twice the core current on half the resistance, so its taps settle within the
* start-up time after the kick; a faster string costs supply rejection in proportion.
xmpstring ds pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmpstring2 ds pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* Cascodes hold all three drains about 0.3 V under vdda to raise the string current's supply rejection.
xmpcasa nodea vcp da vdda sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmpcasb nodeb vcp db vdda sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmpcass vcsatap vcp ds vdda sg13_lv_pmos w=32u l=1u ng=2 ad=5.44p as=10.88p pd=16.68u ps=49.36u
xmpcbias vcp vcp vdda vdda sg13_lv_pmos w=0.5u l=6u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; narrow diode, its Vsg exceeds the cascode's by the drain headroom
xmncbias vcp ncore vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Self-heating is off: at 1 uA it is below 0.1 K, and its thermal node upsets the operating point.
xq1 nodea nodea vssa vssa npn13G2 Nx=1 selft=0
xq2 nodeq nodeq vssa vssa npn13G2 Nx=8 selft=0
* 0.5 pF on each HBT node. Without them the transient solver stalls on xq1 at slow_cold while vdda
* ramps in 100 ns (50 fF still stalls on the 10 us ramp).
xcqa nodea vssa cap_cmim w=18.3u l=18.3u
xcqb nodeq vssa cap_cmim w=18.3u l=18.3u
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

* SELF BIAS
* The reference amplifier's tail is a cascoded copy of the reference current, not of the constant-gm
* core, whose current follows vdda by about 70 %/V. A tail that moves with vdda shifts the amplifier's
* balance and so the string current. The cascode bias stays on the core, which starts on its own.
xmpself dself pref vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 1.3 uA
xmpcself nself vcp dself vdda sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnself nself nself vssa vssa sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* REFERENCE AMPLIFIER
* The pair senses both cores at 7/8 of their level, because nodea reaches 0.73 V at slow_cold and would
* leave the pair no drain headroom under the diode-connected load.
xmnrefp refload r2a1 reftail vssa sg13_lv_nmos w=15u l=6u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u ; long, its drains follow vdda and DIBL sets the amplifier's supply rejection
xmnrefn pref r1a1 reftail vssa sg13_lv_nmos w=15u l=6u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
xmprefd refload refload vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; current density of the core devices, so its output rests at the diode level
xmprefo pref refload vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmnreft reftail nself vssa vssa sg13_lv_nmos w=6u l=2u ng=2 ad=1.02p as=1.02p pd=8.04u ps=8.04u ; 2.6 uA, which slews the reference's gate line within the start-up time
xcref pref vdda cap_cmim w=30u l=30u

* REFERENCE START-UP
* With both transistors off the core also balances on its resistors alone at any current up to about
* 1.2 uA, where the top tap stays under 0.3 V. The kill device therefore watches the top tap, not nodea.
xmpkick2 kick2 vssa vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmnkill2 kick2 vcsatap vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short, for its 0.5 V threshold
xmnstart2 pref kick2 vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STRING
* The vpre tap sits 16 mV under 0.20 V, the reservoir's rise at the pre-charge and the follower's offset
* under the average pre-charge current, so that the level sampled at the end of the pre-charge is 0.20 V.
* The top two taps carry 2 pF each to ground against the drain junction of the string cascode, which
* otherwise lifts them by several mV at a fast vdda step.
xrs1 vcsatap vfcftap vssa rppd w=0.5u l=45.5u
xrs2 vfcftap vpretap vssa rppd w=0.5u l=119u
xrs3 vpretap vssa vssa rppd w=0.5u l=69.5u
xcsatap vcsatap vssa cap_cmim w=36.5u l=36.5u
xcfcftap vfcftap vssa cap_cmim w=36.5u l=36.5u

* QUIET LINES
xrfcsa vcsatap vcsa vssa rppd w=0.5u l=20u
* vfcf moves the output within a frame, so its line is filtered at 0.75 us (0.5 MOhm of rhigh on 1.5 pF).
* The string's own move after a supply step then reaches it at about a seventh within a frame. A longer
* filter holds back the start-up, because the string charges the capacitor. vcsa is held in the pixel
* and needs less.
xrffcf vfcftap vfcf vssa rhigh w=0.5u l=184u
xccsa vcsa vssa cap_cmim w=42u l=42u
xcfcf vfcf vssa cap_cmim w=31.6u l=31.6u
xcpre vpretap vssa cap_cmim w=15u l=15u
* The buffer's input pair kicks its gate at a supply step, so it reads the tap through 50 kOhm on 4 pF.
xrprein vpretap prein vssa rppd w=0.5u l=100u
xcprein prein vssa cap_cmim w=51.6u l=51.6u

* BUFFERS
xvprebuf prein vpre vpre pref vdda vssa bias_vpre
xvdumpbuf vcsa vdump vdump pref nself vdda vssa bias_vdump

* RESERVOIRS
* The pre-charge returns 0.68 pC into vpre every frame, a 14 mV rise on these 50 pF.
xcpre1 vpre vssa cap_cmim w=91u l=91u
xcpre2 vpre vssa cap_cmim w=91u l=91u
xcpre3 vpre vssa cap_cmim w=91u l=91u
xcpre4 vpre vssa cap_cmim w=91u l=91u
xcdump vdump vssa cap_cmim w=90u l=90u
.ends bias

* VPRE BUFFER
* Every pre-charge lifts vpre by 14 mV, and the zero level of the next frame must not remember it, so the
* output is a flipped follower that pulls the reservoir back within a frame (about 40 ns on 50 pF). Its
* noise is then set by the reservoir and the follower's gm, not by a Miller capacitor. The level comes from a
* third-scale replica held on the tap by a slow amplifier, which never sees the pre-charge.
.subckt bias_vpre ref sink out pref vdda vssa

* FOLLOWER
xmsource1 x pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 2.5 uA each
xmsource2 x pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmsource3 x pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmf1 x gate out vssa sg13_lv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u ; gm/ID 20, its gm sets the noise
xmf2 x gate out vssa sg13_lv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xmf3 x gate out vssa sg13_lv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xmd1 x x vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; strong inversion holds x well above vpre, so the follower stays saturated at fast_hot
xmd2 x x vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmd3 x x vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsink1 sink x vssa vssa sg13_lv_nmos w=1.5u l=4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; five times the diode, the loop's gain
xmsink2 sink x vssa vssa sg13_lv_nmos w=1.5u l=4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmsink3 sink x vssa vssa sg13_lv_nmos w=1.5u l=4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xw1 x vssa cparasitic c=20f

* REPLICA
xmsourcer xr pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmfr xr gate rep vssa sg13_lv_nmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
xmdr xr xr vssa vssa sg13_lv_nmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsinkr rep xr vssa vssa sg13_lv_nmos w=1.5u l=4u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xcrep rep vssa cap_cmim w=90u l=90u ; the replica's own reservoir, so that its follower is as stable as the main one
xw2 xr vssa cparasitic c=10f

* LEVEL AMPLIFIER
xmtail1 tail pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 7.5 uA in all
xmtail2 tail pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmtail3 tail pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmpp load ref tail tail sg13_lv_pmos w=32u l=8u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; large against 1/f, well on the source so a supply step leaves the inputs
xmpn gate rep tail tail sg13_lv_pmos w=32u l=8u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
xmnd load load vssa vssa sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmno gate load vssa vssa sg13_lv_nmos w=4u l=16u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* The gate line carries 40 pF, so the amplifier's and the replica's noise reach the followers as about kT/C.
xcg1 gate vssa cap_cmim w=82u l=82u
xcg2 gate vssa cap_cmim w=82u l=82u
xcg3 gate vssa cap_cmim w=82u l=82u
xcg4 gate vssa cap_cmim w=82u l=82u
.ends bias_vpre

* VDUMP BUFFER
* The dump current of the injection mirror flows into vdump, so the pass device sinks. The first stage is
* a symmetrical OTA: both pair drains sit on diodes at the same level, so the gate can rest anywhere
* between 0.5 and 0.9 V over the corners without an offset from the pair.
.subckt bias_vdump ref sense out pref nself vdda vssa
xmtail1 tail nself vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1.3 uA in all, slews the Miller capacitor within the start-up time
xmtail2 tail nself vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtail3 tail nself vssa vssa sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmna pa ref tail vssa sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnb pb sense tail vssa sg13_lv_nmos w=2u l=8u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpa pa pa vdda vdda sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpb pb pb vdda vdda sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpc gate pb vdda vdda sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpe na pa vdda vdda sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnd na na vssa vssa sg13_lv_nmos w=0.3u l=16u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long and in strong inversion, so the drain levels of the pair add little
xmne gate na vssa vssa sg13_lv_nmos w=0.3u l=16u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* The sink stands on a diode, which keeps the gate off the low end at fast_hot.
xmsink out gate lift vssa sg13_lv_nmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmlift lift lift vssa vssa sg13_lv_nmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmsource out pref vdda vdda sg13_lv_pmos w=16u l=4u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; 2.5 uA charges the line at start-up
xcc gate out cap_cmim w=82u l=82u ; 10 pF against the 12 pF line
xw1 gate vssa cparasitic c=10f
.ends bias_vdump
