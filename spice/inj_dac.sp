.subckt inj_dac code7 code6 code5 code4 code3 code2 code1 code0 vinj ib vdda vssa

* REFERENCE
xmref ib ib vssa vssa sg13_lv_nmos w=92u l=40u ng=92 ad=31.28p as=31.28p pd=184.7u ps=184.7u ; 92 fingers of the unit width, so narrow-width effects cancel
xmhalf hsrc ib vssa vssa sg13_lv_nmos w=9u l=40u ng=9 ad=3.06p as=3.06p pd=18.68u ps=18.68u ; 1 uA for the cascode bias
xmhd hsrc hsrc vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmho vcas hsrc vdda vdda sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmhc vcas vcas vssa vssa sg13_lv_nmos w=0.4u l=8u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; sets the unit drain near 0.25 V
xcvcas vcas vssa cap_cmim w=20u l=20u
xcref ib vssa cap_cmim w=20u l=20u

* OUTPUT DIODE
xmdiode0 vinj vinj vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; same device as the pixel mirror, 4:1
xmdiode1 vinj vinj vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdiode2 vinj vinj vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmdiode3 vinj vinj vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* BIT 7
xminv7p codeb7 code7 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv7n codeb7 code7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel7p sel7 codeb7 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; swings 0 to vcas
xmsel7n sel7 codeb7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel7p dsel7 code7 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel7n dsel7 code7 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout7 vinj sel7 tail7 vssa sg13_lv_nmos w=51.2u l=0.5u ng=8 ad=17.41p as=17.41p pd=103.1u ps=103.1u ; switch and cascode in one device
xmdump7 vdda dsel7 tail7 vssa sg13_lv_nmos w=51.2u l=0.5u ng=8 ad=17.41p as=17.41p pd=103.1u ps=103.1u
* Each bit is one device of 2^k unit fingers. The kit draws its mismatch from the
* whole gate area, so the bit current spreads as 2^k separate units would, and the
* channel carries 8 devices here instead of 255.
xmu7 tail7 ib vssa vssa sg13_lv_nmos w=128u l=40u ng=128 ad=43.52p as=43.52p pd=256.68u ps=256.68u ; gm/ID near 10, 40 um2 a finger for matching

* BIT 6
xminv6p codeb6 code6 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv6n codeb6 code6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel6p sel6 codeb6 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel6n sel6 codeb6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel6p dsel6 code6 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel6n dsel6 code6 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout6 vinj sel6 tail6 vssa sg13_lv_nmos w=25.6u l=0.5u ng=4 ad=8.704p as=8.704p pd=51.88u ps=51.88u
xmdump6 vdda dsel6 tail6 vssa sg13_lv_nmos w=25.6u l=0.5u ng=4 ad=8.704p as=8.704p pd=51.88u ps=51.88u
xmu6 tail6 ib vssa vssa sg13_lv_nmos w=64u l=40u ng=64 ad=21.76p as=21.76p pd=128.68u ps=128.68u

* BIT 5
xminv5p codeb5 code5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv5n codeb5 code5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel5p sel5 codeb5 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel5n sel5 codeb5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel5p dsel5 code5 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel5n dsel5 code5 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout5 vinj sel5 tail5 vssa sg13_lv_nmos w=12.8u l=0.5u ng=2 ad=4.352p as=4.352p pd=26.28u ps=26.28u
xmdump5 vdda dsel5 tail5 vssa sg13_lv_nmos w=12.8u l=0.5u ng=2 ad=4.352p as=4.352p pd=26.28u ps=26.28u
xmu5 tail5 ib vssa vssa sg13_lv_nmos w=32u l=40u ng=32 ad=10.88p as=10.88p pd=64.68u ps=64.68u

* BIT 4
xminv4p codeb4 code4 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv4n codeb4 code4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel4p sel4 codeb4 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel4n sel4 codeb4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel4p dsel4 code4 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel4n dsel4 code4 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout4 vinj sel4 tail4 vssa sg13_lv_nmos w=6.4u l=0.5u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
xmdump4 vdda dsel4 tail4 vssa sg13_lv_nmos w=6.4u l=0.5u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u
xmu4 tail4 ib vssa vssa sg13_lv_nmos w=16u l=40u ng=16 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* BIT 3
xminv3p codeb3 code3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv3n codeb3 code3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel3p sel3 codeb3 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel3n sel3 codeb3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel3p dsel3 code3 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel3n dsel3 code3 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout3 vinj sel3 tail3 vssa sg13_lv_nmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
xmdump3 vdda dsel3 tail3 vssa sg13_lv_nmos w=3.2u l=0.5u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u
xmu3 tail3 ib vssa vssa sg13_lv_nmos w=8u l=40u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* BIT 2
xminv2p codeb2 code2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv2n codeb2 code2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel2p sel2 codeb2 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel2n sel2 codeb2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel2p dsel2 code2 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel2n dsel2 code2 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout2 vinj sel2 tail2 vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmdump2 vdda dsel2 tail2 vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xmu2 tail2 ib vssa vssa sg13_lv_nmos w=4u l=40u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* BIT 1
xminv1p codeb1 code1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv1n codeb1 code1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel1p sel1 codeb1 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel1n sel1 codeb1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel1p dsel1 code1 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel1n dsel1 code1 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout1 vinj sel1 tail1 vssa sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmdump1 vdda dsel1 tail1 vssa sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmu1 tail1 ib vssa vssa sg13_lv_nmos w=2u l=40u ng=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* BIT 0
xminv0p codeb0 code0 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv0n codeb0 code0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmsel0p sel0 codeb0 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmsel0n sel0 codeb0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmdsel0p dsel0 code0 vcas vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdsel0n dsel0 code0 vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmout0 vinj sel0 tail0 vssa sg13_lv_nmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmdump0 vdda dsel0 tail0 vssa sg13_lv_nmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmu0 tail0 ib vssa vssa sg13_lv_nmos w=1u l=40u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends inj_dac
