.subckt vband_comparator inp inn strobe trim0 trim1 trim2 trim3 trim4 cmp vcc gnd

* BIAS
xrr vcc nb gnd rhigh w=0.5u l=40u b=0
xmnb nb nb gnd gnd sg13_lv_nmos w=2u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcnb nb gnd cap_cmim w=5u l=5u

* PREAMPLIFIER
* A static stage between the hold buffers and the latch, so the latch's turn-on charge lands on a 10 kohm node and not on the buffers.
xmt0 pt nb gnd gnd sg13_lv_nmos w=16u l=1u ng=8 as=1.6p ad=1.6p ps=20u pd=20u
xmp1 a1 inp pt gnd sg13_lv_nmos w=16u l=0.4u ng=4 as=2p ad=2p ps=24u pd=24u
xmp2 a2 inn pt gnd sg13_lv_nmos w=16u l=0.4u ng=4 as=2p ad=2p ps=24u pd=24u
xrl1 vcc a1 gnd rppd w=1u l=38u b=0                        ; 10 kohm
xrl2 vcc a2 gnd rppd w=1u l=38u b=0

* OFFSET TRIM
* Binary current sinks on a2 raise the threshold. The 15 fixed units on a1 put the search's crossing
* near mid-range, and the unused copies keep the node loads equal. Every bit is built from the same
* 0.5 um finger so that the bit weights follow the finger count despite the narrow-width effect.
xt0 ts0 nb gnd gnd sg13_lv_nmos w=0.5u l=5.2u ng=1 as=0.1p ad=0.1p ps=1.5u pd=1.5u
xt1 ts1 nb gnd gnd sg13_lv_nmos w=1u l=5.2u ng=2 as=0.2p ad=0.2p ps=3u pd=3u
xt2 ts2 nb gnd gnd sg13_lv_nmos w=2u l=5.2u ng=4 as=0.4p ad=0.4p ps=6u pd=6u
xt3 ts3 nb gnd gnd sg13_lv_nmos w=4u l=5.2u ng=8 as=0.8p ad=0.8p ps=12u pd=12u
xt4 ts4 nb gnd gnd sg13_lv_nmos w=8u l=5.2u ng=16 as=1.6p ad=1.6p ps=24u pd=24u
xs0 a2 trim0 ts0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xs1 a2 trim1 ts1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xs2 a2 trim2 ts2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
xs3 a2 trim3 ts3 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.4p ad=0.4p ps=3.1u pd=3.1u
xs4 a2 trim4 ts4 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.4p ad=0.4p ps=5u pd=5u
xu0 us0 nb gnd gnd sg13_lv_nmos w=0.5u l=5.2u ng=1 as=0.1p ad=0.1p ps=1.5u pd=1.5u
xu1 us1 nb gnd gnd sg13_lv_nmos w=1u l=5.2u ng=2 as=0.2p ad=0.2p ps=3u pd=3u
xu2 us2 nb gnd gnd sg13_lv_nmos w=2u l=5.2u ng=4 as=0.4p ad=0.4p ps=6u pd=6u
xu3 us3 nb gnd gnd sg13_lv_nmos w=4u l=5.2u ng=8 as=0.8p ad=0.8p ps=12u pd=12u
xu4 us4 nb gnd gnd sg13_lv_nmos w=8u l=5.2u ng=16 as=1.6p ad=1.6p ps=24u pd=24u
xv0 a1 vcc us0 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xv1 a1 vcc us1 gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
xv2 a1 vcc us2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
xv3 a1 vcc us3 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.4p ad=0.4p ps=3.1u pd=3.1u
xv4 a1 gnd us4 gnd sg13_lv_nmos w=4u l=0.13u ng=2 as=0.4p ad=0.4p ps=5u pd=5u

* STRONGARM LATCH
* The strobe drives the tail and the resets directly. With the 1 um hold switch the threshold in
* the comparator bench moved by under 0.9 mV when the now hold closed 0.5 ns before the strobe
* instead of on its edge, so the delay inverters of the first cut were dropped.
xmt tail strobe gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2 as=1.2p ad=1.2p ps=13u pd=13u
xm1 x1 a2 tail gnd sg13_lv_nmos w=4u l=0.2u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xm2 x2 a1 tail gnd sg13_lv_nmos w=4u l=0.2u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xm3 outm outp x1 gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=0.6p ad=0.6p ps=7u pd=7u
xm4 outp outm x2 gnd sg13_lv_nmos w=3u l=0.13u ng=2 as=0.6p ad=0.6p ps=7u pd=7u
xm5 outm outp vcc vcc sg13_lv_pmos w=3u l=0.13u ng=2 as=0.6p ad=0.6p ps=7u pd=7u
xm6 outp outm vcc vcc sg13_lv_pmos w=3u l=0.13u ng=2 as=0.6p ad=0.6p ps=7u pd=7u

* RESET
xmr1 outm strobe vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2 outp strobe vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3 x1 strobe vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4 x2 strobe vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw1 outm gnd 1f                                               ; wire-load estimate
cw2 outp gnd 1f                                               ; wire-load estimate

* OUTPUT INVERTERS
* Equal loads on outm and outp whatever the SR latch holds. With the latch gates on them directly, the last verdict moved the threshold by about 3 mV.
xim1n im outm gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xim1p im outm vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xip1n ip outp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xip1p ip outp vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SR LATCH
* NOR latch, which holds while both inverter outputs rest low during reset.
xq1n cmp ip gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq2n cmp cmpb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq1p q1 ip vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xq2p cmp cmpb q1 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xb1n cmpb im gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2n cmpb cmp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1p b1 im vcc vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
xb2p cmpb cmp b1 vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=0.8p ad=0.8p ps=9u pd=9u
.ends
