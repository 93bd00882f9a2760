.subckt vband_detector rfin vdet vcc gnd

* INPUT AND DETECTOR DEVICE
xcin rfin b1 cap_cmim w=7.3u l=7.3u                          ; 80 fF, large against the base so the tone reaches it
xrb vb b1 gnd rppd w=0.5u l=3.85u b=0                         ; 2 kohm, low so the base-current tail after a step dies in 0.2 ns
xq1 c1 b1 e1 gnd npn13G2 Nx=2                                 ; Nx=2 halves the self-heating of Nx=1 for little extra input load
xre e1 gnd gnd rppd w=1u l=0.58u b=0                          ; 150 ohm, sets the detected current against the current budget
xce e1 gnd cap_cmim w=10u l=10u                               ; 150 fF returns the tone at the emitter

* BIAS REFERENCE
xrbias vcc vb gnd rppd w=0.5u l=11.5u b=0                      ; 6 kohm, about 65 uA
xqb vb vb eb gnd npn13G2 Nx=1                                  ; half of xq1 at the same density
xreb eb gnd gnd rppd w=0.5u l=0.58u b=0                        ; 300 ohm, twice xre

* QUIESCENT CURRENT REPLICA
xrbr vb br gnd rppd w=0.5u l=7.7u b=0                          ; twice xrb
xqr cr br er gnd npn13G2 Nx=1                                  ; half of xq1 without the tone
xrer er gnd gnd rppd w=0.5u l=0.58u b=0                        ; twice xre
xpr cr cr vcc vcc sg13_lv_pmos w=8u l=0.26u ng=4 as=1.4p ad=1.4p ps=12u pd=12u
* The replica current is returned at the cascode source, not at c3, so its drain capacitance stays off the slow node.
xpinj c1 cr vcc vcc sg13_lv_pmos w=12u l=0.26u ng=4 as=1.2p ad=1.2p ps=10u pd=10u   ; 1.5 times the replica, 0.75 of the quiescent current

* CASCODE
xmc c3 vcc c1 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.35p ps=6u pd=3u   ; small drain on c3
xccas c1 gnd cap_cmim w=3.7u l=3.7u                            ; 20 fF takes the tone current off the cascode

* OUTPUT NODE
xrc vcc c3 gnd rppd w=0.5u l=9.6u b=0                          ; 5 kohm, first output pole with the node's own 15 fF
xpd c3 c3 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u   ; compresses the top of the range
cw3 c3 gnd 3f                                                  ; wire-load estimate

* FILTER
xr1 c3 f1 gnd rppd w=0.5u l=15.4u b=0                          ; 8 kohm, well above xrc so the two poles stay apart
xc1 f1 gnd cap_cmim w=2.25u l=2.25u                            ; 7.5 fF, second pole about 60 ps with half the load on c3

* FOLLOWER
* The filter sits ahead of the follower, so the holds share charge with a low-impedance node and vdet slews on a few fF.
xmsf vcc f1 vdet gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=0.7p ad=0.35p ps=6u pd=3u
xmsk vdet nb gnd gnd sg13_lv_nmos w=5u l=0.5u ng=2 as=0.7p ad=0.35p ps=6u pd=3u      ; active pull-down, keeps its current at low vdet
xpnb nb cr vcc vcc sg13_lv_pmos w=2.5u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u ; about 20 uA from the replica
xmnb nb nb gnd gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
xcnb nb gnd cap_cmim w=14u l=14u                               ; 300 fF holds nb against the kick through xmsk
cwd vdet gnd 3f                                                ; wire-load estimate
.ends
