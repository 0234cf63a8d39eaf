.subckt sar_load out sample vssa
xsw out sample top vssa sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 1.1 to 1.6 kOhm over the output range
xc top vssa cap_cmim w=40.8u l=40.8u  ; 2.5 pF
.ends sar_load
