rimpix supply step: 50 mV on vdda at six instants of the integration, against a quiet frame
.param code=0
.param frame=200n start=10n
.param step=0 step_at=100n
.include benches/lib/fixture.sp
.include build/rtl/phases.sp

* PHOTONS: none, the output shift alone is read
vstep vdda_step 0 pwl(0 0 {start+frame+step_at} 0 {start+frame+step_at+1n} {step})

.option method=gear reltol=1e-4
.control
save xsar.top xdut.vfcf xdut.vpre
tran 1n 410n
meas tran quiet find v(xsar.top) at=405n
set quiet_value = "$&quiet"
linearize xdut.vfcf xdut.vpre
set quiet_plot = $curplot

* mid-baseline, end of baseline, flip, start of signal, mid-signal, end of signal
* The reference moves are the stepped run less the quiet one, from the step to the end of the frame.
set index = 0
foreach when 45n 69n 75n 81n 105n 129n
  alterparam step = 0.05
  alterparam step_at = $when
  reset
  tran 1n 410n
  meas tran stepped find v(xsar.top) at=405n
  echo stepped$index = $&stepped
  echo quiet$index = $quiet_value
  linearize xdut.vfcf xdut.vpre
  let from = 210n + $when
  let inside = time ge from
  let vfcf_change = abs(v(xdut.vfcf) - {$quiet_plot}.v(xdut.vfcf))*inside
  let vpre_change = abs(v(xdut.vpre) - {$quiet_plot}.v(xdut.vpre))*inside
  let vfcf_worst = vecmax(vfcf_change)
  let vpre_worst = vecmax(vpre_change)
  echo vfcf_move$index = $&vfcf_worst
  echo vpre_move$index = $&vpre_worst
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
