* Supply current of the OTA as a follower, reference and replica included
xdut vcm out out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6

* The idd row: at most 40 uA
let pass = idd_ua le 40

* Where vcm sits: the drops across M5 and M1, whose saturation voltages
* bound the input window
let vcm_v = v(vcm)
let vsd5_v = v(vdd) - v(xdut.tail)
let vsd1_v = v(xdut.tail) - v(xdut.x1)
print idd_ua pass vcm_v vsd5_v vsd1_v
.endc
.end
