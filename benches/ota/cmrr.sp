* Common-mode rejection of the OTA, open loop with a DC servo
xdut inp inn out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

* The input rides on a filtered vcm, as in the loop bench. vcommon drives
* both inputs, inn through the servo, and vdiff drives inp alone, so half a
* volt of vcommon against a volt of vdiff is a purely differential drive.
rbias quiet vcm 1meg
cbias quiet 0 1u
vdiff inp common dc 0 ac 1
vcommon common quiet dc 0 ac -0.5

* The servo filters out less common through 1 Gohm into 1 F and adds it
* to common on inn, so inn equals out at DC and the OTA sits at its own
* operating point as a follower, while above a millihertz inn follows
* common. Ideal sources buffer the filter, so no DC current flows through
* the 1 Gohm into inn. The earlier servo, 1 Gohm straight into inn
* (tests/cases/cmrr_before.sp), carried rshunt's current from every piece of
* inn and the gates' leakage, and held out 11 mV over inn at ff_hot after
* extraction.
eservo sense 0 out common 1
rservo sense filt 1g
cservo filt 0 1
einn inn common filt 0 1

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
