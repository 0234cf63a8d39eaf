.subckt sar_load out sample vssa
xsw out sample top vssa sg13_hv_nmos w=6.6u l=0.6u ng=1 ad=2.24p as=2.24p pd=13.88u ps=13.88u  ; 0.5 to 0.7 kOhm over the output range, under 2 ns with the array
xc top vssa cap_cmim w=40.8u l=40.8u  ; 2.5 pF
.ends sar_load
