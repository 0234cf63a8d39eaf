rimpix gain: 1, 2, 5 and 10 photons after the tune lock, each against the empty frames around it
* Frames 0 to 3 let the tune loop lock from its operating point and are not read. From frame 3 on, the gain
* of a 10-photon frame was within 0.7 % of its value in frame 11 or 13 at typical and slow_cold. Frames 4 to
* 10 carry 0, 1, 2, 0, 5, 10 and 0 photons.
.param code=0
.param frame=200n start=10n photon=0.1335f
.param iph={photon/5n}
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS AT THE FLIP
iph5 0 det pulse(0 {1*iph} {start+5*frame+70n} 0.5n 0.5n 4.5n 10u)
iph6 0 det pulse(0 {2*iph} {start+6*frame+70n} 0.5n 0.5n 4.5n 10u)
iph8 0 det pulse(0 {5*iph} {start+8*frame+70n} 0.5n 0.5n 4.5n 10u)
iph9 0 det pulse(0 {10*iph} {start+9*frame+70n} 0.5n 0.5n 4.5n 10u)

vstep vdda_step 0 0

.option method=gear reltol=1e-4
.control
save xsar.top xdut.vtune
tran 1n 2210n
rusage time

* READ FRAMES
* Each frame is read on the SAR-DAC plate 5 ns before the next frame starts. A failed measure keeps its old
* value, so the level is first set to one that no frame can give.
let photons = 0*vector(7)
let photons[1] = 1
let photons[2] = 2
let photons[4] = 5
let photons[5] = 10
let index = 0
while index < 7
  let at = 10n + (index + 5)*200n - 5n
  let level = 1e30
  meas tran level find v(xsar.top) at=$&at
  let count = photons[index]
  echo photons$&index = $&count
  echo out$&index = $&level
  let index = index + 1
end

* TUNE LOCK
meas tran tune_first find v(xdut.vtune) at=805n
meas tran tune_last find v(xdut.vtune) at=2205n
let tune_move_mv = 1000*(tune_last - tune_first)
echo tune_move_mv = $&tune_move_mv
.endc
.end
