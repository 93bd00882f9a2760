.param pnom = {vdd < 1.17 ? -19 : (vdd > 1.23 ? -8 : -12)}
.param pa = -12 pb = -12 tcode = 16 cinit = 0
.func tone(p) {sqrt(8*50*1e-3*pow(10, p/10))}
.func bit(k) {floor(tcode/pow(2, k)) - 2*floor(tcode/pow(2, k + 1))}

* SUPPLY
vcc vcc 0 {vdd}
vlevel level 0 {pnom}                                         ; carries the nominal level into the control block

* TONE
* The best hold takes pa, then the tone steps to pb at 3 ns for the now sample.
vamp amp 0 pwl(0 {tone(pa)} 3n {tone(pa)} 3.02n {tone(pb)} 8n {tone(pb)})
bsrc src 0 v = v(amp)*sin(2*pi*62.5e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* DEVICES UNDER TEST
xdet rf_out vdet vcc 0 vband_detector
xnow vdet vnow_held vnow trk_now trkb_now vcc 0 vband_hold
xbest vdet vbest_held vbest trk_best trkb_best vcc 0 vband_hold
xcmp vbest vnow strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_comparator
xload cmpb cmp vcc 0 sg13g2_inv_1

* LOGIC DRIVERS
* Loop timing of one offset step after 2 ns of detector start-up: best hold from 2 to 3 ns,
* now hold from 3.5 to 4.5 ns, strobe from 4.5 to 5.5 ns, cmp read after the reset.
* Both holds track through the start-up, as they do through the repeated steps of the offset
* phase. A hold that opened at 3.5 ns on a start-up level 0.3 V away would still carry its
* follower's settling tail at the decision.
vtn tn_src 0 pwl(0 {vdd} 1.9n {vdd} 1.92n 0 3.5n 0 3.52n {vdd} 4.5n {vdd} 4.52n 0)
rtn tn_src tn_in 100
xbtn trk_now tn_in vcc 0 sg13g2_buf_1
xitn trkb_now trk_now vcc 0 sg13g2_inv_1
vtb tb_src 0 pwl(0 {vdd} 1.9n {vdd} 1.92n 0 2n 0 2.02n {vdd} 3n {vdd} 3.02n 0)
rtb tb_src tb_in 100
xbtb trk_best tb_in vcc 0 sg13g2_buf_1
xitb trkb_best trk_best vcc 0 sg13g2_inv_1
vst st_src 0 pwl(0 0 4.5n 0 4.52n {vdd} 5.5n {vdd} 5.52n 0)
rst st_src st_in 100
xbst strobe st_in vcc 0 sg13g2_buf_1
vt0 t0_in 0 {vdd*bit(0)}
vt1 t1_in 0 {vdd*bit(1)}
vt2 t2_in 0 {vdd*bit(2)}
vt3 t3_in 0 {vdd*bit(3)}
vt4 t4_in 0 {vdd*bit(4)}
xbt0 trim0 t0_in vcc 0 sg13g2_buf_4
xbt1 trim1 t1_in vcc 0 sg13g2_buf_4
xbt2 trim2 t2_in vcc 0 sg13g2_buf_4
xbt3 trim3 t3_in vcc 0 sg13g2_buf_4
xbt4 trim4 t4_in vcc 0 sg13g2_buf_4

* The SR latch starts with cmp low, as after a lost decision, unless a case sets cinit.
.ic v(cmp)={cinit*vdd} v(xcmp.cmpb)={(1 - cinit)*vdd}
.options method=trap reltol=1e-4
.save v(vnow_held) v(vbest_held) v(cmp) v(strobe)

.control
set num_threads=1
let pn = @vlevel[dc]
let vmid = @vcc[dc]/2
let trim = 0
let tentative = 0
let held_first = 0
let slope = 0
let sgn = 1
let won = 0

* OFFSET CANCELLATION
* Both holds read the same level. MSB first, a bit is kept while cmp is high, and the
* result plus one is the trim, as in the logic.
let trim = 0
let step = 16
while step >= 1
  let tentative = trim + step
  alterparam tcode = $&tentative
  alterparam pa = $&pn
  alterparam pb = $&pn
  reset
  tran 2p 5.7n 0 2p
  meas tran vout find v(cmp) at=5.68n
  if vout > vmid
    let trim = tentative
  end
  destroy all
  let step = step/2
end
let trim = trim + 1
if trim > 31
  let trim = 31
end
echo "trim = $&trim"
alterparam tcode = $&trim

* THRESHOLD SEARCH
* Bisection on the held difference vbest - vnow read at the holds. The now level starts
* at -0.5 and +0.5 dB from the best level, and each further level is interpolated from the
* bracket so that it halves the held difference's bracket.
let dlo = -0.5
let dhi = 0.5
let held_hi = 0
let held_lo = 0
let held_at_lo = 0
let held_at_hi = 0
let seen_hi = 0
let seen_lo = 0
let k = 0
while k < 7
  if k = 0
    let dmid = dlo
  end
  if k = 1
    let dmid = dhi
  end
  if k > 1
    let dmid = dlo + (dhi - dlo)*(0.5*(held_hi + held_lo) - held_at_lo)/(held_at_hi - held_at_lo)
  end
  let pbv = pn + dmid
  alterparam pa = $&pn
  alterparam pb = $&pbv
  reset
  tran 2p 5.7n 0 2p
  meas tran vb find v(vbest_held) at=5.45n
  meas tran vn find v(vnow_held) at=5.45n
  let held = vb - vn
  meas tran vout find v(cmp) at=5.68n
  if k = 0
    let held_first = held
    let held_at_lo = held
  end
  if k = 1
    let held_at_hi = held
  end
  if k = 1
    let slope = (held - held_first)/(dhi - dlo)
    if slope < 0
      let sgn = -1
    else
      let sgn = 1
    end
  end
  let won = 0
  if vout > vmid
    let won = 1
  end
  if k < 2
    if won = 1
      let held_hi = held
      let seen_hi = 1
    else
      let held_lo = held
      let seen_lo = 1
    end
  else
    if won = 1
      let held_hi = held
      let seen_hi = 1
      if sgn > 0
        let dhi = dmid
        let held_at_hi = held
      else
        let dlo = dmid
        let held_at_lo = held
      end
    else
      let held_lo = held
      let seen_lo = 1
      if sgn > 0
        let dlo = dmid
        let held_at_lo = held
      else
        let dhi = dmid
        let held_at_hi = held
      end
    end
  end
  destroy all
  let k = k + 1
end
let threshold = 1000*(held_hi + held_lo)/2
let dstar = (dhi + dlo)/2
.endc
