* Input pair M1 and M2 of the OTA, in the tail well
.subckt ota_pair x1 x2 inn inp tail
xm1_1 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_2 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_3 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_4 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_5 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_6 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_7 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_8 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_9 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_10 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_11 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_12 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_13 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_14 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_15 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm1_16 x1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_1 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_2 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_3 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_4 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_5 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_6 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_7 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_8 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_9 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_10 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_11 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_12 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_13 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_14 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_15 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xm2_16 x2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_1 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_2 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_4 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_5 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_6 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_7 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_8 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
.ends ota_pair
