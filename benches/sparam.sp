vband sparam: trim search at 62.5 GHz, then S-parameters 1 to 110 GHz over every code
.include $ROOT/circuits/vband_top.sp
.param code=8

* SUPPLY, REFERENCE AND HELD CODE
.include $ROOT/benches/held_code.inc

* PORTS
* Port 2 has no AC drive, so an AC run reads S21 as 2*v(rf_out). The sp analysis drives
* each port in turn whatever its ac value.
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
.include $ROOT/benches/code_search.inc

* EVERY CODE
let codes = vector(16)
let center = vector(16)
let bandmin = vector(16)
let s11max = vector(16)
let kmin = vector(16)
let dmax = vector(16)
let peak = vector(16)
let kfloor = 1e30 + 0*vector(437)
set n = 0
while $n < 16
  alterparam code = $n
  reset
  sp lin 437 1e9 110e9
  let s21db = db(s_2_1)
  let s11db = db(s_1_1)
  let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
  meas sp m_center find s21db at=62.5e9
  meas sp m_bandmin min s21db from=59e9 to=66e9
  meas sp m_s11max max s11db from=59e9 to=66e9
  meas sp m_peak max_at s21db from=40e9 to=90e9
  let kk = minimum(k)
  let const.kfloor = (k lt const.kfloor)*k + (k ge const.kfloor)*const.kfloor
  let dd = maximum(delta)
  let const.center[$n] = m_center
  let const.bandmin[$n] = m_bandmin
  let const.s11max[$n] = m_s11max
  let const.peak[$n] = m_peak
  let const.kmin[$n] = kk
  let const.dmax[$n] = dd
  destroy
  let n = $n + 1
  set n = "$&n"
end
setplot const

* SEARCH RESULT
* Band and S11 are judged at the worst code whose centre gain is within the
* 0.55 dB search loss of the best, because the on-chip search may stop there.
let loss = 0.55
let worst_band = 1e3
let worst_s11 = -1e3
let j = 0
while j < 16
  if center[j] >= center[best] - loss
    if bandmin[j] < worst_band
      let worst_band = bandmin[j]
    end
    if s11max[j] > worst_s11
      let worst_s11 = s11max[j]
    end
  end
  let j = j + 1
end
let s21_center_db = center[best]
let offset_ghz = (peak[8] - 62.5e9)/1e9
let k_min = minimum(kmin)
let delta_max = maximum(dmax)
echo "s21_center_db = $&s21_center_db"
echo "s21_band_min_db = $&worst_band"
echo "s11_band_max_db = $&worst_s11"
echo "offset_ghz = $&offset_ghz"
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"
echo "code = $&best"

* FILES FOR THE DATASHEET
* ngspice refers NF and NFmin to the circuit temperature. They are moved to 290 K, as in the
* noise bench, so that every corner has the same reference.
alterparam code = $&best
reset
sp lin 437 1e9 110e9 1
let Rbase = 50
wrs2p calibrated.s2p
let kelvin = $temp + 273.15
let nf_db = 10*log10(1 + (10^(real(NF)/10) - 1)*kelvin/290)
let nfmin_db = 10*log10(1 + (10^(real(NFmin)/10) - 1)*kelvin/290)
let k_floor = const.kfloor
set wr_singlescale
set wr_vecnames
wrdata calibrated_noise.txt nf_db nfmin_db
wrdata k_floor.txt k_floor
.endc
.end
