.subckt vband_hold vin vheld vout trk trkb vcc gnd

* SWITCH
xmn vin trk vheld gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn vheld trkb vheld gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD CAPACITOR
xch vheld gnd cap_cmim w=4.5u l=4.5u                          ; 30 fF
cw vheld gnd 2f                                               ; wire-load estimate

* FOLLOWER
xmf gnd vheld vout vout sg13_lv_pmos w=8u l=0.3u ng=2 as=0.8p ad=0.8p ps=10u pd=10u
xrf vcc vout gnd rppd w=1u l=42u b=0
cwo vout gnd 3f                                               ; wire-load estimate
.ends
