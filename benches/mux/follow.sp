* The mux feeding the OTA as a follower, a 0.1 V step on the selected input
xmux in0 in1 in2 in3 vdd 0 0 0 muxout vdd 0 mux
xota muxout out out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

* INPUTS
* Every input rides on a filtered vcm through a buffer. The kit's diode
* models leave the clamps almost no series resistance, and a node that
* holds them and is fed through a resistor solves with a spurious current
* of up to a microampere; the buffer's stiff source takes it. The selected
* input steps from 50 mV under vcm to 50 mV over it at 1 us, inside the
* OTA's input window.
rbias filtered vcm 1meg
cbias filtered 0 1u
ebuffer quiet 0 filtered 0 1
vstep in0 quiet dc -50m pulse(-50m 50m 1u 1n 1n 1 2)
vin1 in1 quiet 0
vin2 in2 quiet 0
vin3 in3 quiet 0

.control
set num_threads=1
tran 2n 6u

* SETTLING
* From the step to the last time the output lies outside 1 % of the step
* around its level at the end of the run. An output that never moved gets
* 1000, as the startup bench prints for a bias that never starts.
meas tran start_v find v(out) at=0.99u
let n = length(time)
let final = v(out)[n-1]
let settle_us = 1000
if abs(final - start_v) gt 50m
  let band = 0.01*abs(final - start_v)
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

* An output that still leaves the band in the run's last microsecond has
* not settled by the end, where the band is taken, and gets 1000 too
if settle_us gt 4
  let settle_us = 1000
end
let step_mv = (final - start_v)*1e3
print settle_us step_mv
.endc
.end
