* NMOS devices of the OTA
.subckt ota_nmos x1 x2 out ra rb vbn vbp ns su vcm vss
xm3_1 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm3_2 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm3_3 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm3_4 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm4_1 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm4_2 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm4_3 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm4_4 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xdload_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xdload_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.35 l=2.5
xm6_1 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xm6_2 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xm6_3 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xm6_4 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xdstage_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xdstage_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xmr3_1 ra ra vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xmr3_2 ra ra vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xdr3_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xdr3_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xmro_1 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmro_2 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmro_3 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmro_4 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xdro_1 ra ra ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xdro_2 ra ra ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn1_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
xmn1_2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
xdmn1_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
xdmn1_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
xmn2_1 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_2 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_3 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_4 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_5 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_6 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_7 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_8 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xdmn2_1 ns ns ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xdmn2_2 ns ns ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmsu3_1 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmsu3_2 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdsu3_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdsu3_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmsu2_1 vbp su vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmsu2_2 vbp su vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xdsu2_1 vbn vbn vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xdsu2_2 vbn vbn vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmrs_1 vcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xmrs_2 vcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xdrs_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xdrs_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
.ends ota_nmos
