* Two-stage Miller OTA with its own constant-gm reference and vcm replica
.subckt ota inp inn out vcm vdd vss

* INPUT PAIR
* PMOS in its own well on the tail, one ABBA row of 16 fingers a side. M1 on
* the mirror's diode side takes inn; M2 on the output side takes inp.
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

* LOAD MIRROR
xm3_1 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
xm3_2 x1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
xm4_1 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
xm4_2 x2 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
xdload_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
xdload_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2

* SECOND STAGE
xm6_1 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_2 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_3 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_4 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_5 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_6 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_7 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xm6_8 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xdstage_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2
xdstage_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=17.25 l=2

* PMOS MIRROR ROW
* Unit fingers of 21 um by 4 um from the reference's diode M8: M5 takes 4, M7 17,
* the reference's second branch and the replica's source one each.
xm8_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm5_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm5_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm5_3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm5_4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_1 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_2 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_3 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_4 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_5 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_6 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_8 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_9 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_10 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_11 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_12 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_13 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_14 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_15 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_16 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xm7_17 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xmp2_1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xmra_1 rb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xdmirror_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4
xdmirror_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4

* COMPENSATION
* Rz is two units of the reference's resistor, so Rz gm6 tracks over process.
* The bottom plates of Cc sit on out, the low-impedance side.
xrz_1 x2 nzm vss sky130_fd_pr__res_high_po_0p35 l=12.5
xrz_2 nzm nz vss sky130_fd_pr__res_high_po_0p35 l=12.5
xcc_1 nz out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcc_2 nz out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcc_3 nz out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcc_4 nz out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcc_5 nz out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcc_6 nz out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
* The ring of dummy units around the 3 by 2 array of Cc, plates tied to out
xdcc_1 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_2 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_3 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_4 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_5 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_6 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_7 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_8 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_9 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_10 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_11 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_12 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_13 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xdcc_14 out out sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* REFERENCE
* Beta multiplier: MN2 is 8 times MN1, over 5 units of res_high_po.
xmn1_1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_1 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_2 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_3 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_4 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_5 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_6 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_7 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmn2_8 vbp vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xrref_1 ns nr1 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xrref_2 nr1 nr2 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xrref_3 nr2 nr3 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xrref_4 nr3 nr4 vss sky130_fd_pr__res_high_po_0p35 l=12.5
xrref_5 nr4 vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
* The dummy strips at both ends of the array that holds Rref and Rz
xdres_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
xdres_2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=12.5
xdref_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xdref_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2

* START-UP
* A weak PMOS holds su high while the reference is dead, so msu2 pulls vbp
* down into vbn; once vbn rises, msu3 pulls su low and msu2 turns off.
xmsu1_1 su vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xmsu3_1 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmsu2_1 vbp su vbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1

* VCM REPLICA
* The window's bottom edge, VGS3 - |VGS1|, raised by an NMOS diode mro, all
* referred to vss. mr3 copies M3's density; mr1 runs at about 8 times the
* pair's, which lowers vcm to sit between the window's edges.
xmr3_1 ra ra vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmro_1 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmro_2 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmro_3 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmro_4 rb rb ra vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
xmr1_1 vcm vcm rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xmrs_1 vcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2

.ends ota
