.subckt vband_gain_cell in out bline bcold cline ccold vb vcc gnd nx=6 cw=7u cl=7u rsl=1.6u
* nx, the coupler size (cw, cl) and the collector shunt length rsl differ by stage

* INPUT COUPLER
xcin in bline gnd cap_rfcmim w={cw} l={cl} wfeed=5u  ; DC block and interstage coupling, value set by the stage

* DEVICE
xq out bline gnd gnd npn13G2 Nx={nx}                ; 6 mA at 1 mA per Nx, near the fT knee with headroom at ss
cbw bline gnd 2f                                     ; wire-load estimate, base strap
ccw out gnd 3f                                       ; wire-load estimate, collector strap
rct out cline 0.3                                    ; wire-load estimate, collector strap to line tap

* COLLECTOR SHUNT
* Loads the collector to about 60 ohm so the Miller feedback through Cbc leaves K well above 1.
* It sits across the line, hot end to cold end, so it carries no DC.
xrsh cline ccold gnd rppd w=8u l={rsl} b=0           ; 8.8 + 32.4 ohm per um of length

* BASE COLD END
xrbf vb bcold gnd rppd w=1u l=3.6u b=0               ; 1 kohm base feed, ballast matched on the bias side
xcbb bcold gnd cap_cmim w=36u l=36u                  ; 1.9 pF, 1.3 ohm at 62.5 GHz so the line sees a short
xrbd bcold bdamp gnd rppd w=4u l=0.6u b=0            ; 40 ohm damping against the bypass resonance below band
xcbd bdamp gnd cap_cmim w=50u l=50u                  ; 3.8 pF damping capacitor

* COLLECTOR COLD END
rcv vcc ccold 0.5                                    ; wire-load estimate, supply strap
xccb ccold gnd cap_cmim w=36u l=36u                  ; 1.9 pF, 1.3 ohm at 62.5 GHz so the line sees a short
xrcd ccold cdamp gnd rppd w=4u l=0.6u b=0            ; 40 ohm damping against the bypass resonance below band
xccd cdamp gnd cap_cmim w=50u l=50u                  ; 3.8 pF damping capacitor
.ends vband_gain_cell
