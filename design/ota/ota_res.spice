* Rref and Rz of the OTA
.subckt ota_res ns x2 nz vss
xrref_1 ns nr1 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_2 nr1 nr2 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_3 nr2 nr3 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_4 nr3 nr4 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_5 nr4 nr5 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_6 nr5 nr6 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_7 nr6 nr7 vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrref_8 nr7 vss vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrz_1 x2 nzm vss sky130_fd_pr__res_high_po_0p35 l=7.9
xrz_2 nzm nz vss sky130_fd_pr__res_high_po_0p35 l=7.9
xdres_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.9
xdres_2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=7.9
.ends ota_res
