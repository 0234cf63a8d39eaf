.subckt rin a b vtune s0 vssa

* SERIES SEGMENTS
* rppd 1/10 um, 2.64 kOhm each at typical; seven give 18.5 kOhm so the trim
* can still reach the target at fast_hot with every device trimmed off
xr1 a r1 vssa rppd w=1u l=10u
xr2 r1 r2 vssa rppd w=1u l=10u
xr3 r2 m vssa rppd w=1u l=10u

* SAMPLING SWITCH
xs0 m s0 n vssa sg13_hv_nmos w=5.4u l=0.6u ng=1 ad=1.84p as=1.84p pd=11.48u ps=11.48u  ; 0.56 kOhm at vgs 2.0

* TRIMMED SEGMENTS
* The trim device sits on the summing-node side, so one end stays at vfcf and
* its channel sees only the drop across this group.
xr4 n r4 vssa rppd w=1u l=10u
xr5 r4 r5 vssa rppd w=1u l=10u
xr6 r5 r6 vssa rppd w=1u l=10u
xr7 r6 b vssa rppd w=1u l=10u
xtrim n vtune b vssa sg13_hv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; 13.2 kOhm total at vtune 1.72 at slow_cold; 1.5 um left 0.07 V below vddh at ss, 1.08 V and 85 C

* WIRING
xw1 a vssa cparasitic c=3f
xw2 m vssa cparasitic c=2f
xw3 n vssa cparasitic c=2f
.ends rin
