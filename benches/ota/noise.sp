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
* The density at 50 kHz, the 41st point of this sweep. A sweep that ends
* below 50 kHz or has no point there ends the run with an error and no
* figure, which fails the run.
setplot noise1
let f = real(frequency)
let n = length(f)
let k = floor(mean(f lt 49.9k)*n + 0.5)
if k ge n
  echo "Error: the noise sweep ends below 50 kHz"
  quit 1
end
let at = f[k]
if abs(at/50k - 1) gt 1e-6
  echo "Error: the noise sweep has no point at 50 kHz; the next one lies at $&at Hz"
  quit 1
end
let vn_nv = inoise_spectrum[k]*1e9
print vn_nv
wrdata noise.txt inoise_spectrum
.endc
.end
