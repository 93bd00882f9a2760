.subckt vband_gain_cell in out bline bcold ccold vb gnd
* One cell serves all three stages, so it has no parameters. The stage's collector shunt
* sits outside, across its collector line. vcc arrives at ccold.

* INPUT COUPLER
xcin in bline gnd cap_rfcmim w=7u l=7u wfeed=5u      ; about 80 fF, keeps the stage tanks apart

* DEVICE
xq out bline gnd gnd npn13G2 Nx=6                    ; 6 mA at 1 mA per Nx, near the fT knee with headroom at ss

* BASE COLD END
xrbf vb bcold gnd rppd w=1u l=3.6u b=0               ; 1 kohm base feed, ballast matched on the bias side
xcbb bcold gnd cap_cmim w=36u l=36u                  ; 1.9 pF, 1.3 ohm at 62.5 GHz so the line sees a short
xrbd bcold bdamp gnd rppd w=4u l=0.6u b=0            ; 40 ohm damping against the bypass resonance below band
xcbd bdamp gnd cap_cmim w=50u l=50u                  ; 3.8 pF damping capacitor

* COLLECTOR COLD END
xccb ccold gnd cap_cmim w=36u l=36u                  ; 1.9 pF, 1.3 ohm at 62.5 GHz so the line sees a short
xrcd ccold cdamp gnd rppd w=4u l=0.6u b=0            ; 40 ohm damping against the bypass resonance below band
xccd cdamp gnd cap_cmim w=50u l=50u                  ; 3.8 pF damping capacitor
.ends vband_gain_cell
