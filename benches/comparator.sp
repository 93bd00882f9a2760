* vband comparator bench: detector, now and best holds, buffers and comparator after offset cancellation

.include $ROOT/benches/comparator_threshold.inc

.control
let decide_max = 0
let wrong = 0
let target = 0
let expect = 0
let got = 0
let pbest = 0
let pnow = 0
let tdecide = 0
* A search that never saw both outcomes has no threshold inside +-0.5 dB, so it counts as a wrong decision.
if seen_hi + seen_lo < 2
  let wrong = 1
  echo "no threshold inside +-0.5 dB"
end

* DECISIONS
* Held difference of the threshold plus and minus 3 mV, first with the now level moved and
* then with the best level moved. The SR latch starts in the state opposite to the expected
* verdict, so every right decision is a transition whose delay is timed.
let case = 0
while case < 4
  let target = threshold/1000 + 0.003
  if case = 1
    let target = threshold/1000 - 0.003
  end
  if case = 3
    let target = threshold/1000 - 0.003
  end
  let shift = dstar + (target - threshold/1000)/slope
  let pbest = pn
  let pnow = pn + shift
  if case > 1
    let pbest = pn - shift
    let pnow = pn
  end
  let expect = 0
  if target > threshold/1000
    let expect = 1
  end
  let start = 1 - expect
  alterparam pa = $&pbest
  alterparam pb = $&pnow
  alterparam cinit = $&start
  reset
  tran 2p 5.7n 0 2p
  meas tran vb find v(vbest_held) at=5.45n
  meas tran vn find v(vnow_held) at=5.45n
  let held = vb - vn
  meas tran vout find v(cmp) at=5.68n
  let got = 0
  if vout > vmid
    let got = 1
  end
  if got <> expect
    let wrong = wrong + 1
  else
    if expect = 1
      meas tran tdec trig v(strobe) val=$&vmid rise=1 targ v(cmp) val=$&vmid rise=1
    else
      meas tran tdec trig v(strobe) val=$&vmid rise=1 targ v(cmp) val=$&vmid fall=1
    end
    let tdecide = tdec
    if tdecide > decide_max
      let decide_max = tdecide
    end
  end
  let heldmv = 1000*held
  echo "case $&case held $&heldmv mV expect $&expect got $&got"
  destroy all
  let case = case + 1
end

let decide = decide_max*1e12
echo "wrong = $&wrong"
echo "threshold_mv = $&threshold"
echo "decide_ps = $&decide"
.endc

.end
