* 4:1 mux, sizing study: plain gates ten times wider
* Typed out by design/mux/attempts/typeout.py
.subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss

* A channel conducts while its select is high. Each input has a diode to
* each rail, 6 by 6 um, sized in doc/mux.md for 5 mA of clamp current.

* CHANNEL 0
xinverterp0 selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern0 selb0 sel0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xswitchn0 in0 sel0 out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xswitchp0 in0 selb0 out vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xclampvss0 vss in0 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd0 in0 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 1
xinverterp1 selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern1 selb1 sel1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xswitchn1 in1 sel1 out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xswitchp1 in1 selb1 out vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xclampvss1 vss in1 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd1 in1 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 2
xinverterp2 selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern2 selb2 sel2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xswitchn2 in2 sel2 out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xswitchp2 in2 selb2 out vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xclampvss2 vss in2 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd2 in2 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 3
xinverterp3 selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern3 selb3 sel3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xswitchn3 in3 sel3 out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15
xswitchp3 in3 selb3 out vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35
xclampvss3 vss in3 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd3 in3 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

.ends mux
