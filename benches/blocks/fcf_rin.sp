R_in against the trim voltage and the signal swing
.option method=gear reltol=1e-4
.include spice/rin.sp
.include benches/lib/vtune.sp

* 0.12 V across, as in the tune replica
va a 0 0.62
vb b 0 0.5
vs0 s0 0 {vddh}
vt vtune 0 {vtune_set}
xdut a b vtune s0 0 rin

.control
set num_threads=1
dc vt 0 2.8 0.05
let r = -0.12/i(va)
meas dc r_off find r at=0
let vh = v(s0)[0]
meas dc r_max_gate find r at=$&vh
meas dc vt_15k when r=15k
meas dc vt_13k6 when r=13.64k
meas dc vt_16k5 when r=16.5k
echo "r_trim_off = $&r_off"
echo "r_trim_full = $&r_max_gate"
echo "vtune_at_15k = $&vt_15k"
echo "vtune_at_13k6 = $&vt_13k6"
echo "vtune_at_16k5 = $&vt_16k5"

* chord resistance over the CSA swing, trim where the tune loop would hold it
dc va 0.05 0.62 0.01
let rch = (v(a) - 0.5)/(-i(va))
meas dc r_rest find rch at=0.62
meas dc r_low find rch at=0.07
let rdev = 100*(r_low/r_rest - 1)
echo "r_rest = $&r_rest"
echo "r_at_csa_70mv = $&r_low"
echo "r_change_pct = $&rdev"
.endc
.end
