.control
set num_threads=1
* SEARCH START
* The first slot starts where code 8 steps to 0. The code left by the search is read 1 ns
* after the last slot, and its tone gain over the 2.4 ns after that.
meas tran vcc_start find v(vcc) at=5.5n
let half_start = vcc_start/2
meas tran t_start when v(code3)=$&half_start fall=1
let t_end = t_start + 65n
let t_gain = t_end + 2.4n
let run_end = time[length(time) - 1]
let inside = t_gain le run_end

* RESULT AT THE END OF THE SEARCH
meas tran vcc_end find v(vcc) at=$&t_end
let half = vcc_end/2
meas tran done_v find v(done) at=$&t_end
meas tran b0 find v(code0) at=$&t_end
meas tran b1 find v(code1) at=$&t_end
meas tran b2 find v(code2) at=$&t_end
meas tran b3 find v(code3) at=$&t_end
let code = (b3 gt half)*8 + (b2 gt half)*4 + (b1 gt half)*2 + (b0 gt half)
let done = done_v gt half
echo "done = $&done"
echo "code = $&code"

* 62.5 GHZ GAIN OF EVERY CODE IN THE SEARCH
* d_cosim cannot run a second analysis (the image is restarted and ngspice warns), so the
* gains come from the search itself: 2 ns (125 tone periods) from 1.5 ns into each code's slot.
* A slot that does not hold its code counts as wrong, and so does a search that ends too
* late for the gain window.
let w = 2*pi*62.5e9
let rf_cos = v(rf_out)*cos(w*time)
let rf_sin = v(rf_out)*sin(w*time)
let applied = (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
let slot_gain = vector(16)
let slot_wrong = 1 - inside
let misplaced = 0
let k = 0
while k < 16
  let from = t_start + k*4n + 1.5n
  let to = from + 2n
  let middle = from + 1n
  meas tran re_k integ rf_cos from=$&from to=$&to
  meas tran im_k integ rf_sin from=$&from to=$&to
  meas tran code_k find applied at=$&middle
  if code_k ne k
    let misplaced = misplaced + 1
  end
* the output amplitude is 2 sqrt(re^2 + im^2)/T, against half the open-circuit tone
  let slot_gain[k] = 20*log10(4*sqrt(re_k^2 + im_k^2)/2n/11.25e-3)
  let k = k + 1
end
let slot_wrong = slot_wrong + misplaced
let slots_read = 0
let slots_read = (misplaced eq 0) & (t_start + 64n le run_end)
let best_slot = 0
let k = 1
while k < 16
  if slot_gain[k] > slot_gain[best_slot]
    let best_slot = k
  end
  let k = k + 1
end
let loss_db = slot_gain[best_slot] - slot_gain[code]
echo "best_code = $&best_slot"

* DECISIONS AFTER EVERY SLOT
* trk_best is high in the last cycle of a slot whose code is taken (code 0 always is), so the
* logic's best code after slot k is the last code taken up to k. A slot counts as a miss when
* that code's gain lies more than D = 0.3 dB below the best slot so far. The pulses of the
* offset phase all come before t_start.
* No count is printed unless trk_best is low in the third cycle of every slot, at a logic level
* in the last and high in slot 0, because a stuck, shifted or weak trace would still give a
* plausible count.
let dead_band = 0.3
let trk_read = 0
let trk_read = length(v(trk_best)) eq length(time)
let best_taken = 0
let best_seen = slot_gain[0]
let decision_misses = 0
set taken_codes = ""
if slots_read & trk_read
  let low = vcc_end/4
  let high = 3*vcc_end/4
  let k = 0
  while k < 16
    let third_cycle = t_start + k*4n + 2.5n
    let last_cycle = third_cycle + 1n
    meas tran trk_third find v(trk_best) at=$&third_cycle
    meas tran trk_last find v(trk_best) at=$&last_cycle
    let trk_read = trk_read & (trk_third lt low) & ((trk_last lt low) | (trk_last gt high))
    let trk_read = trk_read & ((k gt 0) | (trk_last gt half))
    if trk_last > half
      let best_taken = k
      set taken_codes = "$taken_codes $&k"
    end
    if slot_gain[k] > best_seen
      let best_seen = slot_gain[k]
    end
    if best_seen - slot_gain[best_taken] > dead_band
      let decision_misses = decision_misses + 1
    end
    let k = k + 1
  end
end

* The code left must be the last one taken.
if slots_read & trk_read
  if code ne best_taken
    let slot_wrong = slot_wrong + 1
  end
  echo "decision_misses = $&decision_misses"
  echo "taken codes:$taken_codes"
end
echo "slot_wrong = $&slot_wrong"

* 62.5 GHZ COMPONENT OF THE OUTPUT AFTER THE SEARCH, 150 TONE PERIODS
meas tran re_end integ rf_cos from=$&t_end to=$&t_gain
meas tran im_end integ rf_sin from=$&t_end to=$&t_gain
let gain_db = 20*log10(4*sqrt(re_end^2 + im_end^2)/2.4n/11.25e-3)

* no gain is reported unless the search finished with every code in its slot, so a stuck
* or skipped search fails the rows
if done > 0 & slot_wrong = 0
  echo "gain_db = $&gain_db"
  echo "loss_db = $&loss_db"
end
.endc
