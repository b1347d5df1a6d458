* Small-step response of the OTA as a unity-gain follower
xdut inp out out vcm vdd 0 ota
vdd vdd 0 {vdd}

* No row sets the load of this bench, so it names its own
.param cload=10p
cl out 0 {cload}

* The input rides on a filtered vcm, as in the loop bench. A 10 mV step at
* 1 us stays far below slewing.
rbias quiet vcm 1meg
cbias quiet 0 1u
vstep inp quiet dc 0 pulse(0 10m 1u 1n 1n 1 2)

.control
set num_threads=1
option reltol=1e-5
tran 1n 6u

* OVERSHOOT AND SETTLING
* Overshoot against the level at the end of the run, over the step; settling
* from the step to the last time the output lies outside 1 % of the step
* around that level. An output that never moved gets 1000 for both, as the
* startup bench prints for a bias that never starts.
meas tran before find v(out) at=0.99u
meas tran peak max v(out) from=1u to=6u
let n = length(time)
let final = v(out)[n-1]
let overshoot_pct = 1000
let settle_us = 1000
if abs(final - before) gt 1u
  let overshoot_pct = 100*(peak - final)/(final - before)
  let band = 0.01*abs(final - before)
  let settle_us = 0
  let k = 0
  while k lt n
    if time[k] gt 1u
      if abs(v(out)[k] - final) gt band
        let settle_us = (time[k] - 1u)*1e6
      end
    end
    let k = k + 1
  end
end
print overshoot_pct settle_us
.endc
.end
