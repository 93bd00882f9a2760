.subckt vband_hold vin vheld trk trkb vcc gnd

* SWITCH
xmn vin trk vheld gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u   ; carries the track, vdet sits low
xmp vin trkb vheld vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u

* CHARGE CANCELLATION
* Half-size dummies with source and drain shorted take back the half of the channel charge that the switch dumps on vheld.
xdn vheld trkb vheld gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdp vheld trk vheld vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* HOLD CAPACITOR
xch vheld gnd cap_cmim w=4.5u l=4.5u                          ; 30 fF, small beside vdet so a 0.3 V step tracks in 0.5 ns
cw vheld gnd 2f                                               ; wire-load estimate
.ends
