.subckt vband_top rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc gnd
* Line lengths come from the wave-analysis sizing (make model), which reads the stage settings below.

* INPUT MATCH
xcin0 rf_in in1 gnd cap_rfcmim w=9u l=9u wfeed=5u                 ; series with stage 1's own coupler, sets the input L-match

* STAGES
xcell1 in1 c1 b1 bc1 cc1 vb1 gnd vband_gain_cell
xcell2 c1 c2 b2 bc2 cc2 vb2 gnd vband_gain_cell
xcell3 c2 c3 b3 bc3 cc3 vb3 gnd vband_gain_cell
rcv1 vcc cc1 0.5                                                   ; wire-load estimate, supply strap
rcv2 vcc cc2 0.5                                                   ; wire-load estimate, supply strap
rcv3 vcc cc3 0.5                                                   ; wire-load estimate, supply strap

* COLLECTOR SHUNTS
* Each loads its collector so the Miller feedback through Cbc leaves K well above 1. It sits
* across the line, hot end to cold end, so it carries no DC.
xrsh1 c1 cc1 gnd rppd w=8u l=0.94u b=0                             ; 39 ohm, least Miller on the input match with 8 dB of cell gain at tt
xrsh2 c2 cc2 gnd rppd w=8u l=1.24u b=0                             ; 49 ohm, takes more gain at ff than at ss
xrsh3 c3 cc3 gnd rppd w=8u l=1.44u b=0                             ; 55 ohm, likewise

* CORE TO LINE TAPS
cwb1 b1 gnd 1f                                                     ; wire-load estimate
cwc1 c1 gnd 2f                                                     ; wire-load estimate, line and shunt
cwb2 b2 gnd 1f                                                     ; wire-load estimate
cwc2 c2 gnd 2f                                                     ; wire-load estimate, line and shunt
cwb3 b3 gnd 1f                                                     ; wire-load estimate
cwc3 c3 gnd 2f                                                     ; wire-load estimate, line and shunt

* LINES
xlb1 b1 bc1 vband_line z0=80 len=130.0u eps=4.1 q=15
xlc1 c1 cc1 vband_line z0=80 len=57.2u eps=4.1 q=15
xlb2 b2 bc2 vband_line z0=80 len=84.0u eps=4.1 q=15
xlc2 c2 cc2 vband_line z0=80 len=76.7u eps=4.1 q=15
xlb3 b3 bc3 vband_line z0=80 len=117.2u eps=4.1 q=15
xlc3 c3 cc3 vband_line z0=80 len=53.4u eps=4.1 q=15

* TRIM BANKS
xtrim1 c1 g10 g11 g12 g13 s10 s11 s12 s13 gnd vband_trim_bank
xtrim2 c2 g20 g21 g22 g23 s20 s21 s22 s23 gnd vband_trim_bank
xtrim3 c3 g30 g31 g32 g33 s30 s31 s32 s33 gnd vband_trim_bank
xdrive1 t0 t1 t2 t3 g10 g11 g12 g13 s10 s11 s12 s13 vcc gnd vband_trim_drive
xdrive2 t0 t1 t2 t3 g20 g21 g22 g23 s20 s21 s22 s23 vcc gnd vband_trim_drive
xdrive3 t0 t1 t2 t3 g30 g31 g32 g33 s30 s31 s32 s33 vcc gnd vband_trim_drive

* OUTPUT
xcout c3 rf_out gnd cap_rfcmim w=10u l=10u wfeed=5u                ; DC block into the 50 ohm load
xbias ibias vb1 vb2 vb3 vcc gnd vband_bias

* PEAK DETECTION
xdet rf_out vdet vcc gnd vband_detector
xnow vdet vnow bnow tnow tnowb vcc gnd vband_hold
xbest vdet vbest bbest tbest tbestb vcc gnd vband_hold
* vdet falls as the output rises, so the best reading drives the comparator's positive input
* and cmp is high when the present code reads lower, that is better.
xcmp bbest bnow strb r0 r1 r2 r3 r4 cmpr vcc gnd vband_comparator

* LOGIC BUFFERS
* Every logic output reaches an analog input through a kit cell. buf_4 on the code bits,
* because each bit fans out to the gate and bias drivers of three banks.
xbc0 t0 code0 vcc gnd sg13g2_buf_4
xbc1 t1 code1 vcc gnd sg13g2_buf_4
xbc2 t2 code2 vcc gnd sg13g2_buf_4
xbc3 t3 code3 vcc gnd sg13g2_buf_4
xbtn tnow trk_now vcc gnd sg13g2_buf_1
xitn tnowb tnow vcc gnd sg13g2_inv_1
xbtb tbest trk_best vcc gnd sg13g2_buf_1
xitb tbestb tbest vcc gnd sg13g2_inv_1
xbst strb strobe vcc gnd sg13g2_buf_1
xbr0 r0 trim0 vcc gnd sg13g2_buf_1
xbr1 r1 trim1 vcc gnd sg13g2_buf_1
xbr2 r2 trim2 vcc gnd sg13g2_buf_1
xbr3 r3 trim3 vcc gnd sg13g2_buf_1
xbr4 r4 trim4 vcc gnd sg13g2_buf_1
xbcm cmp cmpr vcc gnd sg13g2_buf_1
ct0 t0 gnd 5f                                                      ; wire-load estimate, code bus
ct1 t1 gnd 5f                                                      ; wire-load estimate, code bus
ct2 t2 gnd 5f                                                      ; wire-load estimate, code bus
ct3 t3 gnd 5f                                                      ; wire-load estimate, code bus
cvd vdet gnd 3f                                                    ; wire-load estimate, detector to holds
.ends vband_top
