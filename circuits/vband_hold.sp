.subckt vband_hold vin vheld vout trk trkb vcc gnd

* SWITCH
xmn vin trk vheld gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u   ; carries the track, vdet sits low
xmp vin trkb vheld vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u

* CHARGE CANCELLATION
* Half-size dummies with source and drain shorted take back the half of the channel charge that the switch dumps on vheld.
xdn vheld trkb vheld gnd sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.5p ad=0.5p ps=3.68u pd=3.68u
xdp vheld trk vheld vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HOLD CAPACITOR
xch vheld gnd cap_cmim w=4.5u l=4.5u                          ; 30 fF
cw vheld gnd 2f                                               ; wire-load estimate

* FOLLOWER
* The follower sits in its own n-well tied to vout, which keeps the level shift small enough for the current source to stay in saturation at 0.45 V and 1.14 V.
xmf gnd vheld vout vout sg13_lv_pmos w=8u l=0.3u ng=2 as=0.8p ad=0.8p ps=10u pd=10u
xms vout pb vcc vcc sg13_lv_pmos w=16u l=1u ng=4 as=1.5p ad=1.5p ps=20u pd=20u
cwo vout gnd 3f                                               ; wire-load estimate

* CURRENT SOURCE BIAS
xmb pb pb vcc vcc sg13_lv_pmos w=4u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb pb gnd gnd rhigh w=0.5u l=24u b=0
xcb pb vcc cap_cmim w=5u l=5u
.ends
