vband compression: 62.5 GHz input and output 1 dB compression points by transient at the best code
.include $ROOT/circuits/vband_top.sp
.param code=8 small=1
.func vopen(dbm) {sqrt(8*50*1e-3*pow(10, dbm/10))}

* SUPPLY, REFERENCE AND HELD CODE
.include $ROOT/benches/held_code.inc

* TONE
* Open-circuit amplitude for an available power in dBm from 50 ohm. With small=1 the tone is
* -45 dBm throughout. With small=0 it climbs from -37 to -30 dBm in 1 dB steps, the first held
* for 20 ns and the others for 15 ns. The bias feed of each base settles with a time constant
* of about 11 ns at these levels, so every level must carry the bias over from the one below.
venv envelope 0 pwl(0 {vopen(-37)} 20n {vopen(-37)}
+ 20.02n {vopen(-36)} 35n {vopen(-36)} 35.02n {vopen(-35)} 50n {vopen(-35)}
+ 50.02n {vopen(-34)} 65n {vopen(-34)} 65.02n {vopen(-33)} 80n {vopen(-33)}
+ 80.02n {vopen(-32)} 95n {vopen(-32)} 95.02n {vopen(-31)} 110n {vopen(-31)}
+ 110.02n {vopen(-30)} 125n {vopen(-30)})
btone tone_large 0 v = (small*vopen(-45) + (1 - small)*v(envelope))*sin(2*pi*62.5e9*time)
vac tone_large tone dc 0 ac 1
rrf tone rf_in 50
rload rf_out 0 50
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top

.control
set num_threads=1

* BEST CODE
.include $ROOT/benches/code_search.inc
echo "code = $&best"
let small_db = 0

* SMALL-SIGNAL GAIN
* -45 dBm for 4 ns, read over the last 60 tone periods
alterparam code = $&best
alterparam small = 1
reset
save v(rf_out)
tran 0.25p 4n 3n 0.5p
let w = 2*pi*62.5e9
let rf_cos = v(rf_out)*cos(w*time)
let rf_sin = v(rf_out)*sin(w*time)
meas tran re_small integ rf_cos from=3.04n to=4n
meas tran im_small integ rf_sin from=3.04n to=4n
let amp_small = 2*sqrt(re_small^2 + im_small^2)/0.96n
let small_gain = 10*log10(amp_small^2/(2*50)/1e-3) + 45
let const.small_db = small_gain
echo "small_signal_db = $&small_gain"
destroy

* STAIRCASE
* Each level is read over the last 60 tone periods of its step, and the drift is that reading
* less the one over the 60 periods before, per ns.
alterparam small = 0
reset
save v(rf_out)
tran 0.25p 125n 5n 0.5p
let w = 2*pi*62.5e9
let rf_cos = v(rf_out)*cos(w*time)
let rf_sin = v(rf_out)*sin(w*time)
let pin = vector(8) - 37
let gain = vector(8)
let drift = vector(8)
let k = 0
while k < 8
  let to = 20n + k*15n
  let middle = to - 0.96n
  let from = to - 1.92n
  meas tran re_late integ rf_cos from=$&middle to=$&to
  meas tran im_late integ rf_sin from=$&middle to=$&to
  meas tran re_early integ rf_cos from=$&from to=$&middle
  meas tran im_early integ rf_sin from=$&from to=$&middle
  let amp_late = 2*sqrt(re_late^2 + im_late^2)/0.96n
  let amp_early = 2*sqrt(re_early^2 + im_early^2)/0.96n
  let pout = 10*log10(amp_late^2/(2*50)/1e-3)
  let gain[k] = pout - pin[k]
  let drift[k] = 20*log10(amp_late/amp_early)/0.96
  let level_in = pin[k]
  let level_gain = gain[k]
  let level_drift = drift[k]
  echo "level $&level_in dBm in, $&pout dBm out, gain $&level_gain dB, drift $&level_drift dB/ns"
  let k = k + 1
end

* COMPRESSION POINTS
* Interpolated linearly in input power between the two levels around the 1 dB point. Nothing
* is printed if the staircase does not reach it.
let found = 0
let k = 1
while k < 8
  if found = 0 & gain[k] <= small_db - 1
    let share = (small_db - 1 - gain[k-1])/(gain[k] - gain[k-1])
    let ip1db_dbm = pin[k-1] + share
    let op1db_dbm = ip1db_dbm + small_db - 1
    let drift_at_p1db = drift[k]
    let found = 1
  end
  let k = k + 1
end
if found = 1
  echo "ip1db_dbm = $&ip1db_dbm"
  echo "op1db_dbm = $&op1db_dbm"
  echo "drift_at_p1db_db_ns = $&drift_at_p1db"
end
.endc
.end
