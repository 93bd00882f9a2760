.subckt vband_trim_drive code0 code1 code2 code3 gate0 gate1 gate2 gate3 bias0 bias1 bias2 bias3 vcc gnd
* Gate buffer and bias inverter are driven from the bit in parallel. Chaining the bias
* behind the gate driver lets the bias resistors load its input, and an on bit latches on.

* GATE BUFFERS
xgate0 gate0 code0 vcc gnd sg13g2_buf_1              ; one 24 um switch, drive doubles with each bit
xgate1 gate1 code1 vcc gnd sg13g2_buf_2
xgate2 gate2 code2 vcc gnd sg13g2_buf_4
xgate3 gate3 code3 vcc gnd sg13g2_buf_8
cwgate0 gate0 gnd 2f                                 ; wire-load estimate
cwgate1 gate1 gnd 4f                                 ; wire-load estimate
cwgate2 gate2 gnd 8f                                 ; wire-load estimate
cwgate3 gate3 gnd 16f                                ; wire-load estimate

* BIAS INVERTERS
xbias0 bias0 code0 vcc gnd sg13g2_inv_1              ; one 6.9 kohm load, drive doubles with each bit
xbias1 bias1 code1 vcc gnd sg13g2_inv_2
xbias2 bias2 code2 vcc gnd sg13g2_inv_4
xbias3 bias3 code3 vcc gnd sg13g2_inv_8
.ends vband_trim_drive
