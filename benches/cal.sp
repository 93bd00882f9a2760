vband cal: peak search by the logic on the transistor circuit, then the 62.5 GHz tone gain
.include $ROOT/circuits/vband_top.sp
.param ftone=62.5e9 vtone=11.25m

* SUPPLY AND REFERENCE
* The supply arrives through 1 ohm with 10 pF of decoupling, as on the chip. An ideal source
* on the logic supply stops ngspice at dac_bridge edges (timestep too small).
vsupply supply 0 {vdd}
rsupply supply vcc 1
cdecouple vcc 0 10p
iref ibias 0 100u
rref ibias 0 100k

* TONE
* -35 dBm available from 50 ohm (11.25 mV open-circuit amplitude)
vrf tone 0 sin(0 {vtone} {ftone})
rrf tone rf_in 50
rload rf_out 0 50

* CLOCK, RESET AND START
* Source corners sit off the 0.5 ps grid, where the same stop was seen.
vclk clk_src 0 pulse(0 {vdd} 0.4903n 20p 20p 0.4803n 1n)
vrst rst_src 0 pulse(0 {vdd} 2.0003n 20p 20p 200n 400n)
vstart start_src 0 pulse(0 {vdd} 4.3003n 20p 20p 3.0003n 400n)
rclk clk_src clk_in 50
rrst rst_src rst_in 50
rstart start_src start_in 50
xbclk clk clk_in vcc 0 sg13g2_buf_1
xbrst rst rst_in vcc 0 sg13g2_buf_1
xbstart start start_in vcc 0 sg13g2_buf_1
xbcmp cmp_l cmp vcc 0 sg13g2_buf_1

* LOGIC
ain [clk rst start cmp_l] [clk_d rst_d start_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [clk_d rst_d start_d cmp_d] [code3_d code2_d code1_d code0_d trk_now_d trk_best_d strobe_d done_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vband_cal_cosim.vvp"] delay=2p
aout [code3_d code2_d code1_d code0_d trk_now_d trk_best_d strobe_d done_d]
+ [code3 code2 code1 code0 trk_now trk_best strobe done] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
cdone done 0 5f

* DEVICE
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe cmp vcc 0 vband_top

.control
set num_threads=1
save v(rf_out) v(code0) v(code1) v(code2) v(code3) v(done) v(vcc)
tran 0.25p 74.4n 5n 0.5p
rusage time traniter tranpoints accept rejected

* RESULT AT THE END OF THE SEARCH
meas tran vcc_end find v(vcc) at=72.01n
let half = vcc_end/2
meas tran done_v find v(done) at=72.01n
meas tran b0 find v(code0) at=72.01n
meas tran b1 find v(code1) at=72.01n
meas tran b2 find v(code2) at=72.01n
meas tran b3 find v(code3) at=72.01n
let code = (b3 gt half)*8 + (b2 gt half)*4 + (b1 gt half)*2 + (b0 gt half)
let done = done_v gt half
echo "done = $&done"
echo "code = $&code"

* 62.5 GHZ GAIN OF EVERY CODE IN THE SEARCH
* d_cosim cannot run a second analysis (the image is restarted and ngspice warns), so the
* gains come from the search itself: 2 ns (125 tone periods) from 1.5 ns into each code's slot.
let w = 2*pi*62.5e9
let rf_cos = v(rf_out)*cos(w*time)
let rf_sin = v(rf_out)*sin(w*time)
let applied = (v(code3) gt half)*8 + (v(code2) gt half)*4 + (v(code1) gt half)*2 + (v(code0) gt half)
meas tran t_start when v(code3)=$&half fall=1
let slot_gain = vector(16)
let slot_wrong = 0
let k = 0
while k < 16
  let from = t_start + k*4n + 1.5n
  let to = from + 2n
  let middle = from + 1n
  meas tran re_k integ rf_cos from=$&from to=$&to
  meas tran im_k integ rf_sin from=$&from to=$&to
  meas tran code_k find applied at=$&middle
  if code_k ne k
    let slot_wrong = slot_wrong + 1
  end
* the output amplitude is 2 sqrt(re^2 + im^2)/T, against half the open-circuit tone
  let slot_gain[k] = 20*log10(4*sqrt(re_k^2 + im_k^2)/2n/11.25e-3)
  let k = k + 1
end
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
echo "slot_wrong = $&slot_wrong"

* 62.5 GHZ COMPONENT OF THE OUTPUT AFTER THE SEARCH, 150 TONE PERIODS
meas tran re_end integ rf_cos from=72n to=74.4n
meas tran im_end integ rf_sin from=72n to=74.4n
let gain_db = 20*log10(4*sqrt(re_end^2 + im_end^2)/2.4n/11.25e-3)

* no gain is reported unless the search finished with every code in its slot, so a stuck
* or skipped search fails the rows
if done > 0 & slot_wrong = 0
  echo "gain_db = $&gain_db"
  echo "loss_db = $&loss_db"
end
.endc
.end
