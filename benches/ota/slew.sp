* Slew rate of the OTA as a unity-gain follower, a 0.2 V step up and down around vcm
xdut inp out out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

* The input rides on a filtered vcm, as in the loop bench, from 0.1 V under
* it to 0.1 V over it at 0.5 us and back at 2.5 us
rbias quiet vcm 1meg
cbias quiet 0 1u
vstep inp quiet dc -0.1 pulse(-0.1 0.1 0.5u 1n 1n 2u 10u)

.control
set num_threads=1
tran 5n 4.5u

* EDGES
* Each edge from 10 % to 90 % of the output's own swing, between the levels
* just before it and just before the next edge. An edge that never reaches
* 90 % in its 2 us, or an output that moves less than a tenth of the step,
* gets a slew rate of 0. The indices come from vector sums, since a loop over
* every time point of the control language costs seconds.
let edge = vector(2)*2u + 0.5u
let rate = vector(2)
let n = length(time)
let e = 0
while e lt 2
  let k0 = mean(time lt edge[e] - 10n)*n - 1
  let k1 = mean(time lt edge[e] + 1.99u)*n - 1
  let start = v(out)[k0]
  let swing = v(out)[k1] - start
  let rate[e] = 0
  if abs(swing) gt 0.02
    let tlow = 0
    let thigh = 0
    let k = k0 + 1
    while k le k1
      let here = (v(out)[k] - start)/swing
      let before = (v(out)[k-1] - start)/swing
      if tlow eq 0
        if here ge 0.1
          let tlow = time[k-1] + (0.1 - before)/(here - before)*(time[k] - time[k-1])
        end
      end
      if here ge 0.9
        let thigh = time[k-1] + (0.9 - before)/(here - before)*(time[k] - time[k-1])
        break
      end
      let k = k + 1
    end
    if thigh gt tlow
      let rate[e] = 0.8*abs(swing)/(thigh - tlow)/1e6
    end
  end
  let e = e + 1
end

* FIGURES
* The slew row, at least 5 V/us, judges the slower edge
let rise_vus = rate[0]
let fall_vus = rate[1]
let sr_vus = min(rise_vus, fall_vus)
print rise_vus fall_vus sr_vus

* Step response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.txt v(inp) v(out)
.endc
.end
