.subckt vband_trim_bank node gate0 gate1 gate2 gate3 bias0 bias1 bias2 bias3 gnd
* Bit k is 2^k unit capacitors on one floating node, one switch of 2^k times eight fingers
* and one bias resistor of 2^k times the unit width. The drivers are in vband_trim_drive.
* An off bit's floating node is held at vcc through its resistor, an on bit's at ground,
* so no static current flows.

* BIT 0, 1 UNIT
xcap0_0 node float0 cap_cmim w=2.205u l=2.205u            ; 7.3 fF, a 3.2 fF step at 62.5 GHz
xswitch0 float0 gate0 gnd gnd sg13_lv_nmos w=24.36u l=0.13u ng=8 ad=4.6284p pd=27.4u as=5.5419p ps=34.09u ; scaled with the unit, on-state Q 9.8 or more at every corner
xrbias0 float0 bias0 gnd rppd w=0.75u l=20u b=0 ; 6.9 kohm for the larger junction, so the off node is at 90 % of vcc 1 ns after turn-off at ss_cold

* BIT 1, 2 UNITS
xcap1_0 node float1 cap_cmim w=2.205u l=2.205u
xcap1_1 node float1 cap_cmim w=2.205u l=2.205u
xswitch1 float1 gate1 gnd gnd sg13_lv_nmos w=48.72u l=0.13u ng=16 ad=9.2568p pd=54.8u as=10.1703p ps=61.49u
xrbias1 float1 bias1 gnd rppd w=1.5u l=20u b=0

* BIT 2, 4 UNITS
xcap2_0 node float2 cap_cmim w=2.205u l=2.205u
xcap2_1 node float2 cap_cmim w=2.205u l=2.205u
xcap2_2 node float2 cap_cmim w=2.205u l=2.205u
xcap2_3 node float2 cap_cmim w=2.205u l=2.205u
xswitch2 float2 gate2 gnd gnd sg13_lv_nmos w=97.44u l=0.13u ng=32 ad=18.5136p pd=109.6u as=19.4271p ps=116.29u
xrbias2 float2 bias2 gnd rppd w=3u l=20u b=0

* BIT 3, 8 UNITS
xcap3_0 node float3 cap_cmim w=2.205u l=2.205u
xcap3_1 node float3 cap_cmim w=2.205u l=2.205u
xcap3_2 node float3 cap_cmim w=2.205u l=2.205u
xcap3_3 node float3 cap_cmim w=2.205u l=2.205u
xcap3_4 node float3 cap_cmim w=2.205u l=2.205u
xcap3_5 node float3 cap_cmim w=2.205u l=2.205u
xcap3_6 node float3 cap_cmim w=2.205u l=2.205u
xcap3_7 node float3 cap_cmim w=2.205u l=2.205u
xswitch3 float3 gate3 gnd gnd sg13_lv_nmos w=194.88u l=0.13u ng=64 ad=37.0272p pd=219.2u as=37.9407p ps=225.89u
xrbias3 float3 bias3 gnd rppd w=6u l=20u b=0

.ends vband_trim_bank
