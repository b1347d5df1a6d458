* Input offset of the OTA as a follower biased from its vcm pin
xdut inp out out vcm vdd 0 ota
rbias inp vcm 1meg
cbias inp 0 1u
vdd vdd 0 {vdd}
cl out 0 {cload}

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv

* Histogram for the datasheet
set wr_vecnames
wrdata offset.txt vos_mv
.endc
.end
