* vband comparator bench: detector, now and best holds, comparator

.include $ROOT/benches/comparator_threshold.inc

.control
let decide_max = 0
* A search that never saw both outcomes has no threshold inside +-1 dB, so it counts as a wrong decision.
let wrong = 0
if seen_hi + seen_lo < 2
  let wrong = 1
  echo "no threshold inside +-1 dB"
end

* DECISIONS
* Held difference of the threshold plus and minus 3 mV with now higher, then the same with best higher.
let case = 0
while case < 4
  let target = threshold/1000 + 0.003
  if case = 1
    let target = threshold/1000 - 0.003
  end
  if case = 2
    let target = -threshold/1000 - 0.003
  end
  if case = 3
    let target = -threshold/1000 + 0.003
  end
  let plevel = pn + dstar
  let plevel = plevel + (target - threshold/1000)/slope
  alterparam pa = $&pn
  alterparam pb = $&plevel
  alterparam pw = $&pworse
  reset
  tran 1p 11.0n 0 1p
  meas tran vb find v(vbest) at=10.95n
  meas tran vn find v(vnow) at=10.95n
  let held = vb - vn
  meas tran vout find v(cmp) at=10.98n
  meas tran tfall trig v(strobe) val=$&vmid td=5.5n rise=1 targ v(cmp) val=$&vmid td=5.5n fall=1
  let expect = 0
  if case = 0
    let expect = 1
  end
  let got = 0
  if vout > vmid
    let got = 1
  end
  if got <> expect
    let wrong = wrong + 1
  end
  if tfall > decide_max
    let decide_max = tfall
  end
  if got = 1
    meas tran trise trig v(strobe) val=$&vmid td=9.5n rise=1 targ v(cmp) val=$&vmid td=9.5n rise=1
    if trise > decide_max
      let decide_max = trise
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
