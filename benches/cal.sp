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
vrst rst_src 0 pulse(0 {vdd} 0.2003n 20p 20p 200n 400n)
vstart start_src 0 pulse(0 {vdd} 2.0003n 20p 20p 3.0003n 400n)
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
alogic [clk_d rst_d start_d cmp_d] [code3_d code2_d code1_d code0_d trk_now_d trk_best_d strobe_d done_d
+ trim4_d trim3_d trim2_d trim1_d trim0_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vband_cal_cosim.vvp"] delay=2p
aout [code3_d code2_d code1_d code0_d trk_now_d trk_best_d strobe_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [code3 code2 code1 code0 trk_now trk_best strobe done trim4 trim3 trim2 trim1 trim0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
cdone done 0 5f

* DEVICE
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top
* KLU gave the same figures as the default solver at tt in 9 % less time.
.options klu
.save v(xdut.vdet) v(xdut.vnow) v(xdut.vbest) v(cmp) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

* SEARCH AND READOUT
.control
save v(rf_out) v(code0) v(code1) v(code2) v(code3) v(done) v(vcc) v(trk_best)
tran 0.25p 96n 5n 0.5p
rusage time traniter tranpoints accept rejected
.endc
.include $ROOT/benches/cal_readout.inc

* TRACE FOR THE DATASHEET
* Sampled every 25 ps from the saved search, after every figure is printed. d_cosim allows
* no second analysis, so the trace is interpolated from the transient itself. cal_done is left
* out because the readout reuses its name for a scalar.
.control
setplot tran1
let code_t = (v(code3) gt v(vcc)/2)*8 + (v(code2) gt v(vcc)/2)*4 + (v(code1) gt v(vcc)/2)*2 + (v(code0) gt v(vcc)/2)
let vdet_t = v(xdut.vdet)
let vnow_t = v(xdut.vnow)
let vbest_t = v(xdut.vbest)
let cmp_t = v(cmp)
let trim_t = (v(trim4) gt v(vcc)/2)*16 + (v(trim3) gt v(vcc)/2)*8 + (v(trim2) gt v(vcc)/2)*4 + (v(trim1) gt v(vcc)/2)*2 + (v(trim0) gt v(vcc)/2)
let trace_time = 5n + 25p*vector(3641)
setplot new
let time = tran1.trace_time
setscale time
let code = interpolate(tran1.code_t)
let vdet = interpolate(tran1.vdet_t)
let vnow = interpolate(tran1.vnow_t)
let vbest = interpolate(tran1.vbest_t)
let cmp = interpolate(tran1.cmp_t)
let trim = interpolate(tran1.trim_t)
set wr_singlescale
set wr_vecnames
set numdgt = 6
wrdata cal_trace.txt code vdet vnow vbest cmp trim
.endc
.end
