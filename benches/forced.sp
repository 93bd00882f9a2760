vband forced: 62.5 GHz gain from a trapezoidal transient against the small-signal gain, same code
.include $ROOT/circuits/vband_top.sp
.param code=8 vtone=3.5576m

* SUPPLY, REFERENCE AND HELD CODE
.include $ROOT/benches/held_code.inc

* TONE
* -45 dBm available from 50 ohm, 10 dB under the cal tone, so the comparison sees the
* integration alone. The cal level is run after it for the compression.
vrf tone 0 sin(0 {vtone} 62.5e9) ac 1
rrf tone rf_in 50
rload rf_out 0 50
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top

.control
set num_threads=1

* BEST CODE
.include $ROOT/benches/code_search.inc
let sp_db = center[best]

* TRANSIENTS AT THE SAME CODE
alterparam code = $&best
reset
save v(rf_out)
tran 0.25p 4n 1.6n 0.5p
linearize v(rf_out)
let w = 2*pi*62.5e9
let re = 2*mean(v(rf_out)*cos(w*time))
let im = 2*mean(v(rf_out)*sin(w*time))
let tran_db = 20*log10(2*sqrt(re^2 + im^2)/3.5576e-3)
let tran_minus_sp_db = tran_db - const.sp_db
echo "sp_db = $&const.sp_db"
echo "tran_db = $&tran_db"
echo "tran_minus_sp_db = $&tran_minus_sp_db"
echo "code = $&const.best"
set small_db = "$&tran_db"

alterparam vtone = 11.25m
reset
save v(rf_out)
tran 0.25p 4n 1.6n 0.5p
linearize v(rf_out)
let w = 2*pi*62.5e9
let re = 2*mean(v(rf_out)*cos(w*time))
let im = 2*mean(v(rf_out)*sin(w*time))
let cal_level_db = 20*log10(2*sqrt(re^2 + im^2)/11.25e-3)
let compression_db = $small_db - cal_level_db
echo "compression_db = $&compression_db"
.endc
.end
