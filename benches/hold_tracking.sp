* vband hold tracking bench: now hold fed by the detector output stage

.param pa = -40 pb = -12
.func tone(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* SUPPLY
vcc vcc 0 {vdd}

* TONE
* Level pa while the hold takes its first sample, then pb from 4 ns, so vdet has settled
* for 4 ns when the hold opens at 8 ns.
vamp amp 0 pwl(0 {tone(pa)} 4n {tone(pa)} 4.02n {tone(pb)} 10n {tone(pb)})
bsrc src 0 v = v(amp)*sin(2*pi*62.5e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* DEVICES UNDER TEST
xdet rf_out vdet vcc 0 vband_detector
xnow vdet vnow_held vnow trk_now trkb_now vcc 0 vband_hold
xbest vdet vbest_held vbest trk_best trkb_best vcc 0 vband_hold
xcmp vbest vnow strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_comparator

* LOGIC DRIVERS
vtn tn_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 3n 0 3.02n {vdd} 4n {vdd} 4.02n 0 8n 0 8.02n {vdd} 9n {vdd} 9.02n 0)
rtn tn_src tn_in 100
xbtn trk_now tn_in vcc 0 sg13g2_buf_1
xitn trkb_now trk_now vcc 0 sg13g2_inv_1
vtb tb_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)
rtb tb_src tb_in 100
xbtb trk_best tb_in vcc 0 sg13g2_buf_1
xitb trkb_best trk_best vcc 0 sg13g2_inv_1
xbst strobe 0 vcc 0 sg13g2_buf_1
xbt0 trim0 0 vcc 0 sg13g2_buf_4
xbt1 trim1 0 vcc 0 sg13g2_buf_4
xbt2 trim2 0 vcc 0 sg13g2_buf_4
xbt3 trim3 0 vcc 0 sg13g2_buf_4
xbt4 trim4 vcc vcc 0 sg13g2_buf_4

.options method=trap reltol=1e-4
.save v(vdet) v(vnow_held) v(trk_now)

.control
set num_threads=1
let vmid = @vcc[dc]/2
let plow = -40
let error_max = 0
let swing = 0
let phigh = 0

* STEP LEVEL
* The high level is set by bisection for a 0.3 V step of vdet, or 0 dBm if the detector's
* full swing is smaller.
alterparam pa = $&plow
alterparam pb = 0
reset
tran 1p 7.9n 0 1p
meas tran va find v(vdet) at=3.95n
meas tran vb find v(vdet) at=7.85n
let swing = abs(vb - va)
destroy all
if swing > 0.3
  let lo = -30
  let hi = 0
  let k = 0
  while k < 6
    let mid = (lo + hi)/2
    alterparam pb = $&mid
    reset
    tran 1p 7.9n 0 1p
    meas tran va find v(vdet) at=3.95n
    meas tran vb find v(vdet) at=7.85n
    let step = abs(vb - va)
    if step > 0.3
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let phigh = (lo + hi)/2
end
echo "high level $&phigh dBm"

* TRACKING
* The error is vheld 0.8 ns after trk_now crosses mid-supply, against vdet just before the
* hold opens.
let case = 0
while case < 2
  if case = 0
    alterparam pa = $&plow
    alterparam pb = $&phigh
  else
    alterparam pa = $&phigh
    alterparam pb = $&plow
  end
  reset
  tran 1p 9n 0 1p
  meas tran vfrom find v(vdet) at=3.95n
  meas tran vto find v(vdet) at=7.95n
  meas tran topen when v(trk_now)=$&vmid rise=2
  let tread = topen + 0.8e-9
  meas tran vh find v(vnow_held) at=$&tread
  let err = 1000*abs(vh - vto)
  let stepmv = 1000*(vto - vfrom)
  echo "step $&stepmv mV error $&err mV"
  if err > error_max
    let error_max = err
  end
  destroy all
  let case = case + 1
end
echo "track_err_mv = $&error_max"
.endc

.end
