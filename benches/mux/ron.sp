* On-resistance of each channel from 0.1 V to VDD - 0.1 V
xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd 0 mux
vdd vdd 0 {vdd}

* SWEEP
* The swept level drives the selected input, and the output follows it
* with a 1 mV offset of either sign. Off inputs sit at mid-rail.
vlevel level 0 0.5
bin0 in0 0 v=v(select0) > 0.5 ? v(level) : v(vdd)/2
bin1 in1 0 v=v(select1) > 0.5 ? v(level) : v(vdd)/2
bin2 in2 0 v=v(select2) > 0.5 ? v(level) : v(vdd)/2
bin3 in3 0 v=v(select3) > 0.5 ? v(level) : v(vdd)/2
eout follow 0 level 0 1
voffset out follow 1m
bsel0 sel0 0 v=v(vdd)*v(select0)
bsel1 sel1 0 v=v(vdd)*v(select1)
bsel2 sel2 0 v=v(vdd)*v(select2)
bsel3 sel3 0 v=v(vdd)*v(select3)
vselect0 select0 0 0
vselect1 select1 0 0
vselect2 select2 0 0
vselect3 select3 0 0

.control
set num_threads=1

* RESISTANCE
* The current from the output into the selected input's source, at -1 mV
* and +1 mV of offset in one nested sweep. The input's diodes and the off
* channels feed other sources and drop out of the difference. Each
* channel's plot is destroyed once read, so that the figures stay in the
* plot where they began. A channel whose current does not change is open,
* and reads 1e9 kohm.
op
let top = v(vdd) - 0.1
set top = "$&top"
destroy
let ron_kohm = 0
let at_v = 0
let channel = 0
let k = 0
while k lt 4
  alter vselect0 dc = 0
  alter vselect1 dc = 0
  alter vselect2 dc = 0
  alter vselect3 dc = 0
  if k eq 0
    alter vselect0 dc = 1
  end
  if k eq 1
    alter vselect1 dc = 1
  end
  if k eq 2
    alter vselect2 dc = 1
  end
  if k eq 3
    alter vselect3 dc = 1
  end
  dc vlevel 0.1 $top 0.01 voffset -1m 1m 2m
  let current = i(bin0)
  if k eq 1
    let current = i(bin1)
  end
  if k eq 2
    let current = i(bin2)
  end
  if k eq 3
    let current = i(bin3)
  end
  let levels = v(level)
  let n = length(levels)/2
  let j = 0
  while j lt n
    let change = abs(current[j + n] - current[j])
    let r = 1e9
    if change gt 0
      let r = 2e-3/change/1e3
    end
    if r gt ron_kohm
      let ron_kohm = r
      let at_v = levels[j]
      let channel = k
    end
    let j = j + 1
  end
  destroy
  let k = k + 1
end
print ron_kohm at_v channel
.endc
.end
