* Supply rejection of the OTA as a follower with its input on the vcm pin
xdut vcm out out vcm vdd 0 ota
vdd vdd 0 dc {vdd} ac 1
cl out 0 {cload}

.control
set num_threads=1
ac lin 1 1k 1k

* FIGURES
* Ripple from vdd to the output at 1 kHz, as rejection, and on the vcm pin,
* through which most of it comes in
let psrr_db = -db(v(out)/v(vdd))
let vcm_db = -db(v(vcm)/v(vdd))
print psrr_db vcm_db
.endc
.end
