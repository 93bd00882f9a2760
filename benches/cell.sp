vband cell: each stage's gain cell with its lines, shunt and trim bank at code 8, available gain at 62.5 GHz
* The one drawn cell serves all three stages. Each stage's shunt and line lengths are those
* of vband_top, and the lowest of the three gains is the figure.

.param stage=1
.param rsl={stage == 1 ? 0.94u : (stage == 2 ? 1.24u : 1.44u)}
.param lbase={stage == 1 ? 130.0u : (stage == 2 ? 84.0u : 117.2u)}
.param lcoll={stage == 1 ? 57.2u : (stage == 2 ? 76.7u : 53.4u)}

* BLOCKS OUTSIDE THE DRAWN CORE
.include $ROOT/circuits/vband_bias.sp
.include $ROOT/circuits/vband_line.sp

* SUPPLY AND REFERENCE
vsup vcc 0 {vdd}
iref ibias 0 100u
rref ibias 0 100k
xbias ibias vb1 vb2 vb3 vcc 0 vband_bias
rvb1 vb1 0 1meg
rvb3 vb3 0 1meg

* CELL
xcell in c b bc cc vb2 0 vband_gain_cell
rcv vcc cc 0.5
xrsh c cc 0 rppd w=8u l={rsl} b=0
xlb b bc vband_line z0=80 len={lbase} eps=4.1 q=15
xlc c cc vband_line z0=80 len={lcoll} eps=4.1 q=15
xtrim c g0 g1 g2 g3 s0 s1 s2 s3 0 vband_trim_bank
* code 8 at the bank's gate and bias pins, as its drivers hold it
vg3 g3 0 {vdd}
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0
vs3 s3 0 0
vs2 s2 0 {vdd}
vs1 s1 0 {vdd}
vs0 s0 0 {vdd}

* PORTS
rin in 0 1meg
cout c out 10p
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
let gains = vector(3)
let kvalues = vector(3)
let n = 1
while n <= 3
  alterparam stage = $&n
  reset
  sp lin 1 62.5e9 62.5e9
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let msg = 10*log10(mag(s_2_1)/mag(s_1_2))
* maximum available gain where K > 1, else the maximum stable gain
  let gain = msg
  if k > 1
    let gain = msg + 10*log10(k - sqrt(k^2 - 1))
  end
  let const.gains[n - 1] = gain
  let const.kvalues[n - 1] = k
  echo "stage $&n gain $&gain dB K $&k"
  destroy
  let n = n + 1
end
setplot const
let mag_db = vecmin(gains)
let k_min = vecmin(kvalues)
echo "mag_db = $&mag_db"
echo "k_min = $&k_min"
.endc
.end
