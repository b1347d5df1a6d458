* 4:1 mux attempt: switch gates driven from a pumped rail above vdd
.subckt mux in0 in1 in2 in3 sel0 sel1 sel2 sel3 out vdd vss

* A channel conducts while its select is high. Each input has a diode to
* each rail, 6 by 6 um, sized in doc/mux.md for 5 mA of clamp current.
* Each channel's level shifter drives both switch gates between vss and
* boost, a rail pumped above vdd: the NMOS gate to boost while on, the PMOS
* gate to boost while off, which stops most of the PMOS's off current.

* CLOCK
* Long devices and a MiM load a stage keep the ring slow and its current
* small. Its DC solution is the ring's metastable point, so the pump runs
* only in a transient analysis.
xringp0 ring1 ring0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xringn0 ring1 ring0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xringcap0 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xringp1 ring2 ring1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xringn1 ring2 ring1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xringcap1 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xringp2 ring3 ring2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xringn2 ring3 ring2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xringcap2 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xringp3 ring4 ring3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xringn3 ring4 ring3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xringcap3 ring4 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xringp4 ring0 ring4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
xringn4 ring0 ring4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xringcap4 ring0 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbufferp early ring0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xbuffern early ring0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xclockp clock early vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xclockn clock early vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xclockbp clockb clock vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35
xclockbn clockb clock vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15

* PUMP
* A cross-coupled doubler. The PMOS clamp from boost to vdd holds boost
* near vdd + |VTP|, under the 1.8 V oxide limit at the seven locked corners
* but only 0.05 to 0.17 V over vdd at fs and ff, 85 C. At ss, -20 C and
* 1.32 V, which we have not simulated, it would reach about 1.9 V.
xflya flya clock sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xflyb flyb clockb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xchargea flya flyb vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xchargeb flyb flya vdd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xtransfera flya flyb boost boost sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
xtransferb flyb flya boost boost sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35
xreservoir boost vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xclamp vdd vdd boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35

* CHANNEL 0
xinverterp0 selb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern0 selb0 sel0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xshiftn0 upb0 sel0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftbn0 up0 selb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftp0 up0 upb0 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xshiftbp0 upb0 up0 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xswitchn0 in0 up0 out vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35
xswitchp0 in0 upb0 out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
xclampvss0 vss in0 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd0 in0 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 1
xinverterp1 selb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern1 selb1 sel1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xshiftn1 upb1 sel1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftbn1 up1 selb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftp1 up1 upb1 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xshiftbp1 upb1 up1 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xswitchn1 in1 up1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35
xswitchp1 in1 upb1 out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
xclampvss1 vss in1 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd1 in1 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 2
xinverterp2 selb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern2 selb2 sel2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xshiftn2 upb2 sel2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftbn2 up2 selb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftp2 up2 upb2 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xshiftbp2 upb2 up2 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xswitchn2 in2 up2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35
xswitchp2 in2 upb2 out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
xclampvss2 vss in2 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd2 in2 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

* CHANNEL 3
xinverterp3 selb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xinvertern3 selb3 sel3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xshiftn3 upb3 sel3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftbn3 up3 selb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15
xshiftp3 up3 upb3 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xshiftbp3 upb3 up3 boost boost sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
xswitchn3 in3 up3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.35
xswitchp3 in3 upb3 out vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
xclampvss3 vss in3 sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
xclampvdd3 in3 vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24

.ends mux
