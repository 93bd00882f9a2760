vband_trim_bank capacitance and Q at 62.5 GHz over all codes

.param code = 0
vsupply vcc 0 {vdd}

* CODE
* Bits reach the bank through its kit drivers at full logic levels.
vbit0 bit0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vbit1 bit1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbit2 bit2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbit3 bit3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
xdrive bit0 bit1 bit2 bit3 g0 g1 g2 g3 s0 s1 s2 s3 vcc 0 vband_trim_drive

* BANK AND PROBE
* The bias resistor and probe are repeated without the bank, and that admittance
* is subtracted to leave the bank alone.
xbank node g0 g1 g2 g3 s0 s1 s2 s3 0 vband_trim_bank
xrfeed vcc node 0 rppd w=0.5u l=20u b=0
cblock node probe 1n
vprobe probe 0 dc 0 ac 1
xrfeed_ref vcc node_ref 0 rppd w=0.5u l=20u b=0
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
