.subckt vband_trim_bank node c0 c1 c2 c3 vcc gnd

* UNIT SIZE
* Capacitor area and switch width both follow unit_scale, so the on-state Q and the
* on/off ratio hold when the bank is rescaled.
.param unit_scale = 1
.param cap_side = {1.80e-6 * sqrt(unit_scale)}
.param finger_w = {2.03e-6 * unit_scale}

* UNITS
* Every unit has its own pair of inverters, so each bit is exactly 2^k identical units.
* gateb biases the off unit's floating node to vcc and pulls it to gnd when on, so no
* static current flows. A shared driver for a bit latches with its switches on once its
* bias resistors load it, so each unit drives its own.
* bit 0, the LSB unit
xinvbias1 gateb1 c0 vcc gnd sg13g2_inv_1 ; one bias resistor and one inverter input
xinvgate1 gate1 gateb1 vcc gnd sg13g2_inv_1 ; 16 um switch gate
xcap1 node float1 cap_cmim w={cap_side} l={cap_side} ; 4.9 fF, a 2 fF step at 62.5 GHz
xswitch1 float1 gate1 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias1 float1 gateb1 gnd rppd w=0.5u l=20u b=0 ; 10 kohm, off node at 90 % of vcc 1 ns after turn-off at ss_cold
cwfloat1 float1 gnd 0.3f ; wire-load estimate
* bit 1, 2 LSB units
xinvbias2 gateb2 c1 vcc gnd sg13g2_inv_1
xinvgate2 gate2 gateb2 vcc gnd sg13g2_inv_1
xcap2 node float2 cap_cmim w={cap_side} l={cap_side}
xswitch2 float2 gate2 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias2 float2 gateb2 gnd rppd w=0.5u l=20u b=0
cwfloat2 float2 gnd 0.3f ; wire-load estimate
xinvbias3 gateb3 c1 vcc gnd sg13g2_inv_1
xinvgate3 gate3 gateb3 vcc gnd sg13g2_inv_1
xcap3 node float3 cap_cmim w={cap_side} l={cap_side}
xswitch3 float3 gate3 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias3 float3 gateb3 gnd rppd w=0.5u l=20u b=0
cwfloat3 float3 gnd 0.3f ; wire-load estimate
* bit 2, 4 LSB units
xinvbias4 gateb4 c2 vcc gnd sg13g2_inv_1
xinvgate4 gate4 gateb4 vcc gnd sg13g2_inv_1
xcap4 node float4 cap_cmim w={cap_side} l={cap_side}
xswitch4 float4 gate4 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias4 float4 gateb4 gnd rppd w=0.5u l=20u b=0
cwfloat4 float4 gnd 0.3f ; wire-load estimate
xinvbias5 gateb5 c2 vcc gnd sg13g2_inv_1
xinvgate5 gate5 gateb5 vcc gnd sg13g2_inv_1
xcap5 node float5 cap_cmim w={cap_side} l={cap_side}
xswitch5 float5 gate5 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias5 float5 gateb5 gnd rppd w=0.5u l=20u b=0
cwfloat5 float5 gnd 0.3f ; wire-load estimate
xinvbias6 gateb6 c2 vcc gnd sg13g2_inv_1
xinvgate6 gate6 gateb6 vcc gnd sg13g2_inv_1
xcap6 node float6 cap_cmim w={cap_side} l={cap_side}
xswitch6 float6 gate6 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias6 float6 gateb6 gnd rppd w=0.5u l=20u b=0
cwfloat6 float6 gnd 0.3f ; wire-load estimate
xinvbias7 gateb7 c2 vcc gnd sg13g2_inv_1
xinvgate7 gate7 gateb7 vcc gnd sg13g2_inv_1
xcap7 node float7 cap_cmim w={cap_side} l={cap_side}
xswitch7 float7 gate7 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias7 float7 gateb7 gnd rppd w=0.5u l=20u b=0
cwfloat7 float7 gnd 0.3f ; wire-load estimate
* bit 3, 8 LSB units
xinvbias8 gateb8 c3 vcc gnd sg13g2_inv_1
xinvgate8 gate8 gateb8 vcc gnd sg13g2_inv_1
xcap8 node float8 cap_cmim w={cap_side} l={cap_side}
xswitch8 float8 gate8 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias8 float8 gateb8 gnd rppd w=0.5u l=20u b=0
cwfloat8 float8 gnd 0.3f ; wire-load estimate
xinvbias9 gateb9 c3 vcc gnd sg13g2_inv_1
xinvgate9 gate9 gateb9 vcc gnd sg13g2_inv_1
xcap9 node float9 cap_cmim w={cap_side} l={cap_side}
xswitch9 float9 gate9 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)}
xrbias9 float9 gateb9 gnd rppd w=0.5u l=20u b=0
cwfloat9 float9 gnd 0.3f ; wire-load estimate
xinvbias10 gateb10 c3 vcc gnd sg13g2_inv_1
xinvgate10 gate10 gateb10 vcc gnd sg13g2_inv_1
xcap10 node float10 cap_cmim w={cap_side} l={cap_side}
xswitch10 float10 gate10 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias10 float10 gateb10 gnd rppd w=0.5u l=20u b=0
cwfloat10 float10 gnd 0.3f ; wire-load estimate
xinvbias11 gateb11 c3 vcc gnd sg13g2_inv_1
xinvgate11 gate11 gateb11 vcc gnd sg13g2_inv_1
xcap11 node float11 cap_cmim w={cap_side} l={cap_side}
xswitch11 float11 gate11 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias11 float11 gateb11 gnd rppd w=0.5u l=20u b=0
cwfloat11 float11 gnd 0.3f ; wire-load estimate
xinvbias12 gateb12 c3 vcc gnd sg13g2_inv_1
xinvgate12 gate12 gateb12 vcc gnd sg13g2_inv_1
xcap12 node float12 cap_cmim w={cap_side} l={cap_side}
xswitch12 float12 gate12 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias12 float12 gateb12 gnd rppd w=0.5u l=20u b=0
cwfloat12 float12 gnd 0.3f ; wire-load estimate
xinvbias13 gateb13 c3 vcc gnd sg13g2_inv_1
xinvgate13 gate13 gateb13 vcc gnd sg13g2_inv_1
xcap13 node float13 cap_cmim w={cap_side} l={cap_side}
xswitch13 float13 gate13 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias13 float13 gateb13 gnd rppd w=0.5u l=20u b=0
cwfloat13 float13 gnd 0.3f ; wire-load estimate
xinvbias14 gateb14 c3 vcc gnd sg13g2_inv_1
xinvgate14 gate14 gateb14 vcc gnd sg13g2_inv_1
xcap14 node float14 cap_cmim w={cap_side} l={cap_side}
xswitch14 float14 gate14 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias14 float14 gateb14 gnd rppd w=0.5u l=20u b=0
cwfloat14 float14 gnd 0.3f ; wire-load estimate
xinvbias15 gateb15 c3 vcc gnd sg13g2_inv_1
xinvgate15 gate15 gateb15 vcc gnd sg13g2_inv_1
xcap15 node float15 cap_cmim w={cap_side} l={cap_side}
xswitch15 float15 gate15 gnd gnd sg13_lv_nmos w={8 * finger_w} l=0.13u ng=8 ad={4 * 0.38e-6 * finger_w} pd={8 * (finger_w + 0.38e-6)} as={(2 * 0.34e-6 + 3 * 0.38e-6) * finger_w} ps={4 * (finger_w + 0.34e-6) + 6 * (finger_w + 0.38e-6)} ; on-state Q 9.7 or more at every corner, against 8
xrbias15 float15 gateb15 gnd rppd w=0.5u l=20u b=0
cwfloat15 float15 gnd 0.3f ; wire-load estimate
cwnode node gnd 2f ; wire-load estimate

.ends vband_trim_bank
