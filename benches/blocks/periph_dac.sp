periph_dac: pixel current at every code, DNL and charge error
.option method=gear reltol=1e-4

vsupply vdda 0 {vdd}
vhigh vddh 0 {vddh}

* BIAS STAND-IN, 10 UA FROM A RESISTOR INTO A PMOS MIRROR
xsrcd sd sd vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xsrcr sd 0 0 rppd w=0.5u l=100u
xsrco ib sd vdda vdda sg13_lv_pmos w=6u l=2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* CODE INPUTS
vc7 c7s 0 0
vc6 c6s 0 0
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
xrc7 c7s c7 0 rppd w=0.5u l=2u
xrc6 c6s c6 0 rppd w=0.5u l=2u
xrc5 c5s c5 0 rppd w=0.5u l=2u
xrc4 c4s c4 0 rppd w=0.5u l=2u
xrc3 c3s c3 0 rppd w=0.5u l=2u
xrc2 c2s c2 0 rppd w=0.5u l=2u
xrc1 c1s c1 0 rppd w=0.5u l=2u
xrc0 c0s c0 0 rppd w=0.5u l=2u

xdut c7 c6 c5 c4 c3 c2 c1 c0 vinj ib vdda 0 inj_dac

* PIXEL MIRROR AND STEERING SWITCH INTO THE CSA INPUT AT 0.62 V
xpix pd vinj vdda vdda sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsw pd vddh csain 0 sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrin csain csas 0 rppd w=0.5u l=2u
vcsa csas 0 0.62

.control
set num_threads=1
op
set vdval = $&v(vdda)
setplot const
let vd = $vdval
let ipix = vector(256)
let vinjc = vector(256)
let code = 0
while code < 256
  let rem = code
  let b7 = floor(rem/128)
  let rem = rem - 128*b7
  let b6 = floor(rem/64)
  let rem = rem - 64*b6
  let b5 = floor(rem/32)
  let rem = rem - 32*b5
  let b4 = floor(rem/16)
  let rem = rem - 16*b4
  let b3 = floor(rem/8)
  let rem = rem - 8*b3
  let b2 = floor(rem/4)
  let rem = rem - 4*b2
  let b1 = floor(rem/2)
  let b0 = rem - 2*b1
  let x7 = b7*vd
  let x6 = b6*vd
  let x5 = b5*vd
  let x4 = b4*vd
  let x3 = b3*vd
  let x2 = b2*vd
  let x1 = b1*vd
  let x0 = b0*vd
  alter vc7 dc = $&x7
  alter vc6 dc = $&x6
  alter vc5 dc = $&x5
  alter vc4 dc = $&x4
  alter vc3 dc = $&x3
  alter vc2 dc = $&x2
  alter vc1 dc = $&x1
  alter vc0 dc = $&x0
  op
  let ipix[code] = i(vcsa)
  let vinjc[code] = v(vinj)
  let code = code + 1
  destroy
end
let lsb = (ipix[255] - ipix[0])/255
let dnlmax = 0
let k = 1
while k < 256
  let d = abs((ipix[k] - ipix[k-1])/lsb - 1)
  if d > dnlmax
    let dnlmax = d
  end
  let k = k + 1
end
let q128 = ipix[128] - ipix[0]
let errmax = 0
let k = 16
while k < 256
  let ideal = q128*k/128
  let e = abs((ipix[k] - ipix[0] - ideal)/ideal)*100
  if e > errmax
    let errmax = e
  end
  let k = k + 1
end
let lsbn = lsb*1e9
let i255 = ipix[255]*1e6
let i0 = ipix[0]*1e9
let isup = -i(vsupply)*1e6
let v255 = vinjc[255]
let v0 = vinjc[0]
echo "pixel_lsb_na = $&lsbn"
echo "pixel_code0_na = $&i0"
echo "pixel_code255_ua = $&i255"
echo "vinj_full = $&v255"
echo "vinj_zero = $&v0"
echo "dnl_lsb = $&dnlmax"
echo "charge_error_pct = $&errmax"
echo "bench_supply_code255_ua = $&isup"
.endc
.end
