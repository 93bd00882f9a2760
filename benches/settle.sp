vband settle: detector output after trim code steps, with the tone on
.include $ROOT/circuits/vband_top.sp
.param best=8

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vcc 1
cdecouple vcc 0 10p
iref ibias 0 100u
rref ibias 0 100k

* TONE
vrf tone 0 sin(0 11.25m 62.5e9) ac 1
rrf tone rf_in 50
rload rf_out 0 50

* CODE SEQUENCE
* code (8 in the transient, the searched code in the AC search), then 0, 15, 7, 8 and the
* corner's best code, each held 2 ns, with 20 ps edges through 100 ohm into the code buffers.
.param code=8 best=8
.param i0={code-2*floor(code/2)} i1={floor(code/2)-2*floor(code/4)} i2={floor(code/4)-2*floor(code/8)} i3={floor(code/8)}
.param b0={best-2*floor(best/2)} b1={floor(best/2)-2*floor(best/4)} b2={floor(best/4)-2*floor(best/8)} b3={floor(best/8)}
vc0 d0 0 pwl(0 {i0*vdd} 2n {i0*vdd} 2.02n 0 4n 0 4.02n {vdd} 6n {vdd} 6.02n {vdd} 8n {vdd} 8.02n 0 10n 0 10.02n {b0*vdd})
vc1 d1 0 pwl(0 {i1*vdd} 2n {i1*vdd} 2.02n 0 4n 0 4.02n {vdd} 6n {vdd} 6.02n {vdd} 8n {vdd} 8.02n 0 10n 0 10.02n {b1*vdd})
vc2 d2 0 pwl(0 {i2*vdd} 2n {i2*vdd} 2.02n 0 4n 0 4.02n {vdd} 6n {vdd} 6.02n {vdd} 8n {vdd} 8.02n 0 10n 0 10.02n {b2*vdd})
vc3 d3 0 pwl(0 {i3*vdd} 2n {i3*vdd} 2.02n 0 4n 0 4.02n {vdd} 6n {vdd} 6.02n 0 8n 0 8.02n {vdd} 10n {vdd} 10.02n {b3*vdd})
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
alterparam code = 8
alterparam best = $&best
reset

* STEPS
* vdet is judged raw, which is stricter than its one-period average.
save v(xdut.vdet)
tran 0.25p 12n 1.5n 0.5p
let worst = 0
let edge = 2e-9
while edge < 11e-9
  let t_end = edge + 2e-9
  let t_last = t_end - 16e-12
  meas tran final avg v(xdut.vdet) from=$&t_last to=$&t_end
  let hi = final + 1e-3
  let lo = final - 1e-3
  let t_hi = -1
  let t_lo = -1
  meas tran t_hi when v(xdut.vdet)=$&hi cross=last from=$&edge to=$&t_end
  meas tran t_lo when v(xdut.vdet)=$&lo cross=last from=$&edge to=$&t_end
  let t_settle = 0
  if t_hi > edge
    let t_settle = t_hi - edge
  end
  if t_lo - edge > t_settle
    let t_settle = t_lo - edge
  end
  if t_settle > worst
    let worst = t_settle
  end
  let edge = edge + 2e-9
end
meas tran vmax max v(xdut.vdet) from=11.5n to=12n
meas tran vmin min v(xdut.vdet) from=11.5n to=12n
let settle_ns = worst*1e9
let ripple_mv = (vmax - vmin)*1e3
echo "settle_ns = $&settle_ns"
echo "ripple_mv = $&ripple_mv"
echo "code = $&const.best"
.endc
.end
