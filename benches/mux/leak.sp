* Off leakage into the output, held at one rail with the off inputs at the other
xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd 0 mux
vdd vdd 0 {vdd}

* RAILS
* While high is 1 the output and the selected input sit at vdd and the off
* inputs at vss; while it is 0, the other way round. The selected input
* sits at the output's level, so the on channel carries no current.
vhigh high 0 0
bout out 0 v=v(vdd)*v(high)

* A source like bout on a node of its own measures what the simulator
* itself draws from a node at that level, such as the rshunt option's
* 1 pA at 1 V, which the figure leaves out.
bprobe probe 0 v=v(vdd)*v(high)
bin0 in0 0 v=v(vdd)*(v(select0) > 0.5 ? v(high) : 1 - v(high))
bin1 in1 0 v=v(vdd)*(v(select1) > 0.5 ? v(high) : 1 - v(high))
bin2 in2 0 v=v(vdd)*(v(select2) > 0.5 ? v(high) : 1 - v(high))
bin3 in3 0 v=v(vdd)*(v(select3) > 0.5 ? v(high) : 1 - v(high))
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

* LEAKAGE
* Each channel selected in turn, both polarities; the worst current into
* the output, whichever its sign
let ioff_pa = 0
let high_side = 0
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
  dc vhigh 0 1 1
  let current = abs(i(bout) - i(bprobe))*1e12
  if current[0] gt ioff_pa
    let ioff_pa = current[0]
    let high_side = 0
    let channel = k
  end
  if current[1] gt ioff_pa
    let ioff_pa = current[1]
    let high_side = 1
    let channel = k
  end
  destroy
  let k = k + 1
end
print ioff_pa high_side channel
.endc
.end
