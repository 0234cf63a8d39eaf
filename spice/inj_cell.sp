.subckt inj_cell vinj inj injb in vdump vdda vssa

* MIRROR OUTPUT
* One quarter of the periphery diode, which is four of this device.
xmout drain vinj vdda vdda sg13_lv_pmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 32 um2, because its mismatch bends the low codes against the trim code

* STEERING
* Driven break-before-make, so det and vdump are never joined. The drain floats
* for under 1 ns, and its charge goes to the side that makes.
xmin drain inj in vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmdump drain injb vdump vssa sg13_hv_nmos w=0.5u l=0.6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends inj_cell
