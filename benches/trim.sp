vband_trim_bank capacitance and Q at 62.5 GHz over all codes

.param code = 0
vsupply vcc 0 {vdd}

* CODE
* Gate and bias pins at the levels that the bank's drivers hold, through 100 ohm.
.param bit0={floor(code / 1) - 2 * floor(code / 2)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit3={floor(code / 8) - 2 * floor(code / 16)}
vgate0 gd0 0 {vdd * bit0}
vgate1 gd1 0 {vdd * bit1}
vgate2 gd2 0 {vdd * bit2}
vgate3 gd3 0 {vdd * bit3}
vbias0 sd0 0 {vdd * (1 - bit0)}
vbias1 sd1 0 {vdd * (1 - bit1)}
vbias2 sd2 0 {vdd * (1 - bit2)}
vbias3 sd3 0 {vdd * (1 - bit3)}
rgate0 gd0 g0 100
rgate1 gd1 g1 100
rgate2 gd2 g2 100
rgate3 gd3 g3 100
rbias0 sd0 s0 100
rbias1 sd1 s1 100
rbias2 sd2 s2 100
rbias3 sd3 s3 100

* BANK AND PROBE
* The feed resistor and probe are repeated without the bank, and that admittance
* is subtracted to leave the bank alone.
xbank node g0 g1 g2 g3 s0 s1 s2 s3 0 vband_trim_bank
rfeed vcc node 10k
cblock node probe 1n
vprobe probe 0 dc 0 ac 1
rfeed_ref vcc node_ref 10k
cblock_ref node_ref probe_ref 1n
vprobe_ref probe_ref 0 dc 0 ac 1

* SWEEP
* Each plot is destroyed once read, so a failed analysis leaves no stale admittance
* behind and the next read errors out.
.control
save vprobe#branch vprobe_ref#branch
let omega = 2 * pi * 62.5e9
setplot const
let cap = vector(16) * 0
let quality = vector(16) * 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 62.5e9 62.5e9
  let admittance = vprobe_ref#branch - vprobe#branch
  let c_now = imag(admittance) / omega
  let q_now = imag(admittance) / real(admittance)
  let cap[code] = c_now
  let quality[code] = q_now
  destroy $curplot
  let code = code + 1
end

let cap_ff = cap * 1e15
let steps = cap_ff[1,15] - cap_ff[0,14]

let c_code0_ff = cap_ff[0]
let c_code15_ff = cap_ff[15]
let step_min_ff = vecmin(steps)
let step_max_ff = vecmax(steps)
let q_code15 = quality[15]
let q_min = vecmin(quality)
* The 15 LSB units are identical, so the unit figures are the bank's at codes 15 and 0.
let c_on_ff = c_code15_ff / 15
let c_off_ff = c_code0_ff / 15
let q_unit = q_code15

echo "c_code0_ff = $&c_code0_ff"
echo "c_code15_ff = $&c_code15_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"
echo "q_code15 = $&q_code15"
echo "q_min = $&q_min"
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
echo "q_unit = $&q_unit"
.endc
.end
