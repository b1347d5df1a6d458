* Input-referred noise density of the OTA as a follower
xdut inp out out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

* The input rides on a filtered vcm, as in the loop bench; 1 uF shunts the
* noise of the 1 Mohm bias resistor above a hertz
rbias quiet vcm 1meg
cbias quiet 0 1u
vin inp quiet dc 0 ac 1

.control
set num_threads=1

* ngspice's noise analysis refuses the KLU solver that signoff/ota.toml
* sets for every bench, so this one goes back to the default solver
option sparse
noise v(out) vin dec 10 5 5meg

* FIGURES
* The density at 50 kHz, the sweep's 41st point
setplot noise1
let f = real(frequency)
let vn = inoise_spectrum
let n = length(f)
let k = mean(f lt 49.9k)*n
let vn_nv = vn[k]*1e9
print vn_nv
wrdata noise.txt inoise_spectrum
.endc
.end
