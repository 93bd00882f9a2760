vband drift: detector reading with the code held through a search-length transient
.include $ROOT/circuits/vband_top.sp
.param code=8

* SUPPLY AND REFERENCE
* As in the cal bench, 1 ohm and 10 pF of decoupling.
vsupply supply 0 {vdd}
rsupply supply vcc 1
cdecouple vcc 0 10p
iref ibias 0 100u
rref ibias 0 100k

* TONE
* On from t = 0 at -35 dBm, as in the cal bench, so the bias settles as it does there.
vrf tone 0 sin(0 11.25m 62.5e9) ac 1
rrf tone rf_in 50
rload rf_out 0 50

* HELD CODE AND IDLE CONTROLS
vc0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rc0 d0 code0 100
rc1 d1 code1 100
rc2 d2 code2 100
rc3 d3 code3 100
rtn trk_now 0 100
rtb trk_best 0 100
rst strobe 0 100
rtr0 trim0 0 100
rtr1 trim1 0 100
rtr2 trim2 0 100
rtr3 trim3 0 100
vtr4 d4 0 {vdd}
rtr4 d4 trim4 100
ccmp cmp 0 2f
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top

.control
set num_threads=1

* BEST CODE AT 62.5 GHZ
.include $ROOT/benches/code_search.inc
alterparam code = $&best
reset

* READINGS
* vdet over one tone period before each now sample of a search that starts at 28.5 ns, as the
* search of the cal bench does, with the code held at the corner's best code.
save v(xdut.vdet)
tran 0.25p 96n 0 0.5p
let reading = vector(16)
let k = 0
while k < 16
  let t_sample = 28.5n + 4n*k + 1.5n
  let t_from = t_sample - 16p
  meas tran level avg v(xdut.vdet) from=$&t_from to=$&t_sample
  let reading[k] = level
  let k = k + 1
end
let drift_mv = 1000*(vecmax(reading) - vecmin(reading))
let first_mv = 1000*reading[0]
let last_mv = 1000*reading[15]
echo "code = $&const.best"
echo "first_mv = $&first_mv"
echo "last_mv = $&last_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
