vband_bias stage currents with three gain-cell DC paths

* SUPPLY AND REFERENCE
* Both ramp from zero, and the currents are read after 50 ns, about ten thermal time
* constants of npn13G2, so self-heating has settled without relying on the operating point.
vsupply vcc 0 pwl(0 0 1n {vdd})
vmeter vcc vccbias 0
iref ibias 0 pwl(0 0 1n 100u)
rnorton ibias 0 100k

xbias ibias vb1 vb2 vb3 vccbias 0 vband_bias

* GAIN-CELL DC PATHS
xrfeed1 vb1 b1 0 rppd w=1u l=3.6u b=0
xq1 c1 b1 0 0 npn13G2 Nx=6
rline1 vcc c1 3
xrfeed2 vb2 b2 0 rppd w=1u l=3.6u b=0
xq2 c2 b2 0 0 npn13G2 Nx=6
rline2 vcc c2 3
xrfeed3 vb3 b3 0 rppd w=1u l=3.6u b=0
xq3 c3 b3 0 0 npn13G2 Nx=6
rline3 vcc c3 3

.control
save vcc c1 c2 c3 vmeter#branch
tran 10p 60n

let ic1 = (v(vcc) - v(c1)) / 3
let ic2 = (v(vcc) - v(c2)) / 3
let ic3 = (v(vcc) - v(c3)) / 3
meas tran i1 avg ic1 from=50n to=60n
meas tran i2 avg ic2 from=50n to=60n
meas tran i3 avg ic3 from=50n to=60n
meas tran own avg i(vmeter) from=50n to=60n

let i1_ma = i1 * 1e3
let i2_ma = i2 * 1e3
let i3_ma = i3 * 1e3
let own_ma = own * 1e3

* The design's current law at the corner's own temperature: 6 mA * T / 300.15 K.
let kelvin = $temp + 273.15
let law_ma = 6 * kelvin / 300.15
let deviation = abs(i1_ma - law_ma)
if abs(i2_ma - law_ma) > deviation
  let deviation = abs(i2_ma - law_ma)
end
if abs(i3_ma - law_ma) > deviation
  let deviation = abs(i3_ma - law_ma)
end
let err_max_pct = deviation / law_ma * 100

echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "i3_ma = $&i3_ma"
echo "law_ma = $&law_ma"
echo "err_max_pct = $&err_max_pct"
echo "own_ma = $&own_ma"
.endc
.end
