* Loop gain of the OTA as a unity-gain follower, by Tian's double injection
xdut inp inn out vcm vdd 0 ota
vdd vdd 0 {vdd}
cl out 0 {cload}

* The input sits on vcm through a filter that grounds it for AC, as a sensor
* biased from vcm would; the vcm pin is too weak to hold it against the
* pair's gate capacitance.
rbias inp vcm 1meg
cbias inp 0 1u

* Probe between the output and the feedback into inn
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1

* VOLTAGE THEN CURRENT INJECTION
* 20 points a decade up to 100 MHz, as the crossover lies under 10 MHz. The
* start stays at 0.1 Hz so that the gain reads as before: on the extracted
* netlist vcm follows the output at about -105 dB, and through the input's
* bias filter that reads 0.13 dB under the flat band from 1 Hz at tt.
ac dec 20 0.1 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 0.1 100meg

* LOOP GAIN
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = ix/iy, written without dividing by
* iy, which is zero when inn draws no current.
let tv = -ac1.v(out)/ac1.v(inn)
let ix = ac2.vprobe#branch
let iy = 1 - ix
let t = (tv*ix - iy)/(tv*iy + ix + 2*iy)
let tdb = db(t)
let tph = cph(t)*180/pi
let f = real(ac2.frequency)

* FIGURES
* The first fall through 0 dB gives UGF and phase margin, from the
* continuous phase. With no crossing the UGF is 0 when the gain never
* reaches 0 dB and the top of the sweep when it never leaves it.
let gain_db = tdb[0]
let n = length(tdb)
let ugf_mhz = 0
let pm_deg = 180 + tph[n-1]
if tdb[0] gt 0
  let ugf_mhz = f[n-1]/1e6
end
let found = 0
let k = 1
while k lt n
  if found eq 0
    if tdb[k] le 0
      if tdb[k-1] gt 0
        let s = tdb[k-1]/(tdb[k-1] - tdb[k])
        let ugf_mhz = 10^(log10(f[k-1]) + s*(log10(f[k]) - log10(f[k-1])))/1e6
        let pm_deg = 180 + tph[k-1] + s*(tph[k] - tph[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end

* Rows: gain at least 66 dB, UGF at least 2 MHz, phase margin at least 55
let pass = (gain_db ge 66) & (ugf_mhz ge 2) & (pm_deg ge 55)
print gain_db ugf_mhz pm_deg pass

* Bode plot for the datasheet
set wr_singlescale
set wr_vecnames
wrdata bode.txt tdb tph
.endc
.end
