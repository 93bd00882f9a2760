.subckt vband_trim_bank node gate0 gate1 gate2 gate3 bias0 bias1 bias2 bias3 gnd
* Bit k is 2^k unit capacitors on one floating node, one switch of 2^k times eight fingers
* and one bias resistor of 2^k times the unit width. The drivers are in vband_trim_drive.
* An off bit's floating node is held at vcc through its resistor, an on bit's at ground,
* so no static current flows.

* BIT 0, 1 UNIT
xcap0_0 node float0 cap_cmim w=1.8u l=1.8u                ; 4.9 fF, a 2 fF step at 62.5 GHz
xswitch0 float0 gate0 gnd gnd sg13_lv_nmos w=16.24u l=0.13u ng=8 ad=3.0856p pd=19.28u as=3.6946p ps=23.94u ; on-state Q 9.7 or more at every corner
xrbias0 float0 bias0 gnd rppd w=0.5u l=20u b=0 ; 10 kohm, off node at 90 % of vcc 1 ns after turn-off at ss_cold

* BIT 1, 2 UNITS
xcap1_0 node float1 cap_cmim w=1.8u l=1.8u
xcap1_1 node float1 cap_cmim w=1.8u l=1.8u
xswitch1 float1 gate1 gnd gnd sg13_lv_nmos w=32.48u l=0.13u ng=16 ad=6.1712p pd=38.56u as=6.7802p ps=43.22u
xrbias1 float1 bias1 gnd rppd w=1u l=20u b=0

* BIT 2, 4 UNITS
xcap2_0 node float2 cap_cmim w=1.8u l=1.8u
xcap2_1 node float2 cap_cmim w=1.8u l=1.8u
xcap2_2 node float2 cap_cmim w=1.8u l=1.8u
xcap2_3 node float2 cap_cmim w=1.8u l=1.8u
xswitch2 float2 gate2 gnd gnd sg13_lv_nmos w=64.96u l=0.13u ng=32 ad=12.3424p pd=77.12u as=12.9514p ps=81.78u
xrbias2 float2 bias2 gnd rppd w=2u l=20u b=0

* BIT 3, 8 UNITS
xcap3_0 node float3 cap_cmim w=1.8u l=1.8u
xcap3_1 node float3 cap_cmim w=1.8u l=1.8u
xcap3_2 node float3 cap_cmim w=1.8u l=1.8u
xcap3_3 node float3 cap_cmim w=1.8u l=1.8u
xcap3_4 node float3 cap_cmim w=1.8u l=1.8u
xcap3_5 node float3 cap_cmim w=1.8u l=1.8u
xcap3_6 node float3 cap_cmim w=1.8u l=1.8u
xcap3_7 node float3 cap_cmim w=1.8u l=1.8u
xswitch3 float3 gate3 gnd gnd sg13_lv_nmos w=129.92u l=0.13u ng=64 ad=24.6848p pd=154.24u as=25.2938p ps=158.90u
xrbias3 float3 bias3 gnd rppd w=4u l=20u b=0

.ends vband_trim_bank
