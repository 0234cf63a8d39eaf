.subckt csa_core det vcsa out rst hold vinj inj injb vdump ib vdda vssa

xamp det ref out ib vdda vssa csa_amp
xfeedback det out rst vssa csa_feedback
xinject vinj inj injb det vdump vdda vssa inj_cell

* REFERENCE HOLD
* The held node's total capacitance (this capacitor, xm2's gate, switch and
* wiring) matches the total at det within 10 % at every corner, so a common move
* of the folding nodes or the tail couples nearly the same error into both inputs.
xmhold vcsa hold ref vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xchold ref vssa cap_cmim w=14.5u l=14.5u  ; 465 fF in all at typical, against 466 fF at det
.ends csa_core
