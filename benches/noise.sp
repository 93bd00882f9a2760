vband noise: trim search at 62.5 GHz, then .noise at the best code, NF referred to 290 K
.include $ROOT/circuits/vband_top.sp
.param code=8

* SUPPLY, REFERENCE AND HELD CODE
.include $ROOT/benches/held_code.inc

* PORTS
* Source and load resistors are noiseless, so the output noise is the block's own and
* the source's 4kT0R at 290 K is added by hand whatever the corner temperature.
vin src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0
rload rf_out 0 50 noisy=0
xdut rf_in rf_out ibias code0 code1 code2 code3 trk_now trk_best strobe trim0 trim1 trim2 trim3 trim4 cmp vcc 0 vband_top

.control
set num_threads=1
.include $ROOT/benches/code_search.inc
alterparam code = $&best
reset
noise v(rf_out) vin lin 1 62.5e9 62.5e9
setplot noise1
let source = 4*1.380649e-23*290*50
* ngspice gives the spectra as densities in V per root Hz
let nf_db = 10*log10(1 + inoise_spectrum^2/source)
echo "nf_db = $&nf_db"
echo "code = $&const.best"
.endc
.end
