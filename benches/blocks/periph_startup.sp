periph_startup: references and bias currents after a supply ramp
.option method=gear reltol=1e-4
.param ramp=100n

vsupply vsup 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
xrsup vsup vdda 0 rppd w=10u l=1u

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
xinj vdump gdump vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
save v(vcsa) v(vfcf) v(vpre) v(vdump) i(vmcsa) i(vmfcf) i(vmtune) i(vmdac)
let worst = 0
foreach r 100n 10u
  alterparam ramp = $r
  reset
  tran 10n 35u 0 20n uic
  let tend = 1u + $r
  let sig = vector(8)
  let n = length(time)
  foreach name v(vcsa) v(vfcf) v(vpre) v(vdump) i(vmcsa) i(vmfcf) i(vmtune) i(vmdac)
    let x = $name
    let final = x[n-1]
    let k = n - 1
    while k > 0
      if abs(x[k] - final) > 0.01*abs(final)
        break
      end
      let k = k - 1
    end
    let ts = (time[k] - tend)*1e6
    echo "settle of $name after $r ramp (us) = $&ts"
    if ts > worst
      let worst = ts
    end
  end
end
echo "settle_us = $&worst"
.endc
.end
