* vband sensing bench: detector, holds and comparator at the corner's output level plus and minus 0.3 dB

.param dband = 0.3
.func tone(p) {sqrt(8*50*1e-3*pow(10, p/10))}

* SUPPLY
vcc vcc 0 {vdd}

* TONE
* plevel through the offset phase, then one level a 4 ns slot from 25 ns. Slots 0 to 15 form one
* search, whose best sample is taken in slot 0 and judged 55 and 59 ns later in slots 14 and 15.
* The fillers between lie 0.6 to 1.5 dB below plevel, so a right verdict never takes them. A second search
* starts at slot 16 and steps between plevel and plevel plus and minus dband.
vamp amp 0 pwl(0 {tone(plevel)}
+ 29n {tone(plevel)} 29.02n {tone(plevel-0.6)}
+ 33n {tone(plevel-0.6)} 33.02n {tone(plevel-1.2)}
+ 37n {tone(plevel-1.2)} 37.02n {tone(plevel-0.9)}
+ 41n {tone(plevel-0.9)} 41.02n {tone(plevel-1.5)}
+ 45n {tone(plevel-1.5)} 45.02n {tone(plevel-0.6)}
+ 49n {tone(plevel-0.6)} 49.02n {tone(plevel-1.1)}
+ 53n {tone(plevel-1.1)} 53.02n {tone(plevel-0.8)}
+ 57n {tone(plevel-0.8)} 57.02n {tone(plevel-1.4)}
+ 61n {tone(plevel-1.4)} 61.02n {tone(plevel-0.7)}
+ 65n {tone(plevel-0.7)} 65.02n {tone(plevel-1.0)}
+ 69n {tone(plevel-1.0)} 69.02n {tone(plevel-1.3)}
+ 73n {tone(plevel-1.3)} 73.02n {tone(plevel-0.6)}
+ 77n {tone(plevel-0.6)} 77.02n {tone(plevel-0.9)}
+ 81n {tone(plevel-0.9)} 81.02n {tone(plevel-dband)}
+ 85n {tone(plevel-dband)} 85.02n {tone(plevel+dband)}
+ 89n {tone(plevel+dband)} 89.02n {tone(plevel-dband)}
+ 93n {tone(plevel-dband)} 93.02n {tone(plevel)}
+ 97n {tone(plevel)} 97.02n {tone(plevel-dband)}
+ 101n {tone(plevel-dband)} 101.02n {tone(plevel+dband)}
+ 105n {tone(plevel+dband)} 105.02n {tone(plevel)}
+ 109n {tone(plevel)})
bsrc src 0 v = v(amp)*sin(2*pi*62.5e9*time)
rsrc src rf_out 50
rload rf_out 0 50

* DEVICES UNDER TEST
xdet rf_out vdet vcc 0 vband_detector
cvd vdet 0 3f                                                 ; wire-load estimate, as in vband_top
xnow vdet vnow_held vnow tnow tnowb vcc 0 vband_hold
xbest vdet vbest_held vbest tbest tbestb vcc 0 vband_hold
xcmp vbest vnow strb r0 r1 r2 r3 r4 cmpr vcc 0 vband_comparator
xbcm cmp cmpr vcc 0 sg13g2_buf_1
xload cmp_l cmp vcc 0 sg13g2_buf_1                            ; the logic's input, as in the cal bench

* HOLD AND STROBE TIMING
* As in the logic: five offset slots at plevel from 5 ns and search slots from 25 ns, every one
* with the now hold from 0.5 to 1.5 ns, the strobe from 1.5 to 2.5 ns and the decision at 3 ns.
* Both holds track from the start, the best hold until the first offset slot and the now hold
* until half a cycle before it, and the best hold takes a fresh reading at the end of every
* offset slot.
vtn1 tn_a 0 pwl(0 {vdd} 4.5n {vdd} 4.52n 0)
vtn2 tn_src tn_a pulse(0 {vdd} 5.5n 20p 20p 0.98n 4n)
rtn tn_src tn_in 100
xbtn tnow tn_in vcc 0 sg13g2_buf_1
xitn tnowb tnow vcc 0 sg13g2_inv_1
* The best hold takes the offset slots and search slots 0, 15, 16, 17 and 19, as the logic would.
vtb tb_src 0 pwl(0 {vdd} 5n {vdd} 5.02n 0
+ 8n 0 8.02n {vdd} 9n {vdd} 9.02n 0 12n 0 12.02n {vdd} 13n {vdd} 13.02n 0
+ 16n 0 16.02n {vdd} 17n {vdd} 17.02n 0 20n 0 20.02n {vdd} 21n {vdd} 21.02n 0
+ 24n 0 24.02n {vdd} 25n {vdd} 25.02n 0 28n 0 28.02n {vdd} 29n {vdd} 29.02n 0
+ 88n 0 88.02n {vdd} 89n {vdd} 89.02n 0 92n 0 92.02n {vdd} 93n {vdd} 93.02n 0
+ 96n 0 96.02n {vdd} 97n {vdd} 97.02n 0 104n 0 104.02n {vdd} 105n {vdd} 105.02n 0)
rtb tb_src tb_in 100
xbtb tbest tb_in vcc 0 sg13g2_buf_1
xitb tbestb tbest vcc 0 sg13g2_inv_1
vst st_src 0 pulse(0 {vdd} 6.5n 20p 20p 0.98n 4n)
rst st_src st_in 100
xbst strb st_in vcc 0 sg13g2_buf_1

* OFFSET SEARCH
* Trim 16 until 4 ns, then 15. Each bit is cleared at the start of its slot and set again at the
* slot's decision edge, 3 ns into it, if cmp is high. The search runs inside the transient, so
* the trim moves at the logic's edges while the holds and latch carry on. Ideal samples of cmp
* taken 50 to 300 ps before each edge stand in for the logic's flops.
vpre4 pre4 0 pwl(0 {vdd} 4n {vdd} 4.02n 0)
vpre3 pre3 0 pwl(0 0 4n 0 4.02n {vdd} 9n {vdd} 9.02n 0)
vpre2 pre2 0 pwl(0 0 4n 0 4.02n {vdd} 13n {vdd} 13.02n 0)
vpre1 pre1 0 pwl(0 0 4n 0 4.02n {vdd} 17n {vdd} 17.02n 0)
vpre0 pre0 0 pwl(0 0 4n 0 4.02n {vdd} 21n {vdd} 21.02n 0)
vwin4 win4 0 pwl(0 0 7.7n 0 7.72n 1 7.93n 1 7.95n 0)
vwin3 win3 0 pwl(0 0 11.7n 0 11.72n 1 11.93n 1 11.95n 0)
vwin2 win2 0 pwl(0 0 15.7n 0 15.72n 1 15.93n 1 15.95n 0)
vwin1 win1 0 pwl(0 0 19.7n 0 19.72n 1 19.93n 1 19.95n 0)
vwin0 win0 0 pwl(0 0 23.7n 0 23.72n 1 23.93n 1 23.95n 0)
vsel4 sel4 0 pwl(0 0 8n 0 8.02n 1)
vsel3 sel3 0 pwl(0 0 12n 0 12.02n 1)
vsel2 sel2 0 pwl(0 0 16n 0 16.02n 1)
vsel1 sel1 0 pwl(0 0 20n 0 20.02n 1)
vsel0 sel0 0 pwl(0 0 24n 0 24.02n 1)
bflop4 0 d4 i = 0.1*v(win4)*(v(cmp) - v(d4))
bflop3 0 d3 i = 0.1*v(win3)*(v(cmp) - v(d3))
bflop2 0 d2 i = 0.1*v(win2)*(v(cmp) - v(d2))
bflop1 0 d1 i = 0.1*v(win1)*(v(cmp) - v(d1))
bflop0 0 d0 i = 0.1*v(win0)*(v(cmp) - v(d0))
cd4 d4 0 1p
cd3 d3 0 1p
cd2 d2 0 1p
cd1 d1 0 1p
cd0 d0 0 1p
rd4 d4 0 1t
rd3 d3 0 1t
rd2 d2 0 1t
rd1 d1 0 1t
rd0 d0 0 1t
btr4 tr4_src 0 v = v(pre4) + {vdd}*u(v(d4) - {vdd/2})*v(sel4)
btr3 tr3_src 0 v = v(pre3) + {vdd}*u(v(d3) - {vdd/2})*v(sel3)
btr2 tr2_src 0 v = v(pre2) + {vdd}*u(v(d2) - {vdd/2})*v(sel2)
btr1 tr1_src 0 v = v(pre1) + {vdd}*u(v(d1) - {vdd/2})*v(sel1)
btr0 tr0_src 0 v = v(pre0) + {vdd}*u(v(d0) - {vdd/2})*v(sel0)
rtr4 tr4_src tr4_in 100
rtr3 tr3_src tr3_in 100
rtr2 tr2_src tr2_in 100
rtr1 tr1_src tr1_in 100
rtr0 tr0_src tr0_in 100
xbr4 r4 tr4_in vcc 0 sg13g2_buf_1
xbr3 r3 tr3_in vcc 0 sg13g2_buf_1
xbr2 r2 tr2_in vcc 0 sg13g2_buf_1
xbr1 r1 tr1_in vcc 0 sg13g2_buf_1
xbr0 r0 tr0_in vcc 0 sg13g2_buf_1

* The holds sample the detector's 125 GHz ripple. With a 1 or 2 ps step the held differences
* moved by up to 0.3 mV against a 0.5 ps run, and with 0.85 ps by under 0.02 mV.
.options method=trap reltol=1e-4
.save v(cmp) v(vnow_held) v(vbest_held) v(d0) v(d1) v(d2) v(d3) v(d4)

.control
set num_threads=1
tran 0.85p 109n 0 0.85p
rusage time
let vsupply = @vcc[dc]
let vhigh = 0.8*vsupply
let vlow = 0.2*vsupply
let wrong = 0

* TRIM
* A flop that sampled cmp between the rails has no defined bit, so it counts as a wrong decision.
meas tran bit0 find v(d0) at=107n
meas tran bit1 find v(d1) at=107n
meas tran bit2 find v(d2) at=107n
meas tran bit3 find v(d3) at=107n
meas tran bit4 find v(d4) at=107n
let bits = vector(5)
let bits[0] = bit0
let bits[1] = bit1
let bits[2] = bit2
let bits[3] = bit3
let bits[4] = bit4
let trim = 0
let b = 0
while b < 5
  let bit = bits[b]
  if bit > vhigh
    let trim = trim + 2^b
  else
    if bit > vlow
      let wrong = wrong + 1
      echo "offset bit $&b unreadable at $&bit V"
    end
  end
  let b = b + 1
end

* DECISIONS
* cmp is high when the present slot reads lower, that is when now is better. Slots 0 and 16
* are first codes, taken without a verdict. A verdict counts as right only at the expected
* rail, so a cmp between the rails is wrong either way.
compose expected values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0
compose judged values 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1
let heldmv = vector(21)
let j = 0
while j < 21
  let tslot = 25e-9 + 4e-9*j
  let tread = tslot + 2.45e-9
  meas tran vb find v(vbest_held) at=$&tread
  meas tran vn find v(vnow_held) at=$&tread
  let heldmv[j] = 1000*(vb - vn)
  let tread = tslot + 2.95e-9
  meas tran vout find v(cmp) at=$&tread
  let right = 0
  if expected[j] = 1
    if vout > vhigh
      let right = 1
    end
  else
    if vout < vlow
      let right = 1
    end
  end
  let held = heldmv[j]
  let want = expected[j]
  if judged[j] = 1
    if right = 0
      let wrong = wrong + 1
    end
    echo "slot $&j held $&held mV expected $&want cmp $&vout V right $&right"
  end
  let j = j + 1
end

let held_old_down = heldmv[14]
let held_old_up = heldmv[15]
let held_best_down = heldmv[17]
let held_now_down = heldmv[18]
let held_now_up = heldmv[19]
let held_best_up = heldmv[20]
echo "wrong = $&wrong"
echo "trim = $&trim"
echo "held_now_up_mv = $&held_now_up"
echo "held_best_up_mv = $&held_best_up"
echo "held_now_down_mv = $&held_now_down"
echo "held_best_down_mv = $&held_best_down"
echo "held_old_up_mv = $&held_old_up"
echo "held_old_down_mv = $&held_old_down"
.endc

.end
