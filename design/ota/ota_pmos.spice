* PMOS mirror and start-up PMOS of the OTA
.subckt ota_pmos vbp tail out vbn rb su vss vdd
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
xmsu1_1 sua vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu1_2 su vss sua vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu1_3 su vss sub vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xmsu1_4 sub vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xdsu1_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
xdsu1_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
.ends ota_pmos
