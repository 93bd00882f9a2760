vband cell: one gain cell with its lines and trim bank at code 8, available gain at 62.5 GHz
* Stage 2 of the chain, with its own bias block and the stage's line lengths.

* SUPPLY AND REFERENCE
vsup vcc 0 {vdd}
iref ibias 0 100u
rref ibias 0 100k
xbias ibias vb1 vb2 vb3 vcc 0 vband_bias
rvb1 vb1 0 1meg
rvb3 vb3 0 1meg

* CELL
xcell in c b bc c cc vb2 vcc 0 vband_gain_cell nx=6 cw=7u cl=7u rsl=1.67u
xlb b bc vband_line z0=80 len=94.3u eps=4.1 q=15
xlc c cc vband_line z0=80 len=141.3u eps=4.1 q=15
xtrim c t0 t1 t2 t3 vcc 0 vband_trim_bank
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* PORTS
rin in 0 1meg
cout c out 10p
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let ic_ma = -1000*i(vsup)
sp lin 1 62.5e9 62.5e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
* maximum available gain, conjugate terminations, valid while K > 1
let msg_db = 10*log10(mag(s_2_1)/mag(s_1_2))
let mag_db = msg_db + 10*log10(k - sqrt(k^2 - 1))
echo "mag_db = $&mag_db"
echo "msg_db = $&msg_db"
echo "k = $&k"
.endc
.end
