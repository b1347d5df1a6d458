* 4:1 mux attempt: a T-switch a channel, its middle held at mid-rail while off
.subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss

* A channel conducts while its select is high. Each input has a diode to
* each rail, 6 by 6 um, sized in doc/mux.md for 5 mA of clamp current.
* Two plain gates in series make a channel. While it is off, a third gate
* ties the middle node to the mid-rail level, so that the gate next to the
* output sees half the supply and only one of its two devices leaks.

* MID-RAIL LEVEL
* About 50 kohm a side, so the off channels' leakage moves it by tens of mV
* at fs and 85 C; it draws about 11 uA.
xlevelvdd vdd level vss sky130_fd_pr__res_high_po_0p35 l=40
xlevelvss level vss vss sky130_fd_pr__res_high_po_0p35 l=40

* CHANNEL 0
xinverterp0 selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern0 selb0 sel0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xinputn0 in0 sel0 middle0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinputp0 in0 selb0 middle0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xoutputn0 middle0 sel0 out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xoutputp0 middle0 selb0 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xshuntn0 middle0 selb0 level vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xshuntp0 middle0 sel0 level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xclampvss0 vss in0 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd0 in0 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 1
xinverterp1 selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern1 selb1 sel1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xinputn1 in1 sel1 middle1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinputp1 in1 selb1 middle1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xoutputn1 middle1 sel1 out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xoutputp1 middle1 selb1 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xshuntn1 middle1 selb1 level vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xshuntp1 middle1 sel1 level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xclampvss1 vss in1 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd1 in1 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 2
xinverterp2 selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern2 selb2 sel2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xinputn2 in2 sel2 middle2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinputp2 in2 selb2 middle2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xoutputn2 middle2 sel2 out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xoutputp2 middle2 selb2 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xshuntn2 middle2 selb2 level vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xshuntp2 middle2 sel2 level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xclampvss2 vss in2 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd2 in2 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 3
xinverterp3 selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern3 selb3 sel3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xinputn3 in3 sel3 middle3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xinputp3 in3 selb3 middle3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xoutputn3 middle3 sel3 out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xoutputp3 middle3 selb3 out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
xshuntn3 middle3 selb3 level vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xshuntp3 middle3 sel3 level vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xclampvss3 vss in3 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd3 in3 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

.ends mux
