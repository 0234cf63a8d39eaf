.subckt sar_load out sample vssa
xsw out sample top vssa sg13_hv_nmos w=4.4u l=0.6u ng=1 ad=1.5p as=1.5p pd=9.48u ps=9.48u
xc top vssa cap_cmim w=40.8u l=40.8u  ; 2.5 pF
.ends sar_load
