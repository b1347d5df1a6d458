* Start-up of the OTA's bias after a 10 us supply ramp from 0
xdut vcm out out vcm vdd 0 ota
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
cl out 0 {cload}

.control
set num_threads=1

* RUNNING CURRENT
* The operating point at full supply gives the current to reach. A dead
* reference can settle there too, so a current under 10 uA counts as dead.
op
let target = -i(vdd)
* Steps of at most 100 ns read the start to 0.1 us, against the 20 us row,
* in a fifth of the time that 20 ns steps take on the extracted netlist.
tran 100n 60u
let target = op1.target
let isupply = -i(vdd)

* START TIME
* The time from the start of the ramp to the last entry into a 10 % band
* around the target, with the current inside the band to the end of the
* run; 1000 when the target is dead or the current never settles.
let start_us = 1000
if target gt 10e-6
  let n = length(isupply)
  let last = -1
  let k = 0
  while k lt n
    if abs(isupply[k] - target) gt 0.1*target
      let last = k
    end
    let k = k + 1
  end
  if last lt n - 1
    let start_us = time[last + 1]*1e6
  end
end
print start_us
.endc
.end
