.subckt vband_bias ibias vb1 vb2 vb3 vcc gnd

* PRE-MIRROR
* The input drain sits 0.26 V above its gate so that both devices see a similar Vsd.
xmin din ibias vcc vcc sg13_lv_pmos w=40u l=1u ng=5 as=8.8e-12 ad=8.8e-12 ps=5.02e-05 pd=5.02e-05 ; 100 uA near weak inversion
xrshift din ibias gnd rppd w=1u l=10u b=0 ; 2.6 kohm, keeps xmin saturated at ff_hot
xmout ref ibias vcc vcc sg13_lv_pmos w=328u l=1u ng=41 as=6.352e-11 ad=6.352e-11 ps=3.5188e-04 pd=3.5188e-04 ; saturated with 0.2 V at ss_cold
cwin din gnd 5f ; wire-load estimate
cwgate ibias gnd 10f ; wire-load estimate

* REFERENCE
* The ratio is 41:5 rather than 50:5 because the RF device, at Vce near vcc, runs hotter
* than the diode. The reference therefore sits about 15 % below the RF current density.
xq0 ref bref gnd gnd npn13G2 Nx=1 ; one sixth of the Nx=6 RF device
xrballast ref bref gnd rppd w=1u l=60u b=0 ; 15.5 kohm, cancels the three stages' base current
cwref ref gnd 10f ; wire-load estimate
cwbase bref gnd 3f ; wire-load estimate

* OUTPUTS
xrout1 ref vb1 gnd rppd w=1u l=1.8u b=0 ; 0.5 kohm, keeps the three ports apart
xrout2 ref vb2 gnd rppd w=1u l=1.8u b=0
xrout3 ref vb3 gnd rppd w=1u l=1.8u b=0

.ends vband_bias
