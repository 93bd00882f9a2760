.param pnom = {vdd < 1.17 ? -19 : (vdd > 1.23 ? -8 : -12)}
.param pa = -12 pw = -15 pb = -12
.func tone(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* SUPPLY
vcc vcc 0 {vdd}
vlevel level 0 {pnom}                                         ; carries the nominal level into the control block

* TONE
* Three codes a run: the first is taken unconditionally, the second is clearly worse so cmp starts low, the third is judged.
vamp amp 0 pwl(0 {tone(pa)} 4n {tone(pa)} 4.02n {tone(pw)} 8n {tone(pw)} 8.02n {tone(pb)} 12n {tone(pb)})
bsrc src 0 v = v(amp)*sin(2*pi*62.5e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* DEVICES UNDER TEST
xdet rf_out vdet vcc 0 vband_detector
xnow vdet vnow trk_now trkb_now vcc 0 vband_hold
xbest vdet vbest trk_best trkb_best vcc 0 vband_hold
xcmp vnow vbest strobe cmp vcc 0 vband_comparator
xload cmpb cmp vcc 0 sg13g2_inv_1

* LOGIC DRIVERS
* Both holds track for the first 0.1 ns, which gives their floating nodes an operating point.
vtn tn_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 1.5n 0 1.52n {vdd} 2n {vdd} 2.02n 0 5.5n 0 5.52n {vdd} 6n {vdd} 6.02n 0 9.5n 0 9.52n {vdd} 10n {vdd} 10.02n 0)
rtn tn_src tn_in 100
xbtn trk_now tn_in vcc 0 sg13g2_buf_1
xitn trkb_now trk_now vcc 0 sg13g2_inv_1
vtb tb_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 3n 0 3.02n {vdd} 3.5n {vdd} 3.52n 0)
rtb tb_src tb_in 100
xbtb trk_best tb_in vcc 0 sg13g2_buf_1
xitb trkb_best trk_best vcc 0 sg13g2_inv_1
vst st_src 0 pulse(0 {vdd} 2n 20p 20p 0.48n 4n)
rst st_src st_in 100
xbst strobe st_in vcc 0 sg13g2_buf_1

.options method=trap reltol=1e-4
.save v(vnow) v(vbest) v(cmp) v(strobe)

.control
set num_threads=1
let pn = @vlevel[dc]
let pworse = pn - 3
let vmid = @vcc[dc]/2
let dlo = -1
let dhi = 1
let held_hi = 0
let held_lo = 0
let seen_hi = 0
let seen_lo = 0

* THRESHOLD SEARCH
* Bisection on the now level against the best level, -1 to +1 dB in six steps (0.03 dB).
* Both holds read the same detector, so the 1 ps step leaves the threshold within 0.05 mV of a
* 0.5 ps run at tt, in 60 % of the time.
let k = 0
while k < 6
  let dmid = (dlo + dhi)/2
  let pbv = pn + dmid
  alterparam pa = $&pn
  alterparam pw = $&pworse
  alterparam pb = $&pbv
  reset
  tran 1p 11.0n 0 1p
  meas tran vb find v(vbest) at=10.95n
  meas tran vn find v(vnow) at=10.95n
  let held = vb - vn
  meas tran vout find v(cmp) at=10.98n
  if vout > vmid
    let dhi = dmid
    let held_hi = held
    let seen_hi = 1
  else
    let dlo = dmid
    let held_lo = held
    let seen_lo = 1
  end
  destroy all
  let k = k + 1
end
let threshold = 1000*(held_hi + held_lo)/2
let slope = (held_hi - held_lo)/(dhi - dlo)
let dstar = (dhi + dlo)/2
.endc
