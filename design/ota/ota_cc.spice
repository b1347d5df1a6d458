* Miller capacitor of the OTA
.subckt ota_cc nz out
xcc_1 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcc_2 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcc_3 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcc_4 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_1 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_2 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_3 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_4 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_5 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_6 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_7 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_8 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_9 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_10 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_11 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xdcc_12 out out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
.ends ota_cc
