.subckt vband_top rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe cmp vcc gnd
* Line lengths come from the wave-analysis sizing (make model), which reads the stage settings below.

* INPUT MATCH
xcin0 rf_in in1 gnd cap_rfcmim w=7u l=7u wfeed=5u                 ; series with stage 1's own coupler, sets the input L-match

* STAGES
xcell1 in1 c1 b1 bc1 c1 cc1 vb1 vcc gnd vband_gain_cell nx=6 cw=7u cl=7u rsl=0.5u   ; 25 ohm shunt, least Miller on the input match
xcell2 c1 c2 b2 bc2 c2 cc2 vb2 vcc gnd vband_gain_cell nx=6 cw=7u cl=7u rsl=1.67u    ; 63 ohm shunt
xcell3 c2 c3 b3 bc3 c3 cc3 vb3 vcc gnd vband_gain_cell nx=6 cw=7u cl=7u rsl=1.64u    ; 62 ohm shunt

* LINES
xlb1 b1 bc1 vband_line z0=80 len=146.5u eps=4.1 q=15
xlc1 c1 cc1 vband_line z0=80 len=261.7u eps=4.1 q=15
xlb2 b2 bc2 vband_line z0=80 len=94.3u eps=4.1 q=15
xlc2 c2 cc2 vband_line z0=80 len=141.3u eps=4.1 q=15
xlb3 b3 bc3 vband_line z0=80 len=102.5u eps=4.1 q=15
xlc3 c3 cc3 vband_line z0=80 len=65.4u eps=4.1 q=15

* TRIM BANKS
xtrim1 c1 t0 t1 t2 t3 vcc gnd vband_trim_bank
xtrim2 c2 t0 t1 t2 t3 vcc gnd vband_trim_bank
xtrim3 c3 t0 t1 t2 t3 vcc gnd vband_trim_bank

* OUTPUT
xcout c3 rf_out gnd cap_rfcmim w=10u l=10u wfeed=5u                ; DC block into the 50 ohm load
xbias ibias vb1 vb2 vb3 vcc gnd vband_bias

* PEAK DETECTION
xdet rf_out vdet vcc gnd vband_detector
xnow vdet vnow tnow tnowb vcc gnd vband_hold
xbest vdet vbest tbest tbestb vcc gnd vband_hold
xcmp vnow vbest strb cmpr vcc gnd vband_comparator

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
xbcm cmp cmpr vcc gnd sg13g2_buf_1
ct0 t0 gnd 5f                                                      ; wire-load estimate, code bus
ct1 t1 gnd 5f                                                      ; wire-load estimate, code bus
ct2 t2 gnd 5f                                                      ; wire-load estimate, code bus
ct3 t3 gnd 5f                                                      ; wire-load estimate, code bus
cvd vdet gnd 3f                                                    ; wire-load estimate, detector to holds
.ends vband_top
