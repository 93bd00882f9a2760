# puck-vband

puck-vband is a 59 to 66 GHz receive gain block for the IHP SG13G2 front end of a 60 GHz point-to-point link. Three npn13G2 common-emitter cells are chained, each matched by a shorted shunt line at its base and at its collector. The line lengths come from the transmission-line wave analysis of "Wave Analysis for Inductively Matched Millimeter Wave Amplifier Design" (section 2, Eqs. 14 and 15, checked against the full-wave Eqs. 5 and 7), because lumped sizing misplaces the longer lines. A 4-bit cap_cmim bank on each collector absorbs process spread. At start-up a peak search sets the code: a 62.5 GHz bench tone is amplified, a square-law detector reads the output, and a StrongARM comparator between two track/holds decides whether the present code beats the best so far. The search logic is synthesisable SystemVerilog.

This is the first cut. Every block is on transistors and the calibration runs at the typical corner, but the corners, mismatch, the model's agreement row, the logic's flow and the layout are still open (see Status).

## Block diagram

```
            ibias                                   clk rst_n cal_start
              |                                            |
         [vband_bias]--vb1,vb2,vb3                    [vband_cal] (SystemVerilog)
                                                      |     |       |       |
 rf_in --C--[cell1]--C--[cell2]--C--[cell3]--C-- rf_out  code  trk_now  trk_best  strobe, cal_done
            |b    |c    |b    |c    |b    |c      |
          line  line  line  line  line  line  [vband_detector]--vdet--+--[vband_hold now ]--vnow --+
                 |           |           |                           |                           [vband_comparator]--cmp
             [trim1]     [trim2]     [trim3] <--code[3:0]             +--[vband_hold best]--vbest--+
```

RESULTS_TABLE

## Using it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are installed by the make targets from `requirements.txt`.

| command | what it does |
|---|---|
| `make cal` | the peak search with the logic acting on the transistor circuit, then the tone gain (tt; `CORNER=ff` and the others work too) |
| `make test` | model tests, the logic testbench, then `signoff run` on `signoff/vband.toml` |
| `make bench CORNER=ss` | S-parameter, stability and noise benches at one corner |
| `make model` | extracts the cells at a corner, sizes the lines and writes `doc/lumped_vs_wave.png` |
| `make tables` | gm/IC and fT tables of npn13G2 and sg13_lv_nmos into `benches/tables/` |

An unknown corner stops with a message that lists the corners (tt, ss, ff, ss_cold, ff_hot). The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | 50 ohm RF input, AC-coupled |
| rf_out | output | 50 ohm RF output, AC-coupled |
| vcc, gnd | supply | 1.14 to 1.26 V for RF, bias, detector, comparator and logic |
| ibias | input | 100 uA drawn out of the pin by the chip's bias generator |
| clk | input | 1 GHz calibration clock |
| rst_n | input | asynchronous reset, active low; the code returns to 8 |
| cal_start | input | a rising edge starts a search |
| cal_done | output | high once the best code is applied; cleared by rst_n and cal_start |
| code[3:0] | output | the applied trim code |

`circuits/vband_top.sp` holds the analog part with the kit buffers that every logic output passes through. The logic (`rtl/vband_cal.sv`) runs next to it in ngspice through d_cosim with Icarus.

LINES_SECTION

## Calibration

Each code is held for 4 cycles of the 1 GHz clock. The now hold tracks vdet from 1.5 to 2.0 ns, the comparator is strobed from 2.0 to 2.5 ns, and its decision is registered at 3.0 ns. If the code is better, or is the first of the search, the best hold tracks from 3.0 to 3.5 ns with the code still applied, and the code becomes the best. After code 15 the best code is applied and cal_done rises. rst_n and cal_start clear the best code, so nothing left on a hold from power-up or an earlier search can decide.

## Files

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `rtl/`, `tb/` | the search logic, its d_cosim wrapper and its Icarus testbench |
| `benches/` | ngspice decks of the sign-off benches, and `tables/` with its generator |
| `model/` | the Python model: wave analysis, ladder, cell extraction, chain and sizing |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | model tests, `cases/` (inputs written here) and `faults/` (planted faults) |
| `doc/` | design review, design notes and plots |

## Status

STATUS_SECTION
