vband cal: peak search by the logic on the transistor circuit, then the 62.5 GHz tone gain
.include $ROOT/circuits/vband_top.sp
.param ftone=62.5e9 vtone=11.25m
.param force=0 forced=8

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
vrf tone 0 sin(0 {vtone} {ftone}) ac 1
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
+ [logic3 logic2 logic1 logic0 trk_now trk_best strobe done] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
cdone done 0 5f

* CODE PINS
* The AC sweep after the search forces each code through 1 ohm against the logic's 100 ohm.
* In the transient the forcing path is 1 Tohm, so the logic alone sets the code.
rlogic0 logic0 code0 100
rlogic1 logic1 code1 100
rlogic2 logic2 code2 100
rlogic3 logic3 code3 100
vforce0 force0 0 {vdd*(floor(forced/1)-2*floor(forced/2))}
vforce1 force1 0 {vdd*(floor(forced/2)-2*floor(forced/4))}
vforce2 force2 0 {vdd*(floor(forced/4)-2*floor(forced/8))}
vforce3 force3 0 {vdd*(floor(forced/8)-2*floor(forced/16))}
rforce0 force0 code0 {force > 0 ? 1 : 1e12}
rforce1 force1 code1 {force > 0 ? 1 : 1e12}
rforce2 force2 code2 {force > 0 ? 1 : 1e12}
rforce3 force3 code3 {force > 0 ? 1 : 1e12}

* DEVICE
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe cmp vcc 0 vband_top

.control
set num_threads=1

* SEARCH
save v(rf_out) v(code0) v(code1) v(code2) v(code3) v(done) v(vcc)
tran 0.25p 74.4n 72n 0.5p
rusage time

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
set calibrated = "$&done"
set found = "$&code"

* 62.5 GHZ COMPONENT OF THE OUTPUT, 150 TONE PERIODS
linearize v(rf_out)
let w = 2*pi*62.5e9
let re = 2*mean(v(rf_out)*cos(w*time))
let im = 2*mean(v(rf_out)*sin(w*time))
let amplitude = sqrt(re^2 + im^2)
let gain_db = 20*log10(2*amplitude/11.25e-3)
set gain = "$&gain_db"

* GAIN AT 62.5 GHZ OVER THE 16 CODES
* d_cosim cannot run a second analysis, so the AC sweep comes after the search.
setplot const
alterparam force = 1
let center = vector(16)
set n = 0
while $n < 16
  alterparam forced = $n
  reset
  ac lin 1 62.5e9 62.5e9
  let g = db(2*v(rf_out))
  let const.center[$n] = g
  destroy
  let n = $n + 1
  set n = "$&n"
end
setplot const
let best_ac = 0
let j = 1
while j < 16
  if center[j] > center[best_ac]
    let best_ac = j
  end
  let j = j + 1
end
echo "best_code = $&best_ac"
let loss_db = center[best_ac] - center[$found]

* no gain is reported unless the search finished, so a stuck search fails the row
if $calibrated > 0
  echo "gain_db = $gain"
  echo "loss_db = $&loss_db"
end
.endc
.end
