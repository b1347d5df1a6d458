* Two-stage Miller OTA with its own constant-gm reference and vcm replica
.subckt ota inp inn out vcm vdd vss

* INPUT PAIR
* PMOS in its own well on the tail, 2-D common centroid in four rows of 4 units
* of two fingers, each row with a dummy at both ends. Four rows rather than two
* keep every finger within the latch-up reach of the ring's n-tap. M1 on the
* mirror's diode side takes inn; M2 on the output side takes inp. The dummies
* of the third and fourth rows are the last lines of the netlist.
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

* LOAD MIRROR
* A 1:1 mirror of two units a side, ABBA in one row. L is 2.5 um at M6's
* current density, so that VGS4 = VGS6.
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

* SECOND STAGE
* Four fingers keep the gate capacitance at x2 small; it sets the pole of Rz
* that limits the phase margin at the fast corners.
xm6_1 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xm6_2 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xm6_3 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xm6_4 out x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xdstage_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2
xdstage_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2

* PMOS MIRROR
* Units of two fingers of 5.25 by 4 um in eight rows of six, 2-D common
* centroid: the reference's diode M8 takes 2 units, M5 10, M7 32, the
* reference's second branch and the replica's source 2 each.
xm8_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm8_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm8_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm8_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_10 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_11 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_12 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_13 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_14 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_15 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_16 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_17 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_18 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_19 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm5_20 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_1 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_2 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_3 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_4 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_5 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_6 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_8 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_9 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_10 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_11 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_12 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_13 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_14 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_15 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_16 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_17 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_18 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_19 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_20 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_21 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_22 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_23 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_24 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_25 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_26 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_27 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_28 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_29 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_30 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_31 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_32 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_33 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_34 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_35 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_36 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_37 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_38 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_39 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_40 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_41 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_42 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_43 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_44 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_45 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_46 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_47 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_48 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_49 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_50 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_51 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_52 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_53 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_54 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_55 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_56 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_57 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_58 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_59 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_60 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_61 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_62 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_63 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xm7_64 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmp2_1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmp2_2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmp2_3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmp2_4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmra_1 rb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmra_2 rb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmra_3 rb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xmra_4 rb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_12 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_13 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_14 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4
xdmirror_16 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.25 l=4

* COMPENSATION
* Rz is two units of the reference's resistor, so Rz gm6 holds over process,
* and puts the zero near the second pole. The bottom plates of Cc sit on out,
* the low-impedance side.
xrz_1 x2 nzm vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrz_2 nzm nz vss sky130_fd_pr__res_high_po_0p35 l=7.9
xcc_1 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcc_2 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcc_3 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xcc_4 nz out sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
* The ring of dummy units around the 2 by 2 array of Cc, plates tied to out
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

* REFERENCE
* Beta multiplier: MN2 is 8 times MN1, over 8 units of res_high_po. MN2 has
* a row of its own, with its dummies on its source ns.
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
xrref_1 ns nr1 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_2 nr1 nr2 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_3 nr2 nr3 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_4 nr3 nr4 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_5 nr4 nr5 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_6 nr5 nr6 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_7 nr6 nr7 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_8 nr7 vss vss sky130_fd_pr__res_high_po_0p35 l=7.9
* The dummy strips at both ends of the array that holds Rref and Rz
xdres_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.9
xdres_2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.9

* START-UP
* A weak PMOS holds su high while the reference is dead, so msu2 pulls vbp
* down into vbn; once vbn rises, msu3 pulls su low and msu2 turns off. The
* weak PMOS is two series pairs of 0.42 by 10 um in parallel, so that its row
* ends on vdd at both sides and stays within the PMOS mirror's width. It is
* twice as strong as one 0.42 by 20 um device, and msu3 is twice as wide to
* match.
xmsu1_1 sua vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu1_2 su vss sua vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu1_3 su vss sub vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu1_4 sub vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xdsu1_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xdsu1_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu3_1 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmsu3_2 su vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdsu3_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xdsu3_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmsu2_1 vbp su vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xmsu2_2 vbp su vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xdsu2_1 vbn vbn vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xdsu2_2 vbn vbn vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1

* VCM REPLICA
* The window's bottom edge, VGS3 - |VGS1|, raised by an NMOS diode mro, all
* referred to vss. mr1 runs at about 3 times the pair's density, which lowers
* vcm to sit between the window's edges. At 6 times, as first drawn, M1 and M6
* had too little drain voltage hot at sf, and the gain fell under 66 dB there.
* mr1 has a well of its own on rb.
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
xmr1_1 vcm vcm rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xmr1_2 vcm vcm rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xdr1_1 rb rb rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xdr1_2 rb rb rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xmrs_1 vcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xmrs_2 vcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xdrs_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2
xdrs_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=2

* LATER DEVICES
* Added after the last device, so that every mismatch sample draws the same
* values for the devices above as before
xdpair_5 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_6 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_7 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2
xdpair_8 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=2

.ends ota
