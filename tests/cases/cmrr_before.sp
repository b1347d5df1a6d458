* Common-mode bench as it stood at ddd24b8, its servo feeding inn through 1 Gohm directly
xdut inp inn out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

* The servo closes the loop at DC through 1 Gohm into 1 F, so the output
* sits at its operating point, and leaves it open above a millihertz. The
* input rides on a filtered vcm, as in the loop bench. vcommon drives both
* inputs, inn through the servo's capacitor, and vdiff drives inp alone, so
* half a volt of vcommon against a volt of vdiff is a purely differential
* drive.
rbias quiet vcm 1meg
cbias quiet 0 1u
vdiff inp common dc 0 ac 1
vcommon common quiet dc 0 ac -0.5
rservo out inn 1g
cservo inn common 1

.control
set num_threads=1

* DIFFERENTIAL THEN COMMON MODE
ac lin 1 100 100
alter vdiff ac = 0
alter vcommon ac = 1
ac lin 1 100 100

* FIGURES
* Differential gain, then common-mode gain, at 100 Hz
let ad = mag(ac1.v(out)/(ac1.v(inp) - ac1.v(inn)))
let acm = mag(ac2.v(out)/ac2.v(inp))
let ad_db = db(ad)
let acm_db = db(acm)
let cmrr_db = ad_db - acm_db
print ad_db acm_db cmrr_db
.endc
.end
