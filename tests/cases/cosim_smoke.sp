vband_cal under d_cosim with kit buffers, smoke run

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2

* SUPPLY
* The supply arrives through 1 ohm with 10 pF of decoupling. From an ideal source on vdd,
* ngspice stopped at a source corner after dac_bridge edges (timestep too small on vdd#branch).
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 10p

* INPUT SOURCES
* Reset is released at 2 ns and cal_start rises at 4.3 ns, so the offset phase starts about
* 8.5 ns and code 0 lands about 18.5 ns. cmp is high around the decision edge of trim bit 3
* (13.5 ns), so the offset phase ends at trim 8, and around the decision edges of codes 1, 6 and
* 11, so 11 is the last code taken.
* Source corners are also kept off the 0.5 ps grid, where the same stop was seen.
vclk clk_src 0 pulse(0 {vdd} 0.4903n 20p 20p 0.4803n 1n)
vrst rst_src 0 pulse(0 {vdd} 2.0003n 20p 20p 200n 400n)
vstart start_src 0 pulse(0 {vdd} 4.3003n 20p 20p 3.0003n 400n)
vcmp cmp_src 0 pwl(0 0 13.0003n 0 13.0203n {vdd} 14.0003n {vdd} 14.0203n 0
+ 25.0003n 0 25.0203n {vdd} 26.0003n {vdd} 26.0203n 0 45.0003n 0 45.0203n {vdd} 46.0003n {vdd}
+ 46.0203n 0 65.0003n 0 65.0203n {vdd} 66.0003n {vdd} 66.0203n 0)
rclk clk_src clk_in 50
rrst rst_src rst_in 50
rstart start_src start_in 50
rcmp cmp_src cmp_in 50

* INPUT BUFFERS
xclk clk clk_in vdd 0 sg13g2_buf_1
xrst rst rst_in vdd 0 sg13g2_buf_1
xstart start start_in vdd 0 sg13g2_buf_1
xcmp cmp cmp_in vdd 0 sg13g2_buf_1

* LOGIC
* One threshold at half supply, so a slow edge never reaches the logic as x.
ain [clk rst start cmp] [clk_d rst_d start_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [clk_d rst_d start_d cmp_d]
+ [code3_d code2_d code1_d code0_d trk_now_d trk_best_d strobe_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vband_cal_cosim.vvp"] delay=2p
aout [code3_d code2_d code1_d code0_d trk_now_d trk_best_d strobe_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [code3_l code2_l code1_l code0_l trk_now_l trk_best_l strobe_l done_l trim4_l trim3_l trim2_l trim1_l trim0_l]
+ from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* OUTPUT BUFFERS
xcode3 code3 code3_l vdd 0 sg13g2_buf_1
xcode2 code2 code2_l vdd 0 sg13g2_buf_1
xcode1 code1 code1_l vdd 0 sg13g2_buf_1
xcode0 code0 code0_l vdd 0 sg13g2_buf_1
xtrk_now trk_now trk_now_l vdd 0 sg13g2_buf_1
xtrk_best trk_best trk_best_l vdd 0 sg13g2_buf_1
xstrobe strobe strobe_l vdd 0 sg13g2_buf_1
xdone done done_l vdd 0 sg13g2_buf_1
xtrim4 trim4 trim4_l vdd 0 sg13g2_buf_1
xtrim3 trim3 trim3_l vdd 0 sg13g2_buf_1
xtrim2 trim2 trim2_l vdd 0 sg13g2_buf_1
xtrim1 trim1 trim1_l vdd 0 sg13g2_buf_1
xtrim0 trim0 trim0_l vdd 0 sg13g2_buf_1

* LOADS
* wire-load estimates, a few gate inputs each
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
ctrk_now trk_now 0 5f
ctrk_best trk_best 0 5f
cstrobe strobe 0 5f
cdone done 0 5f
ctrim4 trim4 0 5f
ctrim3 trim3 0 5f
ctrim2 trim2 0 5f
ctrim1 trim1 0 5f
ctrim0 trim0 0 5f

.control
set num_threads=1
save v(vdd) v(code3) v(code2) v(code1) v(code0) v(trk_now) v(trk_best) v(strobe) v(done)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.5p 86n 0 0.5p
rusage time

let half = v(vdd)[0] / 2
let code = (v(code3) gt half) * 8 + (v(code2) gt half) * 4 + (v(code1) gt half) * 2 + (v(code0) gt half)
let trim = (v(trim4) gt half) * 16 + (v(trim3) gt half) * 8 + (v(trim2) gt half) * 4
+ + (v(trim1) gt half) * 2 + (v(trim0) gt half)
let failures = 0

* SEARCH START AND END
let t_start = -1
let t_done = -1
let code_end = -1
let done_end = -1
meas tran t_start when v(code3)=$&half fall=1
meas tran t_done when v(done)=$&half rise=1
meas tran code_end find code at=84.5n
meas tran done_end find v(done) at=84.5n
let search_ns = (t_done - t_start) * 1e9
echo "search_ns = $&search_ns"
echo "code_end = $&code_end"
echo "done_end = $&done_end"
if t_start < 0 | abs(search_ns - 64) > 0.01
  let failures = failures + 1
end
if code_end ne 11 | done_end < half
  let failures = failures + 1
end

* OFFSET PHASE
* The best hold tracks once, 10 ns before code 0, and the trim found is held through the search.
let t_phase = -1
let trim_first = -1
let trim_end = -1
let trim_low = -1
let trim_high = -1
meas tran t_phase when v(trk_best)=$&half rise=1
meas tran trim_first find trim at=21n
meas tran trim_end find trim at=84.5n
meas tran trim_low min trim from=21n to=84.5n
meas tran trim_high max trim from=21n to=84.5n
let phase_ns = (t_start - t_phase) * 1e9
echo "phase_ns = $&phase_ns"
echo "trim_end = $&trim_end"
if t_phase < 0 | abs(phase_ns - 10) > 0.03
  let failures = failures + 1
end
if trim_first ne 8 | trim_end ne 8 | trim_low ne 8 | trim_high ne 8
  let failures = failures + 1
end

* CODE IN EVERY SLOT
let slot = 0
let wrong = 0
while slot < 16
  let sample = t_start + 4e-9 * slot + 2e-9
  let applied = -1
  meas tran applied find code at=$&sample
  if applied ne slot
    let wrong = wrong + 1
  end
  let slot = slot + 1
end
echo "slots_wrong = $&wrong"
let failures = failures + wrong

* SLOT OF CODE 6
* Code 6 is the second rise of code1, and code 7 the fourth rise of code0. The offset phase
* adds five now and strobe pulses and one best pulse ahead of the search.
let t_code = -1
let now_rise = -1
let now_fall = -1
let strobe_rise = -1
let strobe_fall = -1
let best_rise = -1
let best_fall = -1
let t_next = -1
meas tran t_code when v(code1)=$&half rise=2
meas tran now_rise when v(trk_now)=$&half rise=12
meas tran now_fall when v(trk_now)=$&half fall=12
meas tran strobe_rise when v(strobe)=$&half rise=12
meas tran strobe_fall when v(strobe)=$&half fall=12
meas tran best_rise when v(trk_best)=$&half rise=4
meas tran best_fall when v(trk_best)=$&half fall=4
meas tran t_next when v(code0)=$&half rise=4
let edges = vector(7)
let edges[0] = (now_rise - t_code) * 1e9
let edges[1] = (now_fall - t_code) * 1e9
let edges[2] = (strobe_rise - t_code) * 1e9
let edges[3] = (strobe_fall - t_code) * 1e9
let edges[4] = (best_rise - t_code) * 1e9
let edges[5] = (best_fall - t_code) * 1e9
let edges[6] = (t_next - t_code) * 1e9
let wanted = vector(7)
let wanted[0] = 0.5
let wanted[1] = 1.5
let wanted[2] = 1.5
let wanted[3] = 2.5
let wanted[4] = 3.0
let wanted[5] = 4.0
let wanted[6] = 4.0
let edge = edges[0]
echo "trk_now_rise_ns = $&edge"
let edge = edges[1]
echo "trk_now_fall_ns = $&edge"
let edge = edges[2]
echo "strobe_rise_ns = $&edge"
let edge = edges[3]
echo "strobe_fall_ns = $&edge"
let edge = edges[4]
echo "trk_best_rise_ns = $&edge"
let edge = edges[5]
echo "trk_best_fall_ns = $&edge"
let edge = edges[6]
echo "next_code_ns = $&edge"
let skew_ps = vecmax(abs(edges - wanted)) * 1e3
echo "slot6_skew_ps = $&skew_ps"
if t_code < 0 | skew_ps > 30
  let failures = failures + 1
end

* PULSE COUNTS
* Time high over the run: 21 now and strobe pulses and 5 best pulses (offset phase, codes 0, 1, 6
* and 11) of 1 ns. A pulse more or less moves a total by 1 ns; skew moves it by about 0.1 ns.
meas tran now_area integ v(trk_now) from=0 to=86n
meas tran strobe_area integ v(strobe) from=0 to=86n
meas tran best_area integ v(trk_best) from=0 to=86n
let now_ns = now_area / v(vdd)[0] * 1e9
let strobe_ns = strobe_area / v(vdd)[0] * 1e9
let best_ns = best_area / v(vdd)[0] * 1e9
echo "now_high_ns = $&now_ns"
echo "strobe_high_ns = $&strobe_ns"
echo "best_high_ns = $&best_ns"
if abs(now_ns - 21) > 0.25 | abs(strobe_ns - 21) > 0.25 | abs(best_ns - 5) > 0.25
  let failures = failures + 1
end

echo "failures = $&failures"
quit $&failures
.endc

.end
