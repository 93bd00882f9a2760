* SUPPLY AND REFERENCE
vsup vcc 0 {vdd}
iref ibias 0 100u
rref ibias 0 100k

* HELD CODE AND CONTROL INPUTS
* Levels from sources through 100 ohm, as the logic's outputs sit between edges.
vc0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rc0 d0 code0 100
rc1 d1 code1 100
rc2 d2 code2 100
rc3 d3 code3 100
rtn trk_now 0 100
rtb trk_best 0 100
rst strobe 0 100
rtr0 trim0 0 100
rtr1 trim1 0 100
rtr2 trim2 0 100
rtr3 trim3 0 100
vtr4 d4 0 {vdd}
rtr4 d4 trim4 100
ccmp cmp 0 2f
