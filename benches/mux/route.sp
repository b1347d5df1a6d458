* Each channel selected in turn, with distinct DC levels on the four inputs
xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd 0 mux
vdd vdd 0 {vdd}

* LEVELS AND SELECTS
* Input j sits at level position(j) of four, spread from 0.1 V to VDD - 0.1 V.
* Each select follows vdd while its control source is 1.
bin0 in0 0 v=0.1 + v(position0)*(v(vdd) - 0.2)/3
bin1 in1 0 v=0.1 + v(position1)*(v(vdd) - 0.2)/3
bin2 in2 0 v=0.1 + v(position2)*(v(vdd) - 0.2)/3
bin3 in3 0 v=0.1 + v(position3)*(v(vdd) - 0.2)/3
vposition0 position0 0 0
vposition1 position1 0 1
vposition2 position2 0 2
vposition3 position3 0 3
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

* ROUTES
* Channel k selected, with the levels rotated r places, so that each
* channel is tried at every level. A channel misroutes when the output
* lies more than 10 mV from its input at any rotation.
let misroutes = 0
let error_mv = 0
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
  let wrong = 0
  let r = 0
  while r lt 4
    alter vposition0 dc = (r + 0) % 4
    alter vposition1 dc = (r + 1) % 4
    alter vposition2 dc = (r + 2) % 4
    alter vposition3 dc = (r + 3) % 4
    op
    let selected = v(in0)
    if k eq 1
      let selected = v(in1)
    end
    if k eq 2
      let selected = v(in2)
    end
    if k eq 3
      let selected = v(in3)
    end
    let miss = abs(v(out) - selected)*1e3
    if miss gt error_mv
      let error_mv = miss
    end
    if miss gt 10
      let wrong = 1
    end
    destroy
    let r = r + 1
  end
  let misroutes = misroutes + wrong
  let k = k + 1
end
print misroutes error_mv
.endc
.end
