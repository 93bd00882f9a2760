* vband hold droop bench: both holds, buffers and comparator under a strobe every 4 ns

* SUPPLY
vcc vcc 0 {vdd}

* HELD LEVELS
* Each hold takes its level in the first nanosecond, then its input moves to the far end of
* the 0 to 0.45 V range, so the open switch sees the largest drain-source voltage.
vin_now in_now 0 pwl(0 0.05 1.5n 0.05 1.7n 0.45)
vin_best in_best 0 pwl(0 0.4 1.5n 0.4 1.7n 0)

* DEVICES UNDER TEST
xnow in_now vnow_held vnow trk_now trkb_now vcc 0 vband_hold
xbest in_best vbest_held vbest trk_best trkb_best vcc 0 vband_hold
xcmp vbest vnow strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_comparator
xload cmpb cmp vcc 0 sg13g2_inv_1

* LOGIC DRIVERS
vtk tk_src 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
rtk tk_src tk_in 100
xbtn trk_now tk_in vcc 0 sg13g2_buf_1
xitn trkb_now trk_now vcc 0 sg13g2_inv_1
xbtb trk_best tk_in vcc 0 sg13g2_buf_1
xitb trkb_best trk_best vcc 0 sg13g2_inv_1
vst st_src 0 pulse(0 {vdd} 2.5n 20p 20p 0.98n 4n)
rst st_src st_in 100
xbst strobe st_in vcc 0 sg13g2_buf_1
* Trim at mid-range (16).
xbt0 trim0 0 vcc 0 sg13g2_buf_4
xbt1 trim1 0 vcc 0 sg13g2_buf_4
xbt2 trim2 0 vcc 0 sg13g2_buf_4
xbt3 trim3 0 vcc 0 sg13g2_buf_4
xbt4 trim4 vcc vcc 0 sg13g2_buf_4

.options method=gear reltol=1e-4
.save v(vnow_held) v(vbest_held) v(strobe)

.control
set num_threads=1
tran 5p 63n 0 5p

* DRIFT
* Each held value is read 50 ps before every strobe, so the kick of a decision, which
* returns within the cycle, does not count as droop.
meas tran n0 find v(vnow_held) at=2.45n
meas tran b0 find v(vbest_held) at=2.45n
let drift = 0
let k = 1
while k < 16
  let tread = 2.45e-9 + 4e-9*k
  meas tran nk find v(vnow_held) at=$&tread
  meas tran bk find v(vbest_held) at=$&tread
  let dn = abs(nk - n0)
  let db = abs(bk - b0)
  if dn > drift
    let drift = dn
  end
  if db > drift
    let drift = db
  end
  let k = k + 1
end
let droop = 1000*drift
echo "droop_mv = $&droop"
.endc

.end
