* Replica PMOS mr1 of the OTA, in its own well
.subckt ota_replica vcm rb
xmr1_1 vcm vcm rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xmr1_2 vcm vcm rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xdr1_1 rb rb rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xdr1_2 rb rb rb rb sky130_fd_pr__pfet_01v8_lvt w=12 l=2
.ends ota_replica
