.subckt vband_trim_bank node c0 c1 c2 c3 vcc gnd

* UNIT SIZE
* Capacitor area and switch width both follow unit_scale, so the on-state Q and the
* on/off ratio hold when the bank is rescaled.
.param unit_scale = 1
.param cap_side = {1.80e-6 * sqrt(unit_scale)}
.param finger_w = {2.03e-6 * unit_scale}

* UNITS
* Bit k is 2^k identical units, written once with m = 2^k. Each unit is a 4.9 fF cap_cmim
* from the collector to its own floating node, a switch to ground and a 10 kohm bias resistor.
* The bias inverter holds an off unit's floating node at vcc and pulls it to ground when the
* unit is on, so no static current flows. The gate buffer and the bias inverter are driven
* from the bit in parallel. Bias and gate must not be chained through one inverter, because
* the bias resistors then load the gate driver's input and an on bit latches on.

* bit 0, 1 unit
xgate0 gate0 c0 vcc gnd sg13g2_buf_1 ; one 16 um gate, drive doubles with each bit
xbias0 bias0 c0 vcc gnd sg13g2_inv_1 ; one 10 kohm load, drive doubles with each bit
xcap0 node float0 cap_cmim w={cap_side} l={cap_side} m=1 ; 4.9 fF, a 2 fF step at 62.5 GHz
xswitch0 float0 gate0 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} m=1 ; on-state Q 9.7 or more at every corner, against 8
xrbias0 float0 bias0 gnd rppd w=0.5u l=20u b=0 m=1 ; off node at 90 % of vcc 1 ns after turn-off at ss_cold
cwfloat0 float0 gnd 0.3f m=1 ; wire-load estimate
cwgate0 gate0 gnd 2f ; wire-load estimate

* bit 1, 2 units
xgate1 gate1 c1 vcc gnd sg13g2_buf_2
xbias1 bias1 c1 vcc gnd sg13g2_inv_2
xcap1 node float1 cap_cmim w={cap_side} l={cap_side} m=2
xswitch1 float1 gate1 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} m=2
xrbias1 float1 bias1 gnd rppd w=0.5u l=20u b=0 m=2
cwfloat1 float1 gnd 0.3f m=2 ; wire-load estimate
cwgate1 gate1 gnd 4f ; wire-load estimate

* bit 2, 4 units
xgate2 gate2 c2 vcc gnd sg13g2_buf_4
xbias2 bias2 c2 vcc gnd sg13g2_inv_4
xcap2 node float2 cap_cmim w={cap_side} l={cap_side} m=4
xswitch2 float2 gate2 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} m=4
xrbias2 float2 bias2 gnd rppd w=0.5u l=20u b=0 m=4
cwfloat2 float2 gnd 0.3f m=4 ; wire-load estimate
cwgate2 gate2 gnd 8f ; wire-load estimate

* bit 3, 8 units
xgate3 gate3 c3 vcc gnd sg13g2_buf_8
xbias3 bias3 c3 vcc gnd sg13g2_inv_8
xcap3 node float3 cap_cmim w={cap_side} l={cap_side} m=8
xswitch3 float3 gate3 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} m=8
xrbias3 float3 bias3 gnd rppd w=0.5u l=20u b=0 m=8
cwfloat3 float3 gnd 0.3f m=8 ; wire-load estimate
cwgate3 gate3 gnd 16f ; wire-load estimate

cwnode node gnd 2f ; wire-load estimate

.ends vband_trim_bank
