.subckt vband_bias ibias vb1 vb2 vb3 vcc gnd

* PRE-MIRROR
* A cascode with its gate at ground sits in the diode's drain. It holds din one PMOS Vsg above
* ground (0.85 to 0.91 V), 0.04 to 0.22 V above the Vbe on the output's drain, so both devices
* see a Vsd that follows vcc alike.
xmin din ibias vcc vcc sg13_lv_pmos w=40u l=1u ng=5 as=8.8e-12 ad=8.8e-12 ps=5.02e-05 pd=5.02e-05 ; 100 uA near weak inversion
xmcin ibias gnd din vcc sg13_lv_pmos w=16u l=1u ng=2 as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05 ; Vsg of 0.85 to 0.91 V at 100 uA, near xmcell's drain voltage
xmcell wa ibias vcc vcc sg13_lv_pmos w=120u l=1u ng=15 as=2.4e-11 ad=2.4e-11 ps=1.34e-04 pd=1.34e-04 ; 3:1, 320 uA covers xra's share and xqa's
cwin din gnd 5f ; wire-load estimate
cwgate ibias gnd 10f ; wire-load estimate

* PTAT CELL
* xqb's current I2 solves I2 * R = Vt * ln(N * I1 / I2), with N = 10/4, R = xrw and I1 what
* xra leaves for xqa. xra takes Vbe/R from the input, so I1 grows as Vbe falls with
* temperature, which steepens I2 to the law. xra and xrw are both rppd: a high sheet
* resistance lowers I2 through xrw and raises it through xra, and the two cancel to first order.
xqa wa wa gnd gnd npn13G2 Nx=4 ; 150 uA, a 25th of the RF density, where Vbe falls faster with T
xra wa gnd gnd rppd w=1u l=17.3u b=0 ; 4.5 kohm, takes 170 uA at tt, 1.1 times what xqa keeps
xqb wp wa we gnd npn13G2 Nx=10 ; 2.5 times xqa, 130 uA at tt with 29 mV on xrw
xrw we gnd gnd rppd w=4u l=3.08u b=0 ; 217 ohm, wide so that the contacts carry under a tenth
cwa wa gnd 5f ; wire-load estimate
cwe we gnd 3f ; wire-load estimate

* PTAT MIRROR
* The cascode with its gate at ground holds dp near vref, so xmp matches xmout's Vsd (0.21 V at
* ss_cold, 0.43 V at ff_hot) within 0.12 V at every corner.
xmp dp wp vcc vcc sg13_lv_pmos w=56u l=1u ng=7 as=1.184e-11 ad=1.184e-11 ps=6.696e-05 pd=6.696e-05 ; fingers as xmout's, 130 uA
xmcp wp gnd dp vcc sg13_lv_pmos w=24u l=1u ng=3 as=5.76e-12 ad=5.76e-12 ps=3.344e-05 pd=3.344e-05 ; Vsg of 0.81 to 0.90 V at 110 to 160 uA, near the reference's Vbe
xmout ref wp vcc vcc sg13_lv_pmos w=328u l=1u ng=41 as=6.352e-11 ad=6.352e-11 ps=3.5188e-04 pd=3.5188e-04 ; 41:7, saturated with 0.2 V at ss_cold
cwp wp gnd 10f ; wire-load estimate
cwdp dp gnd 3f ; wire-load estimate

* REFERENCE
* The stages run at 7.9 times the reference current rather than 6 because the RF device, at
* Vce near vcc, runs hotter than the diode, and because the ballast over-compensates the base
* current: where beta is low (slow HBT, hot) the stages gain a few percent, which balances the
* spread of the cell and the mirrors.
xq0 ref bref gnd gnd npn13G2 Nx=1 ; one sixth of the Nx=6 RF device
xrballast ref bref gnd rppd w=1u l=97.1u b=0 ; 25.2 kohm, sized with xra and xrw for the least error over the corners
cwref ref gnd 10f ; wire-load estimate
cwbase bref gnd 3f ; wire-load estimate

* OUTPUTS
xrout1 ref vb1 gnd rppd w=1u l=1.8u b=0 ; 0.5 kohm, keeps the three ports apart
xrout2 ref vb2 gnd rppd w=1u l=1.8u b=0
xrout3 ref vb3 gnd rppd w=1u l=1.8u b=0

.ends vband_bias
