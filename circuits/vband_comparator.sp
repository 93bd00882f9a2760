.subckt vband_comparator inp inn strobe cmp vcc gnd

* STROBE DELAY
* Three inverters hold off the evaluation by some tens of ps, so the now hold, which opens on the same clock edge, is off before kickback arrives.
xms1n s1 strobe gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1p s1 strobe vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2n s2 s1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2p s2 s1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn strobeb s2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp strobeb s2 vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STRONGARM LATCH
* PMOS inputs because vdet runs from about 0 to 0.4 V. The inn device is 12 % narrower, which sets the threshold of about 6 mV at tt in the comparator testbench. A wider inn device lowered the threshold there, so check its sign before resizing.
xmt tail strobeb vcc vcc sg13_lv_pmos w=8u l=0.13u ng=4 as=1.8p ad=1.8p ps=18u pd=18u
xmip dp inp tail vcc sg13_lv_pmos w=12u l=0.5u ng=4 as=1.4p ad=1.4p ps=16u pd=16u          ; 6 um2 for a 3-sigma offset under 4 mV
xmin dn inn tail vcc sg13_lv_pmos w=10.5u l=0.5u ng=4 as=1.2p ad=1.2p ps=14u pd=14u      ; threshold imbalance
xmlp outp outn dp vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xmln outn outp dn vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xmnp outp outn gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnn outn outp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RESET
xmrp outp strobeb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn outn strobeb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrdp dp strobeb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrdn dn strobeb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The tail is discharged too, so every reset returns the input pair to one state and the kickback charge on the holds comes back.
xmrt tail strobeb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwp outp gnd 1f                                               ; wire-load estimate
cwn outn gnd 1f                                               ; wire-load estimate

* SR LATCH
* Both latch outputs rest low during reset, which is the hold state of a NOR latch.
xmq1p q1 outn vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2p cmp qb q1 vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1n cmp outn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq2n cmp qb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1p b1 outp vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2p qb cmp b1 vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1n qb outp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2n qb cmp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
