.subckt sar_load out sample vssa
xsw out sample top vssa sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u  ; 0.45 to 0.65 kOhm over the output range at typical, so 1.6 ns at most with the array
xc top vssa cap_cmim w=40.8u l=40.8u  ; 2.5 pF
.ends sar_load
