.subckt vband_detector rfin vdet vcc gnd

* INPUT AND DETECTOR DEVICE
xcin rfin b1 cap_cmim w=7.3u l=7.3u                          ; 80 fF, large against the base so the tone reaches it unattenuated
xrb vb b1 gnd rppd w=0.5u l=19u b=0                           ; 10 kohm bias feed, well above the 25 ohm rf_out node
xq1 c1 b1 e1 gnd npn13G2 Nx=1                                 ; smallest device keeps the input capacitance low
xre e1 gnd gnd rppd w=1u l=0.77u b=0                          ; 200 ohm degeneration holds the average current nearly constant
xce e1 gnd cap_cmim w=8.2u l=8.2u                             ; 100 fF returns the tone at the emitter, 20 ps with xre

* BIAS REFERENCE
xrbias vcc vb gnd rppd w=0.5u l=7.7u b=0                       ; 4 kohm sets about 100 uA
xqb vb vb eb gnd npn13G2 Nx=1                                  ; matched to xq1
xreb eb gnd gnd rppd w=1u l=0.77u b=0                          ; matched to xre

* QUIESCENT CURRENT REPLICA
xrbr vb br gnd rppd w=0.5u l=19u b=0                           ; matched to xrb
xqr cr br er gnd npn13G2 Nx=1                                  ; copy of xq1 without the tone
xrer er gnd gnd rppd w=1u l=0.77u b=0                          ; matched to xre
xpr cr cr vcc vcc sg13_lv_pmos w=16u l=0.5u ng=8 as=1.9p ad=1.9p ps=22u pd=22u   ; replica diode
xpinj c3 cr vcc vcc sg13_lv_pmos w=14u l=0.5u ng=7 as=1.7p ad=1.7p ps=19u pd=19u   ; returns 0.875 of the quiescent current

* CASCODE
* The gate sits on vcc because a divider with a bypass capacitor recovers over nanoseconds after each step.
xmc c3 vcc c1 gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=3.5p ad=3.5p ps=36u pd=36u   ; wide for a low source impedance
xccas c1 gnd cap_cmim w=5.2u l=5.2u                            ; 40 fF takes the tone current off the output

* OUTPUT NODE
xrc vcc c3 gnd rppd w=0.5u l=23u b=0                           ; 12 kohm sets the slope
xpd c3 c3 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; compresses the top of the range
cw3 c3 gnd 3f                                                  ; wire-load estimate

* FOLLOWER AND FILTER
xmsf vcc c3 s1 gnd sg13_lv_nmos w=16u l=0.13u ng=8 as=3.5p ad=3.5p ps=36u pd=36u       ; wide for a small level shift
xrsf s1 gnd gnd rppd w=0.5u l=3.85u b=0                         ; 2 kohm follower load
xr2 s1 vdet gnd rppd w=1u l=1u b=0                              ; 260 ohm
xc2 vdet gnd cap_cmim w=8.2u l=8.2u                             ; 100 fF
.ends
