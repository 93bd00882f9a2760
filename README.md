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

## Results

Schematic figures from `signoff run signoff/vband.toml` as run by `.ci/run` on this revision (transistors, junction areas and estimated wire loads, no layout). The calibrated rows use the code that each bench finds for itself.

| row | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 62.5 GHz, calibrated code (dB) | at least 14 | 25.4 | 17.0 | 33.0 | 23.1 | 26.4 |
| lowest S21, 59 to 66 GHz (dB) | at least 11 | 21.0 | 15.0 | 26.0 | 19.6 | 21.1 |
| highest S11, 59 to 66 GHz (dB) | at most -7 (stretch -10) | -9.1 | -10.6 | -7.7 | -9.9 | -9.3 |
| noise figure at 62.5 GHz (dB) | at most 8 (stretch 6) | 5.62 | 7.25 | 4.53 | 5.48 | 6.03 |
| lowest Rollett K, 1 to 110 GHz, 16 codes | above 1 | 10.35 | 31.72 | 2.45 | 11.54 | 8.79 |
| highest abs(delta), 1 to 110 GHz, 16 codes | below 1 | 0.982 | 0.982 | 0.983 | 0.982 | 0.983 |
| peak offset at code 8 before trim (GHz) | reported | 1.25 | 0.00 | 2.50 | 0.25 | 2.50 |
| power (mW) | at most 40 at tt | 23.1 |  |  |  |  |
| tone gain after the on-chip search (dB) | at least 14 | 24.6 | 15.7 | 31.2 | 21.7 | 25.8 |
| detector settling after a code step (ns) | at most 1 | 0.96 | 1.10 | 0.53 | 1.49 | 1.17 |
| lowest node conductance at a resonance, 16 codes (mS) | above 0 | 13.2 | 18.2 | 8.2 | 14.7 | 11.6 |

Over 8 fixed-seed mismatch samples at tt the tone gain after the search runs from 21.8 to 25.6 dB (row function_mismatch, at least 14 dB). The detector settling row is met at tt and ff but not at ss, ss_cold and ff_hot, and stays on the pending list. The model's peak-frequency row, the logic bench and the flow are not built yet.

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

## Line sizing

Each line is a shorted 80 ohm line (eps_eff 4.1, Q of 15 at 60 GHz), built in the circuit as eight symmetric pi sections (`vband_line`). `make model` simulates the three cells, the trim bank at code 8, the couplers and the detector on the kit at the chosen corner, and reads each node's loading at its target frequency. The collector lines are then sized by Eq. (15) for 62.5 GHz at code 8, and the base lines by Eq. (14) with the input capacitance and resistance taken from the cell's simulated Y-parameters under its real collector load. The bases carry the stagger (58.0, 61.3 and 62.0 GHz). Because each node's loading depends on its neighbours' lines, the sizing is iterated to a fixed point, and the full-wave Eqs. (5) and (7) are solved on the result.

The table compares the two sizings at tt (`make model`, model on the schematic cells). The third column of frequencies is where a lumped-sized line actually puts its node, and the second is where Eq. (10) claims the wave-sized line puts it.

| node | wave length (um) | lumped length (um) | full wave, wave line (GHz) | Eq. (10), wave line (GHz) | full wave, lumped line (GHz) |
|---|---|---|---|---|---|
| stage 1 base | 146.5 | 154.1 | 57.6 | 59.3 | 56.1 |
| stage 1 collector | 261.7 | 300.1 | 62.3 | 68.2 | 57.5 |
| stage 2 base | 94.3 | 94.7 | 61.1 | 61.9 | 60.9 |
| stage 2 collector | 141.3 | 127.3 | 62.4 | 64.0 | 65.9 |
| stage 3 base | 102.5 | 105.6 | 61.8 | 62.8 | 60.8 |
| stage 3 collector | 65.4 | 66.0 | 62.5 | 62.8 | 62.2 |

The longest line (stage 1's collector, 262 um, beta l of 0.70 rad at 62.5 GHz) shows the effect most clearly. Eq. (10) places its node 9.6 % high, and a lumped-sized line lands the node 5 GHz low. The short lines on heavily loaded nodes differ by a few percent. In the whole chain the collector shunts keep every tank at low Q, so the two sizings move the chain's peak by only 1 GHz (`doc/lumped_vs_wave.png`, model).

![lumped against wave sizing](doc/lumped_vs_wave.png)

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

Every row of the specification that the transistors can be judged on today is met at all five corners, except detector settling (code_settle), which is met at tt and ff only. `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists every unmet row with its figure and every part not built yet. The main open items are:

- The detector's slope at the slow corner's level (8.6 to 13.8 mV/dB against 20) and its settling after a falling step.
- The comparator, which does not resolve at ss and ss_cold and takes 480 to 680 ps elsewhere against 200 ps. The search still finishes at every corner, because the gain is nearly flat across the codes.
- The trim bank, which moves the gain peak by only about 1.3 GHz over 16 codes, so ss calibrates to code 0 and ff to code 15.
- The model's peak-frequency row (the model chain reads several dB above the circuit, see `doc/design_notes.md`), the Verilator logic bench, the OpenROAD flow, the layout and the remaining planted faults.

One planted circuit fault (`tests/faults/trim_bit3_multiplier.patch`, the bit 3 capacitor left with the multiplier of bit 2) is caught by the trim bench. The design review and the tests or runs that cover it are in `doc/design_review.rst`.

Where the specification names a package, the one used here is the same (numpy, scipy, scikit-rf); matplotlib draws the plots and pytest runs the model tests.
