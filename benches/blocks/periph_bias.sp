periph_bias: reference levels, bias currents and supply current
.option method=gear reltol=1e-4

vsupply vdda 0 {vdd}

xdut vcsa vfcf vpre vdump ib_csa ib_fcf ib_tune ib_dac vdda 0 bias

* LOADS ON THE BIAS PORTS
vmcsa ib_csa lcsa 0
vmfcf ib_fcf lfcf 0
vmtune ib_tune ltune 0
vmdac ib_dac ldac 0
xlcsa lcsa lcsa 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xlfcf lfcf lfcf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xltune ltune ltune 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xldac ldac ldac 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* STEERED INJECTION CURRENT INTO VDUMP
xgen gdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrgen gdump 0 0 rppd w=0.5u l=180u
xinj dumpin gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vmdump dumpin vdump 0

.control
set num_threads=1
op
echo "vcsa = $&v(vcsa)"
echo "vfcf = $&v(vfcf)"
echo "vpre = $&v(vpre)"
echo "vdump = $&v(vdump)"
let dcsa = v(vcsa) - v(vfcf)
let dpre = v(vpre) - v(vfcf)
let ddump = v(vdump) - v(vcsa)
echo "vcsa_minus_vfcf = $&dcsa"
echo "vpre_minus_vfcf = $&dpre"
echo "vdump_minus_vcsa = $&ddump"
echo "ib_csa_ua = $&i(vmcsa)"
echo "ib_fcf = $&i(vmfcf)"
echo "ib_tune = $&i(vmtune)"
echo "ib_dac = $&i(vmdac)"
echo "dump_in = $&i(vmdump)"
let ibias = -i(vsupply) - i(vmcsa) - i(vmfcf) - i(vmtune) - i(vmdac) - i(vmdump)
echo "bias_supply = $&ibias"
print v(xdut.nodea) v(xdut.nodeb) v(xdut.pref) v(xdut.ncore) v(xdut.pcore) v(xdut.vpretap) v(xdut.xvprebuf.gate) v(xdut.xvdumpbuf.gate) v(xdut.kick1) v(xdut.kick2)
.endc
.end
