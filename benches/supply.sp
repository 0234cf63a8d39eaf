rimpix supply step: 50 mV on vdda at six instants of the integration, against a quiet frame
.param code=0
.param frame=200n start=10n
.param step=0 step_at=100n
.include benches/lib/fixture.sp

* PHOTONS: none, the output shift alone is read
vtest test 0 0
vstep vdda_step 0 pwl(0 0 {start+frame+step_at} 0 {start+frame+step_at+1n} {step})

.option method=gear reltol=1e-4
.control
save xsar.held
tran 0.1n 410n
meas tran quiet find v(xsar.held) at=405n

* mid-baseline, end of baseline, flip, start of signal, mid-signal, end of signal
compose instants values 45n 69n 75n 81n 105n 129n
let k = 0
repeat 6
  let when = instants[k]
  alterparam step=0.05
  alterparam step_at=$&when
  reset
  tran 0.1n 410n
  meas tran stepped find v(xsar.held) at=405n
  echo stepped$&k = $&stepped
  echo quiet$&k = $&quiet
  let k = k + 1
end
.endc
.end
