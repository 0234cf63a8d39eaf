.subckt sar_load out sample vssa
xsw out sample top vssa sg13_hv_nmos w=2.7u l=0.6u ng=1 ad=0.918p as=0.918p pd=6.08u ps=6.08u  ; 1.1 to 1.6 kOhm over the output range
xc top vssa cap_cmim w=40.8u l=40.8u  ; 2.5 pF
.ends sar_load
