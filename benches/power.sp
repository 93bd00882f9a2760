vband power: supply current after reset, held state, from a transient
.include $ROOT/circuits/vband_top.sp

* SUPPLY AND REFERENCE
vsup vcc 0 {vdd}
iref ibias 0 100u
rref ibias 0 100k

* HELD STATE
* The clock is stopped after reset, so the logic's outputs rest at code 8 and trim 16 with every
* enable low. They reach the block through 100 ohm, as from the logic's bridges.
vc3 d3 0 {vdd}
rc0 code0 0 100
rc1 code1 0 100
rc2 code2 0 100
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

* PORTS
rsrc rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top

.control
set num_threads=1
save i(vsup) v(vcc)
tran 5p 8n 0 10p
meas tran supply_a avg i(vsup) from=6n to=8n
meas tran vcc_v avg v(vcc) from=6n to=8n
let power_mw = -1000*supply_a*vcc_v
let supply_ma = -1000*supply_a
echo "power_mw = $&power_mw"
echo "supply_ma = $&supply_ma"
.endc
.end
