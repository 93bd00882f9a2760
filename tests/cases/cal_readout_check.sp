cal readout on a synthetic search with known slot gains
* The search starts at 6.6 ns, each code holds 4 ns, and FINAL_CODE is left at the end.
* Slot k carries a 62.5 GHz tone whose gain falls by STEP a code away from PEAK_CODE (a
* negative STEP makes a valley), and the end of the run carries the gain of FINAL_CODE.

.param vdd=1.2
.param PEAK_CODE=9 STEP=0.1 SKIP_CODE=0 FINAL_CODE=5 TAKEN=63 TRK_OFFSET=0 TRK_SCALE=1
.func amp(g) {11.25e-3/2*pow(10, g/20)}
.func gain(k) {20 - STEP*abs(k - PEAK_CODE)}
.func bit(n, b) {floor(n/pow(2, b)) - 2*floor(n/pow(2, b + 1))}

vvcc vcc 0 {vdd}
vdone done 0 pwl(0 0 70.6n 0 70.62n {vdd})
vamp amplitude 0 pwl(0 {amp(gain(8))} 6.6n {amp(gain(8))}
+ 6.62n {amp(gain(0))} 10.6n {amp(gain(0))} 10.62n {amp(gain(1))} 14.6n {amp(gain(1))}
+ 14.62n {amp(gain(2))} 18.6n {amp(gain(2))} 18.62n {amp(gain(3))} 22.6n {amp(gain(3))}
+ 22.62n {amp(gain(4))} 26.6n {amp(gain(4))} 26.62n {amp(gain(5))} 30.6n {amp(gain(5))}
+ 30.62n {amp(gain(6))} 34.6n {amp(gain(6))} 34.62n {amp(gain(7))} 38.6n {amp(gain(7))}
+ 38.62n {amp(gain(8))} 42.6n {amp(gain(8))} 42.62n {amp(gain(9))} 46.6n {amp(gain(9))}
+ 46.62n {amp(gain(10))} 50.6n {amp(gain(10))} 50.62n {amp(gain(11))} 54.6n {amp(gain(11))}
+ 54.62n {amp(gain(12))} 58.6n {amp(gain(12))} 58.62n {amp(gain(13))} 62.6n {amp(gain(13))}
+ 62.62n {amp(gain(14))} 66.6n {amp(gain(14))} 66.62n {amp(gain(15))} 70.6n {amp(gain(15))}
+ 70.62n {amp(gain(FINAL_CODE))} 80n {amp(gain(FINAL_CODE))})
brf rf_out 0 v = v(amplitude)*sin(2*pi*62.5e9*time)

* CODE BITS
* Code 8 until the search, then 0 to 15, then FINAL_CODE. SKIP_CODE, when set, holds code 6
* in slot 7.
vcode3 code3 0 pwl(0 {vdd} 6.6n {vdd} 6.62n 0 38.6n 0 38.62n {vdd} 70.6n {vdd} 70.62n {vdd*bit(FINAL_CODE, 3)})
vcode2 code2 0 pwl(0 0 22.6n 0 22.62n {vdd} 38.6n {vdd} 38.62n 0 54.6n 0 54.62n {vdd} 70.6n {vdd} 70.62n {vdd*bit(FINAL_CODE, 2)})
vcode1 code1 0 pwl(0 0 14.6n 0 14.62n {vdd} 22.6n {vdd} 22.62n 0 30.6n 0 30.62n {vdd} 38.6n {vdd} 38.62n 0
+ 46.6n 0 46.62n {vdd} 54.6n {vdd} 54.62n 0 62.6n 0 62.62n {vdd} 70.6n {vdd} 70.62n {vdd*bit(FINAL_CODE, 1)})
vcode0 code0 0 pwl(0 0 10.6n 0 10.62n {vdd} 14.6n {vdd} 14.62n 0 18.6n 0 18.62n {vdd} 22.6n {vdd} 22.62n 0
+ 26.6n 0 26.62n {vdd} 30.6n {vdd} 30.62n 0 34.6n 0 34.62n {vdd*(1-SKIP_CODE)} 38.6n {vdd*(1-SKIP_CODE)} 38.62n 0
+ 42.6n 0 42.62n {vdd} 46.6n {vdd} 46.62n 0 50.6n 0 50.62n {vdd} 54.6n {vdd} 54.62n 0
+ 58.6n 0 58.62n {vdd} 62.6n {vdd} 62.62n 0 66.6n 0 66.62n {vdd} 70.6n {vdd} 70.62n {vdd*bit(FINAL_CODE, 0)})
rload rf_out 0 50

* TAKEN CODES
* Bit k of TAKEN raises trk_best in the last nanosecond of slot k. The pulse just before the
* search stands for the offset phase. TRK_OFFSET and TRK_SCALE garble the trace.
vtaken taken 0 pwl(0 0 5.6n 0 5.62n {vdd} 6.6n {vdd} 6.62n 0
+ 9.6n 0 9.62n {vdd*bit(TAKEN, 0)} 10.6n {vdd*bit(TAKEN, 0)} 10.62n 0
+ 13.6n 0 13.62n {vdd*bit(TAKEN, 1)} 14.6n {vdd*bit(TAKEN, 1)} 14.62n 0
+ 17.6n 0 17.62n {vdd*bit(TAKEN, 2)} 18.6n {vdd*bit(TAKEN, 2)} 18.62n 0
+ 21.6n 0 21.62n {vdd*bit(TAKEN, 3)} 22.6n {vdd*bit(TAKEN, 3)} 22.62n 0
+ 25.6n 0 25.62n {vdd*bit(TAKEN, 4)} 26.6n {vdd*bit(TAKEN, 4)} 26.62n 0
+ 29.6n 0 29.62n {vdd*bit(TAKEN, 5)} 30.6n {vdd*bit(TAKEN, 5)} 30.62n 0
+ 33.6n 0 33.62n {vdd*bit(TAKEN, 6)} 34.6n {vdd*bit(TAKEN, 6)} 34.62n 0
+ 37.6n 0 37.62n {vdd*bit(TAKEN, 7)} 38.6n {vdd*bit(TAKEN, 7)} 38.62n 0
+ 41.6n 0 41.62n {vdd*bit(TAKEN, 8)} 42.6n {vdd*bit(TAKEN, 8)} 42.62n 0
+ 45.6n 0 45.62n {vdd*bit(TAKEN, 9)} 46.6n {vdd*bit(TAKEN, 9)} 46.62n 0
+ 49.6n 0 49.62n {vdd*bit(TAKEN, 10)} 50.6n {vdd*bit(TAKEN, 10)} 50.62n 0
+ 53.6n 0 53.62n {vdd*bit(TAKEN, 11)} 54.6n {vdd*bit(TAKEN, 11)} 54.62n 0
+ 57.6n 0 57.62n {vdd*bit(TAKEN, 12)} 58.6n {vdd*bit(TAKEN, 12)} 58.62n 0
+ 61.6n 0 61.62n {vdd*bit(TAKEN, 13)} 62.6n {vdd*bit(TAKEN, 13)} 62.62n 0
+ 65.6n 0 65.62n {vdd*bit(TAKEN, 14)} 66.6n {vdd*bit(TAKEN, 14)} 66.62n 0
+ 69.6n 0 69.62n {vdd*bit(TAKEN, 15)} 70.6n {vdd*bit(TAKEN, 15)} 70.62n 0)
btrk trk_best 0 v = {TRK_OFFSET*vdd} + {TRK_SCALE}*v(taken)

.control
save v(rf_out) v(code0) v(code1) v(code2) v(code3) v(done) v(vcc) v(trk_best)
tran 0.25p 74.4n 5n 0.5p
.endc
.include $ROOT/benches/cal_readout.inc
.end
