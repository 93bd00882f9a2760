.subckt vband_hold vin vheld vout trk trkb vcc gnd

* SWITCH
* An NMOS switch alone, because vdet stays below 0.45 V where a PMOS would never conduct and
* only added its own charge and a later edge. At 1 um the closing transient has passed before
* the latch fires.
xmn vin trk vheld gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn vheld trkb vheld gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD CAPACITOR
xch vheld gnd cap_cmim w=4.5u l=4.5u                          ; 30 fF
cw vheld gnd 2f                                               ; wire-load estimate

* FOLLOWER
* The follower sits in its own n-well tied to vout. Its load is a resistor and not a mirror,
* because a mirror gate kicked through its drain capacitance recovered over nanoseconds and
* carried the previous sample into the next decision.
xmf gnd vheld vout vout sg13_lv_pmos w=8u l=0.3u ng=2 as=0.8p ad=0.8p ps=10u pd=10u
xrf vcc vout gnd rppd w=1u l=22u b=0                          ; 6 kohm
cwo vout gnd 3f                                               ; wire-load estimate
.ends
