cal readout on a synthetic search with known slot gains
* The search starts at 6.6 ns, each code holds 4 ns, and the code left at the end is 5.
* Slot k carries a 62.5 GHz tone whose gain is PEAK_GAIN less 0.1 dB a code away from
* PEAK_CODE, and the end of the run carries the gain of code 5.

.param vdd=1.2
.param PEAK_CODE=9 SKIP_CODE=0
.func amp(g) {11.25e-3/2*pow(10, g/20)}
.func gain(k) {20 - 0.1*abs(k - PEAK_CODE)}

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
+ 70.62n {amp(gain(5))} 80n {amp(gain(5))})
brf rf_out 0 v = v(amplitude)*sin(2*pi*62.5e9*time)

* CODE BITS
* Code 8 until the search, then 0 to 15, then 5. SKIP_CODE, when set, holds code 6 in slot 7.
vcode3 code3 0 pwl(0 {vdd} 6.6n {vdd} 6.62n 0 38.6n 0 38.62n {vdd} 70.6n {vdd} 70.62n 0)
vcode2 code2 0 pwl(0 0 22.6n 0 22.62n {vdd} 38.6n {vdd} 38.62n 0 54.6n 0 54.62n {vdd} 70.6n {vdd} 70.62n {vdd})
vcode1 code1 0 pwl(0 0 14.6n 0 14.62n {vdd} 22.6n {vdd} 22.62n 0 30.6n 0 30.62n {vdd} 38.6n {vdd} 38.62n 0
+ 46.6n 0 46.62n {vdd} 54.6n {vdd} 54.62n 0 62.6n 0 62.62n {vdd} 70.6n {vdd} 70.62n 0)
vcode0 code0 0 pwl(0 0 10.6n 0 10.62n {vdd} 14.6n {vdd} 14.62n 0 18.6n 0 18.62n {vdd} 22.6n {vdd} 22.62n 0
+ 26.6n 0 26.62n {vdd} 30.6n {vdd} 30.62n 0 34.6n 0 34.62n {vdd*(1-SKIP_CODE)} 38.6n {vdd*(1-SKIP_CODE)} 38.62n 0
+ 42.6n 0 42.62n {vdd} 46.6n {vdd} 46.62n 0 50.6n 0 50.62n {vdd} 54.6n {vdd} 54.62n 0
+ 58.6n 0 58.62n {vdd} 62.6n {vdd} 62.62n 0 66.6n 0 66.62n {vdd} 70.6n {vdd} 70.62n {vdd})
rload rf_out 0 50

.control
save v(rf_out) v(code0) v(code1) v(code2) v(code3) v(done) v(vcc)
tran 0.25p 74.4n 5n 0.5p
.endc
.include $ROOT/benches/cal_readout.inc
.end
