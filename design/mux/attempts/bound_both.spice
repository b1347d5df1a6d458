* 4:1 mux bound: ideal gate levels, NMOS -0.4/1.75, PMOS -0.4/1.75, not a design
* Typed out by design/mux/attempts/typeout.py
.subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss

* STUDY ONLY
* The gate levels come from ideal sources switched by the selects, as a
* bound on what a pumped gate drive could give. Not offered as a design.

* CHANNEL 0
bgaten0 gaten0 vss v=v(sel0,vss) > v(vdd,vss)/2 ? 1.75 : -0.4
bgatep0 gatep0 vss v=v(sel0,vss) > v(vdd,vss)/2 ? -0.4 : 1.75
xswitchn0 in0 gaten0 out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xswitchp0 in0 gatep0 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xclampvss0 vss in0 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd0 in0 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 1
bgaten1 gaten1 vss v=v(sel1,vss) > v(vdd,vss)/2 ? 1.75 : -0.4
bgatep1 gatep1 vss v=v(sel1,vss) > v(vdd,vss)/2 ? -0.4 : 1.75
xswitchn1 in1 gaten1 out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xswitchp1 in1 gatep1 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xclampvss1 vss in1 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd1 in1 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 2
bgaten2 gaten2 vss v=v(sel2,vss) > v(vdd,vss)/2 ? 1.75 : -0.4
bgatep2 gatep2 vss v=v(sel2,vss) > v(vdd,vss)/2 ? -0.4 : 1.75
xswitchn2 in2 gaten2 out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xswitchp2 in2 gatep2 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xclampvss2 vss in2 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd2 in2 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 3
bgaten3 gaten3 vss v=v(sel3,vss) > v(vdd,vss)/2 ? 1.75 : -0.4
bgatep3 gatep3 vss v=v(sel3,vss) > v(vdd,vss)/2 ? -0.4 : 1.75
xswitchn3 in3 gaten3 out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
xswitchp3 in3 gatep3 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xclampvss3 vss in3 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd3 in3 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

.ends mux
