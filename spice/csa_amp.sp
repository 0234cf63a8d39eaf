.subckt csa_amp in ref out ib vdda vssa

* BIAS
* The NMOS mirrors are 2 um long, and the drain of xmb1 sits at a copy of the
* diode voltage (vcb is two diodes, one like xmb0 and one like xmb1c), so the
* folding current keeps its ratio to the tail as ib moves from 6.6 to 14.6 uA.
xmb0 ib ib vssa vssa sg13_lv_nmos w=12.8u l=2u ng=1 ad=4.352p as=4.352p pd=26.28u ps=26.28u  ; gm/ID 16 at L 2u, 9.8 uA
xmb1 pbc ib vssa vssa sg13_lv_nmos w=10.5u l=2u ng=1 ad=3.57p as=3.57p pd=21.68u ps=21.68u  ; 7.5 uA
xmb1c pb vcb pbc vssa sg13_lv_nmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=0.68u ps=17.36u
xmpd pb pb pds vdda sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; one tenth of a folding source
xrpd vdda pds vdda rppd w=0.5u l=20u  ; ten times xrs1
xcpb pb vdda cap_cmim w=50u l=50u
xmb2 vabp ib vssa vssa sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u  ; 1.5 uA
xmb3 vabn pb b3s vdda sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u  ; 2.5 uA
xrb3 vdda b3s vdda rppd w=0.5u l=59u
xmb4 vcn pb b4s vdda sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
xrb4 vdda b4s vdda rppd w=0.5u l=59u
xmb6 vcb pb b6s vdda sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
xrb6 vdda b6s vdda rppd w=0.5u l=59u
xmcb vcb vcb vcbm vssa sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; density of xmb1c
xmcbm vcbm vcbm vssa vssa sg13_lv_nmos w=3.2u l=2u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u  ; density of xmb0
* START-UP
* The PMOS line pb feeds the cascode gate vcb of its own diode branch through
* xmb6, so with no current anywhere the line stays at vdda. At slow_cold the
* CSA was still dead 19 us after a supply ramp. The kick feeds vcb until the
* input cascode gate vck, made from pb, comes up and turns it off.
xmkick vcb vck vdda vdda sg13_lv_pmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; off once vck is within 0.3 V of vdda

* CASCODE GATES
* A PMOS cascode gate made from ground alone cannot serve both ends of the
* supply: the folding source's top and the class-AB gate under the cascode both
* follow vdda, and at ff and 85 C the 0.36 V between them leaves no one
* folding-node level that keeps the source and the cascode saturated at 1.08 V
* and at 1.32 V. The gate is therefore a replica of the folding branch from
* vdda (xrgs drops what xrs1 drops, xrga sets the source's share, xmgc copies
* the cascode's gate-source voltage), filtered at 1.4 us so that within a frame
* it stays on xccp against ground and the folding nodes move less with a vdda
* step than with the former resistor drop.
xmbg vcpg ib vssa vssa sg13_lv_nmos w=12.8u l=8u ng=1 ad=4.352p as=4.352p pd=26.28u ps=26.28u  ; 4 uA; at L 8u its ratio to ib falls by a fifth when fast and hot, where the stack is shortest
xrgs vdda vgs vdda rppd w=0.5u l=36.7u  ; xrs1's drop at 4 uA
xrga vgs vga vdda rhigh w=0.5u l=19.1u  ; 0.25 V at typical, 0.18 V at fast_hot; rhigh's negative temperature coefficient flattens it against ib
xmgc vcpg vcpg vga vga sg13_lv_pmos w=14.4u l=0.5u ng=2 ad=2.448p as=4.896p pd=0.68u ps=15.36u  ; gm/ID 22, the density of xmpc1
xrgf vcpg vcp vssa rhigh w=0.5u l=515u  ; 1.4 MOhm
xccp vcp vssa cap_cmim w=26u l=26u  ; 1 pF, also against the drain overlap of xmpc2, whose drain follows vdda
xmcn vcn vcn vssa vssa sg13_lv_nmos w=0.5u l=1.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; 0.45 V, low enough for xmnc2 at fast_hot
xccn vcn vssa cap_cmim w=10u l=10u
* The input cascode gate is a replica of the cascode over a resistor drop. The
* drop follows ib as the pair's tail does, so the pair keeps about 0.15 V across it
* from slow_cold to fast_hot. The capacitor makes it slower than a frame.
xmb7 vckf pb b7s vdda sg13_lv_pmos w=3.4u l=1u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u
xrb7 vdda b7s vdda rppd w=0.5u l=59u
xmkd vckf vckf vckr vssa sg13_lv_nmos w=1.2u l=0.5u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  ; density of xmk1
xrk vckr vssa vssa rppd w=0.5u l=360u  ; 0.47 V at 2.5 uA
xrckf vckf vck vssa rppd w=0.5u l=400u
xcck vck vssa cap_cmim w=36.5u l=36.5u  ; 2 pF, 0.4 us with xrckf

* INPUT PAIR
* L 0.5u keeps the pair near 100 fF at gm/ID 21 with its 1/f corner near 0.6 MHz.
xm1 c1 in tail vssa sg13_lv_nmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=2.04u ps=42.72u  ; gm/ID 21 at L 0.5u, 63 uA
xm2 c2 ref tail vssa sg13_lv_nmos w=60u l=0.5u ng=6 ad=10.2p as=13.6p pd=2.04u ps=42.72u
xmt tail ib vssa vssa sg13_lv_nmos w=140.8u l=2u ng=8 ad=23.936p as=29.92p pd=2.72u ps=91.4u  ; 127 uA

* INPUT CASCODES
* The folding nodes follow vdda by several mV (the folding sources' gate lags vdda
* through their drain overlap). The cascodes keep that off the pair's drains, whose
* overlap would otherwise carry it into det and the held node.
xmk1 f1 vck c1 vssa sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p as=6.8p pd=2.04u ps=22.72u  ; 2.1 uA/um, gm/ID 17
xmk2 f2 vck c2 vssa sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.1p as=6.8p pd=2.04u ps=22.72u

* FOLDING SOURCES
* Source resistors drop about 75 mV, so each source makes the noise of a
* 1 kOhm resistor instead of the channel noise of a 0.9 mS device.
xmp1 f1 pb s1 vdda sg13_lv_pmos w=100u l=1u ng=10 ad=17p as=20.4p pd=3.4u ps=64.08u  ; gm/ID 12 at L 1u, 73 uA
xrs1 vdda s1 vdda rppd w=4u l=16u
xmp2 f2 pb s2 vdda sg13_lv_pmos w=100u l=1u ng=10 ad=17p as=20.4p pd=3.4u ps=64.08u
xrs2 vdda s2 vdda rppd w=4u l=16u

* FOLDING NODE CLAMPS
* The tail is larger than one folding source, so a 1000-photon step or the reset
* after it would pull one folding node down until the pair and the tail left
* saturation. These followers are off at rest and hold the node near 0.53 V
* (0.4 V at slow_cold, 0.7 V at fast_hot). Their gates sit on the source
* resistors, not on vdda, which keeps the rest leakage at fast_hot near 40 nA.
xmcl1 vdda s1 f1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; takes the tail surplus (54 uA, 80 uA at fast_hot) within 0.35 V of rest; shortest L has the highest threshold
xmcl2 vdda s2 f2 vssa sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* FOLDED CASCODE
xmpc1 d1 vcp f1 f1 sg13_lv_pmos w=36u l=0.5u ng=6 ad=6.12p as=8.16p pd=2.04u ps=26.72u  ; gm/ID 22 at L 0.5u, 10 uA
xmpc2 xp vcp f2 f2 sg13_lv_pmos w=36u l=0.5u ng=6 ad=6.12p as=8.16p pd=2.04u ps=26.72u
xmnc1 d1 vcn n1 vssa sg13_lv_nmos w=15.6u l=0.5u ng=2 ad=2.652p as=5.304p pd=0.68u ps=16.96u  ; gm/ID 23 at L 0.5u
xmnc2 xn vcn n2 vssa sg13_lv_nmos w=15.6u l=0.5u ng=2 ad=2.652p as=5.304p pd=0.68u ps=16.96u
xmn1 n1 d1 vssa vssa sg13_lv_nmos w=9.6u l=1u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u  ; gm/ID 18 at L 1u, 10 uA
xmn2 n2 d1 vssa vssa sg13_lv_nmos w=9.6u l=1u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u

* CLASS-AB CONTROL
* The quiescent output current follows the replica junctions closely. Drawing
* xmrap as two fingers moved it from 54 to 46 uA, so the layout keeps these
* devices as they are netlisted.
xmabp xn vabp xp vdda sg13_lv_pmos w=24u l=0.5u ng=2 ad=4.08p as=8.16p pd=0.68u ps=25.36u
xmabn xp vabn xn vssa sg13_lv_nmos w=2.6u l=0.5u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
xmrop rp rp vdda vdda sg13_lv_pmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmrap vabp vabp rp vdda sg13_lv_pmos w=30u l=0.5u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u
xmron rn rn vssa vssa sg13_lv_nmos w=0.61u l=0.5u ng=1 ad=0.2074p as=0.2074p pd=1.9u ps=1.9u
xmran vabn vabn rn vssa sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* OUTPUT
* Both output devices run at gm/ID 11 so their gates sit far enough from the
* rails for the cascodes above and below xp and xn to stay saturated at
* fast_hot, where the folding branches carry 17 uA.
xmop out xp vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=1.36u ps=17.04u  ; gm/ID 11 at L 0.5u, 41 uA
xmon out xn vssa vssa sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.85p as=1.7p pd=0.68u ps=6.36u  ; gm/ID 11 at L 0.5u, 33 uA

* COMPENSATION
* Split Miller, one capacitor on each output gate. With one capacitor on xn and
* 3 pF across the gate gap, the gap closed by a 1000-photon reset came back with
* a 40 ns time constant and the next frame drifted by 3.5 mV.
xcpn xp xn cap_cmim w=14u l=14u  ; 0.3 pF, small so the class-AB pair restores the gap within a few ns
xcc outz xn cap_cmim w=23.5u l=23.5u  ; 0.83 pF, 45 deg at C_f,max with ss devices and bcs capacitors
xcmp outz xp cap_cmim w=23.5u l=23.5u  ; as xcc
xrz out outz vssa rppd w=1u l=8u
.ends csa_amp
