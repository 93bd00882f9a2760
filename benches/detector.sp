* vband detector bench: slope, ripple, loading, current and settling with holds and comparator as load

.param pnom = {vdd < 1.17 ? -19 : (vdd > 1.23 ? -8 : -12)}
.func tone(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* SUPPLY
vcc vcc 0 {vdd}
vsup vdd_det 0 {vdd}                                          ; detector supply, measured alone
vlevel level 0 {pnom}

* TONE
* One level a 4 ns slot: -25, -5 and -25 dBm for the largest steps, then pairs 1 dB apart around the nominal level, -19 and -5 dBm.
vamp amp 0 pwl(0 {tone(-25)} 4n {tone(-25)} 4.02n {tone(-5)} 8n {tone(-5)} 8.02n {tone(-25)} 12n {tone(-25)}
+ 12.02n {tone(pnom-0.5)} 16n {tone(pnom-0.5)} 16.02n {tone(pnom+0.5)} 20n {tone(pnom+0.5)}
+ 20.02n {tone(-19.5)} 24n {tone(-19.5)} 24.02n {tone(-18.5)} 28n {tone(-18.5)}
+ 28.02n {tone(-5.5)} 32n {tone(-5.5)} 32.02n {tone(-4.5)} 36n {tone(-4.5)})
bsrc src 0 v = v(amp)*sin(2*pi*62.5e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* REFERENCE PORT WITHOUT DETECTOR
bref srcref 0 v = v(amp)*sin(2*pi*62.5e9*time)
rsref srcref rf_ref 50
rlref rf_ref 0 50

* DEVICE UNDER TEST AND ITS LOAD
xdet rf_out vdet vdd_det 0 vband_detector
xnow vdet vnow_held vnow trk_now trkb_now vcc 0 vband_hold
xbest vdet vbest_held vbest trk_best trkb_best vcc 0 vband_hold
xcmp vbest vnow strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_comparator
xload cmpb cmp vcc 0 sg13g2_inv_1

* LOGIC DRIVERS
* Both holds track for the first 0.1 ns, which gives their floating nodes an operating point.
vtn tn_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0
+ 1.5n 0 1.52n {vdd} 2n {vdd} 2.02n 0 5.5n 0 5.52n {vdd} 6n {vdd} 6.02n 0 9.5n 0 9.52n {vdd} 10n {vdd} 10.02n 0 13.5n 0 13.52n {vdd} 14n {vdd} 14.02n 0 17.5n 0 17.52n {vdd} 18n {vdd} 18.02n 0 21.5n 0 21.52n {vdd} 22n {vdd} 22.02n 0 25.5n 0 25.52n {vdd} 26n {vdd} 26.02n 0 29.5n 0 29.52n {vdd} 30n {vdd} 30.02n 0 33.5n 0 33.52n {vdd} 34n {vdd} 34.02n 0)
rtn tn_src tn_in 100
xbtn trk_now tn_in vcc 0 sg13g2_buf_1
xitn trkb_now trk_now vcc 0 sg13g2_inv_1
vtb tb_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0
+ 3n 0 3.02n {vdd} 3.5n {vdd} 3.52n 0 7n 0 7.02n {vdd} 7.5n {vdd} 7.52n 0 11n 0 11.02n {vdd} 11.5n {vdd} 11.52n 0 15n 0 15.02n {vdd} 15.5n {vdd} 15.52n 0 19n 0 19.02n {vdd} 19.5n {vdd} 19.52n 0 23n 0 23.02n {vdd} 23.5n {vdd} 23.52n 0 27n 0 27.02n {vdd} 27.5n {vdd} 27.52n 0 31n 0 31.02n {vdd} 31.5n {vdd} 31.52n 0 35n 0 35.02n {vdd} 35.5n {vdd} 35.52n 0)
rtb tb_src tb_in 100
xbtb trk_best tb_in vcc 0 sg13g2_buf_1
xitb trkb_best trk_best vcc 0 sg13g2_inv_1
vst st_src 0 pulse(0 {vdd} 2n 20p 20p 0.48n 4n)
rst st_src st_in 100
xbst strobe st_in vcc 0 sg13g2_buf_1
* Trim at mid-range (16).
xbt0 trim0 0 vcc 0 sg13g2_buf_4
xbt1 trim1 0 vcc 0 sg13g2_buf_4
xbt2 trim2 0 vcc 0 sg13g2_buf_4
xbt3 trim3 0 vcc 0 sg13g2_buf_4
xbt4 trim4 vcc vcc 0 sg13g2_buf_4

.options method=trap reltol=1e-4
.save v(vdet) v(rf_out) v(rf_ref) i(vsup)

.control
set num_threads=1
tran 0.5p 33.5n 0 0.5p

* LEVELS
* Each level is vdet averaged over one tone period just before the now hold would open.
let period = 16e-12
let tlevel = vector(9)
let k = 0
while k < 9
  let tend = 4e-9*k + 1.48e-9
  let tstart = tend - period
  meas tran vl avg v(vdet) from=$&tstart to=$&tend
  let tlevel[k] = vl
  let k = k + 1
end
let slope = 1000*(tlevel[3] - tlevel[4])
let slope_low = 1000*(tlevel[5] - tlevel[6])
let slope_high = 1000*(tlevel[7] - tlevel[8])

* RIPPLE, LOADING, CURRENT
meas tran rip pp v(vdet) from=17.2n to=17.48n
meas tran vout pp v(rf_out) from=17.2n to=17.48n
meas tran vref pp v(rf_ref) from=17.2n to=17.48n
meas tran isup avg i(vsup) from=17.2n to=17.48n
let ripple = 1000*rip
let load = 20*log10(vref/vout)
let idet = -1000*isup

* SETTLING
* Largest step up at 4 ns and down at 8 ns, averaged over one tone period, against the value 1.48 ns after the step.
let settle = 0
let s = 1
while s < 3
  let t0 = 4e-9*s
  let tend = t0 + 1.48e-9
  let tstart = tend - period
  meas tran vfin avg v(vdet) from=$&tstart to=$&tend
  let tt = t0 + period
  let last = 0
  while tt < tend
    let tstart = tt - period
    meas tran va avg v(vdet) from=$&tstart to=$&tt
    if abs(va - vfin) > 1e-3
      let last = tt - t0
    end
    let tt = tt + 2e-12
  end
  if last > settle
    let settle = last
  end
  let s = s + 1
end
let settle_ns = 1e9*settle

echo "slope_mv_db = $&slope"
echo "slope_low_mv_db = $&slope_low"
echo "slope_high_mv_db = $&slope_high"
echo "ripple_mv = $&ripple"
echo "load_db = $&load"
echo "idet_ma = $&idet"
echo "settle_ns = $&settle_ns"
.endc

.end
