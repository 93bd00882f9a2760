# puck-vband

puck-vband is a 59 to 66 GHz receive gain block for the IHP SG13G2 front end of a 60 GHz point-to-point link. Three npn13G2 common-emitter cells are chained, each matched by a shorted shunt line at its base and at its collector. The line lengths come from the transmission-line wave analysis of "Wave Analysis for Inductively Matched Millimeter Wave Amplifier Design" (section 2, Eqs. 14 and 15, checked against the full-wave Eqs. 5 and 7), because lumped sizing misplaces the longer lines. A 4-bit cap_cmim bank on each collector absorbs process spread. At start-up a peak search sets the code: a 62.5 GHz bench tone is amplified, a square-law detector reads the output, and a StrongARM comparator between two track/holds decides whether the present code beats the best so far. The search logic is synthesisable SystemVerilog.

Every block is on transistors, and the gain cells and trim banks are drawn and simulated from their extracted layouts. The calibration runs to the end at every corner and over mismatch. The model agrees with the transistors' peak within 0.25 GHz at every corner, and the logic passes its self-checking bench and reset test and routes without violation through the kit's OpenROAD flow. The comparator, the detector's settling and the flow's slow-corner slack are still open (see Status).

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

Figures from `signoff run signoff/vband.toml` as run by `.ci/run` on a clean clone of this revision. The gain cells and trim banks are their extracted layouts (capacitance only, switch fingers merged), and every other block is its schematic with junction areas and estimated wire loads. In brackets is the figure of the first cut, all schematic, before the core was drawn. The calibrated rows use the code that each bench finds for itself.

| row | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 62.5 GHz, calibrated code (dB) | at least 14 | 24.8 (25.4) | 16.6 (17.0) | 32.6 (33.0) | 22.5 (23.1) | 26.0 (26.4) |
| lowest S21, 59 to 66 GHz (dB) | at least 11 | 20.5 (21.0) | 14.4 (15.0) | 25.5 (26.0) | 18.9 (19.6) | 20.8 (21.1) |
| highest S11, 59 to 66 GHz (dB) | at most -7 (stretch -10) | -10.6 (-9.1) | -13.8 (-10.6) | -8.5 (-7.7) | -10.8 (-9.9) | -9.2 (-9.3) |
| noise figure at 62.5 GHz (dB) | at most 8 (stretch 6) | 5.62 (5.62) | 7.32 (7.25) | 4.44 (4.53) | 5.57 (5.48) | 5.90 (6.03) |
| lowest Rollett K, 1 to 110 GHz, 16 codes | above 1 | 10.7 (10.4) | 32.4 (31.7) | 2.66 (2.45) | 12.1 (11.5) | 9.11 (8.79) |
| highest abs(delta), 1 to 110 GHz, 16 codes | below 1 | 0.982 (0.982) | 0.982 (0.982) | 0.983 (0.983) | 0.982 (0.982) | 0.983 (0.983) |
| peak offset at code 8 before trim (GHz) | reported | 1.00 (1.25) | 0.00 (0.00) | 2.00 (2.50) | 0.25 (0.25) | 2.25 (2.50) |
| power (mW) | at most 40 at tt | 23.1 (23.1) |  |  |  |  |
| tone gain after the on-chip search (dB) | at least 14 | 24.2 (24.6) | 15.1 (15.7) | 30.9 (31.2) | 20.9 (21.7) | 25.6 (25.8) |
| search loss against the best code (dB) | at most 0.55 | 0.00 | 1.15 | 0.19 | 1.01 | 0.00 |
| detector settling after a code step (ns) | at most 1 | 1.00 (0.96) | 1.16 (1.10) | 0.53 (0.53) | 1.45 (1.49) | 1.11 (1.17) |
| lowest node conductance at a resonance, 16 codes (mS) | above 0 | 13.7 (13.2) | 19.2 (18.2) | 8.6 (8.2) | 15.2 (14.7) | 12.0 (11.6) |
| calibrated code (sparam bench) | 1 to 14 | 4 | 0 | 14 | 1 | 8 |

Over 8 fixed-seed mismatch samples at tt the tone gain after the search runs from 19.8 to 25.8 dB (row function_mismatch, at least 14 dB), and the search loss from 0 to 0.45 dB. The search loss is the 62.5 GHz gain of the best code less that of the code that the search left, both read from the search transient itself. At ss and ss_cold the comparator never decides, so the search takes every code and ends at 15 while the best code is 0.

The model, logic and flow rows, from the same run:

| row | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| model peak less chain peak (GHz) | at most 2 | 0.25 | 0.00 | 0.00 | 0.00 | 0.00 |
| logic bench failures | 0 | 0 |  |  |  |  |
| unknown outputs after reset | 0 | 0 |  |  |  |  |
| routed violations | 0 | 0 |  |  |  |  |
| slack at the slow Liberty (ns) | at least 0 | -0.203 |  |  |  |  |
| slack at the fast Liberty (ns) | at least 0 | 0.127 |  |  |  |  |

The logic and flow benches run once, without corners; the flow's two Liberty corners are the platform's slow and fast files with a 5 % derate.

Two records are too long for CI and were run by hand on the extracted core at tt, with their results in `doc/design_notes.md` (Recorded runs). `make cal-mismatch` calibrated all 30 fixed-seed mismatch samples to a tone gain of 17.3 to 26.9 dB (mean 23.5 dB) with a search loss of 0 to 0.45 dB. The compression record (`make compression`'s `signoff sim` run) holds the AC search's code 4, 24.9 dB small-signal gain at 62.5 GHz, and finds the output 1 dB compression point at -8.1 dBm (input -32.0 dBm).

The drawn core passes its own configuration (`signoff/vband_core.toml`): zero DRC errors, an LVS match for both cells, and its two rows met at all five corners on the extracted cells (lowest cell gain 4.74 dB at ss against 4.7 dB, smallest bank step 2.16 fF at ff_hot against 0 fF).

## Using it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, KLayout, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are installed by the make targets from `requirements.txt`.

| command | what it does |
|---|---|
| `make cal` | the peak search with the logic acting on the transistor circuit, then the tone gain (tt; `CORNER=ff` and the others work too) |
| `make test` | model tests, the logic testbenches, then `signoff run` on `signoff/vband_core.toml` and on `signoff/vband.toml` |
| `make flow` | `rtl/vband_cal.sv` through the kit's OpenROAD flow (1 GHz, 5 % derate) into `build/flow`, then slack at the slow and fast Liberty |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` of `signoff/vband.toml` |
| `make compression`, `make cal-mismatch` | records too long for CI (1 dB compression at tt, the calibration over 30 mismatch samples at tt) into `build/records/` |
| `make bench CORNER=ss` | S-parameter, stability and noise benches at one corner; all three run, and the target fails at the end if any row is missed (at ss, calibrated_code_low) |
| `make model` | extracts the cells at a corner, sizes the lines, writes `doc/lumped_vs_wave.png` and runs the model bench against the whole chain |
| `make gds` | draws the gain cell and the trim bank into `build/gds/` |
| `make extracted` | Magic's netlists of the drawn cells into `build/extracted/`, and the bank with its switch fingers merged |
| `make layout` | draws the cells, then DRC, LVS, extraction and the core benches on the extracted cells (`signoff run` on `signoff/vband_core.toml`) |
| `make layout-png` | redraws the cell pictures in `doc/` |
| `make crossings` | the block benches at the three crossing corners, outside CI |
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

Each line is a shorted 80 ohm line (eps_eff 4.1, Q of 15 at 60 GHz), built in the circuit as eight symmetric pi sections (`vband_line`). `make model` simulates the three cells and the trim bank at code 8 as extracted from their layouts, the couplers and the detector on the kit at the chosen corner, and reads each node's loading at its target frequency. The collector lines are then sized by Eq. (15) for 62.5 GHz at code 8, and the base lines by Eq. (14) with the input capacitance and resistance taken from the cell's simulated Y-parameters under its real collector load. The bases carry the stagger (59.8, 61.3 and 62.0 GHz), with stage 1's base placed for the input match. Because each node's loading depends on its neighbours' lines, the sizing is iterated to a fixed point, and the full-wave Eqs. (5) and (7) are solved on the result.

The table compares the two sizings at tt (`make model`, model on the extracted gain cells and trim banks with the schematic blocks around them). The third column of frequencies is where a lumped-sized line actually puts its node, and the second is where Eq. (10) claims the wave-sized line puts it. The last column is the length written in `vband_top`.

| node | wave length (um) | lumped length (um) | full wave, wave line (GHz) | Eq. (10), wave line (GHz) | full wave, lumped line (GHz) | written (um) |
|---|---|---|---|---|---|---|
| stage 1 base | 124.4 | 128.9 | 59.0 | 60.8 | 57.9 | 129.0 |
| stage 1 collector | 108.8 | 117.1 | 62.4 | 63.4 | 60.0 | 179.9 |
| stage 2 base | 90.5 | 91.4 | 60.6 | 61.9 | 60.3 | 91.4 |
| stage 2 collector | 132.8 | 129.7 | 62.4 | 63.8 | 63.1 | 117.1 |
| stage 3 base | 95.7 | 97.7 | 61.5 | 62.7 | 60.8 | 97.1 |
| stage 3 collector | 66.4 | 65.9 | 62.4 | 62.8 | 62.6 | 59.9 |

Eq. (10) places every wave-sized node 0.4 to 1.8 GHz high, and a lumped-sized line lands its node up to 2.5 GHz off the target (stage 1's collector, low). In the whole chain the collector shunts keep every tank at low Q, so the two sizings move the chain's peak by only 0.5 GHz (`doc/lumped_vs_wave.png`, model).

The written lines come from the first model, which grounded the cold end of every line and gave its lines half their loss, and from a scan of the base targets on the circuit. The corrected model sizes other collector lines, and on those the chain calibrates to code 0 at tt, ss and ss_cold with S11 at -7.7 dB at ff, against -8.6 dB with the written lines (model). The circuit keeps the written lines, and the difference is listed (line_sizing).

![lumped against wave sizing](doc/lumped_vs_wave.png)

## Model against transistors

The model cascades each cell as a five-port (input and both ends of both lines, from an ngspice .sp run of the cell with its shunt and wire loads), the lines as lossy two-ports from Zc and gamma l, the couplers, the trim bank at one code and the detector. Its bench (`model` in `signoff/vband.toml`) makes those block runs at the corner on the extracted core, runs the whole chain at the 16 codes, takes the code with the highest S21 at 62.5 GHz, and compares the peak-gain frequencies of the model and the chain at that code (row model_peak), and their noise figures at 62.5 GHz (printed, no row).

| corner | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| calibrated code | 4 | 0 | 14 | 1 | 8 |
| chain peak (GHz) | 64.0 | 63.5 | 64.25 | 63.75 | 64.75 |
| model peak (GHz) | 63.75 | 63.5 | 64.25 | 63.75 | 64.75 |
| S21 at 62.5 GHz, model less chain (dB) | 0.02 | 0.01 | 0.03 | 0.01 | 0.03 |
| NF at 62.5 GHz and 290 K, chain (dB) | 5.62 | 7.32 | 4.44 | 5.57 | 5.90 |
| NF, model less chain (dB) | -0.003 | -0.003 | -0.003 | -0.002 | -0.003 |

The chain's noise in the model is that of the network of its parts. Each block run gives, with its Y-parameters, the short-circuit noise current correlation of its ports (ngspice's .sp noise option), and each line, passive at the corner's temperature, adds 2kT (Y + Y^H). The parts are stamped into one nodal network between the 50 ohm source and load, and the noise figure is the output noise that they add over the source's own, referred to 290 K. The transistors' figure is the NF of a .sp run of the whole chain at the calibrated code, moved to 290 K as in the sparam bench. The two agree within 0.005 dB because the lines' 2kT (Y + Y^H) is the noise of the resistors in their ladders; the noise of each cell and block is ngspice's own, so the agreement checks the cascade, not the device noise.

The figures are from `signoff sim signoff/vband.toml model` at each corner (extracted core, 0.25 GHz grid). The first model, with grounded cold ends, read 2.8 dB high on three stages, and `doc/design_notes.md` records the search for the cause.

## Calibration

Each code is held for 4 cycles of the 1 GHz clock. The now hold tracks vdet from 1.5 to 2.0 ns, the comparator is strobed from 2.0 to 2.5 ns, and its decision is registered at 3.0 ns. If the code is better, or is the first of the search, the best hold tracks from 3.0 to 3.5 ns with the code still applied, and the code becomes the best. After code 15 the best code is applied and cal_done rises. rst_n and cal_start clear the best code, so nothing left on a hold from power-up or an earlier search can decide.

## Layout

The core is one gain cell, drawn once and placed for all three stages, and one trim bank, placed on each collector. Each is drawn by a short KLayout script from the kit's PCells (`make gds`), and `signoff/vband_core.toml` checks both with the kit's DRC, LVS against the schematic and a capacitance extraction. Every bench of `signoff/vband.toml` then simulates the extracted cells. The lines, the collector shunts, the bias, the trim drivers, the detector, the holds and the comparator stay schematic, with estimated wire loads, and the wire from the core to each line tap is estimated in `vband_top`.

| cell | size (um) | ports |
|---|---|---|
| vband_gain_cell | 109.4 by 88.4 | out and bline on TopMetal2 at the lower edge, where the lines attach; in on TopMetal1 at the coupler; bcold and ccold on the bypass capacitors' top plates; vb on Metal2; gnd on Metal1 |
| vband_trim_bank | 68.3 by 15.6 | node on a TopMetal2 strap over the units; gate0 to gate3 on Metal3 and bias0 to bias3 on Metal2 at the lower edge; gnd on Metal1 |

In the gain cell the npn13G2 (Nx=6) sits in a Metal1 ground ring between the four bypass and damping capacitors, with the emitter strapped to ground on both sides and the coupler above the base. The bank's 15 unit capacitors lie in one row in one orientation, each bit's switch under its own units, and the four bias resistors lie flat below the ground bar.

Magic extracts every finger of the bank's switches as a device of its own (120 a bank). The benches take the bank with the fingers of each switch merged back into one multi-finger device (`layout/merge_fingers.py`, wiring capacitance kept), which signoff matches against the schematic.

![gain cell](doc/vband_gain_cell.png)

![trim bank](doc/vband_trim_bank.png)

## Files

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `layout/` | one KLayout script for each drawn cell, and the finger merge of the bank's extraction |
| `rtl/`, `tb/` | the search logic, its d_cosim wrapper, its self-checking testbench and reset test and the instance, check counters and summary that the two share |
| `flow/` | the OpenROAD flow configuration, constraints and the script that reads routing and slack |
| `benches/` | ngspice decks of the sign-off benches, and `tables/` with its generator |
| `model/` | the Python model: wave analysis, ladder, cell extraction, chain and sizing |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | model tests, `cases/` (inputs written here) and `faults/` (planted faults) |
| `doc/` | design review, design notes and plots |

## Status

Of the rows in Results, every one is met at all five corners on the extracted core except detector settling (code_settle, up to 1.45 ns at ss_cold against 1 ns), the search loss at ss and ss_cold, and the slow-Liberty slack. Other rows of the specification are unmet too, below and in `signoff/pending`. `signoff run` ends in SIGNOFF OPEN on `signoff/vband.toml` and in SIGNOFF PASS on `signoff/vband_core.toml`, and `signoff/pending` lists every unmet row with its figure and every part not built yet. The main open items are:

- The comparator, which does not resolve at ss and ss_cold and takes 480 to 680 ps elsewhere against 200 ps. Its threshold spreads by about 15 mV (3-sigma) over mismatch against 4 mV. Three mends inside the latch failed (`doc/design_notes.md`), and an isolating input stage would change the sensing path, so it waits for review. Because of it the search loses 1.0 to 1.15 dB at ss and ss_cold.
- The detector's slope at the slow corner's level (8.7 to 13.9 mV/dB against 20) and its settling after a code step (up to 1.45 ns at ss_cold).
- The trim bank, which moves the gain peak by only about 1.3 GHz over 16 codes, so ss calibrates to code 0. The centre and band rows are met there, so the reach is not widened yet.
- Stage 1's cell, loaded for the input match, is below the 8 dB a stage of the gain budget at tt (7.56 dB) and below 5.5 dB at ss (4.81 dB).
- At the crossings (`make crossings`), stage 1 falls to 4.34 dB with slow devices and fast passives, and the comparator does not decide at fast and hot at 1.14 V.
- The flow's slack at the platform's slow Liberty (1.08 V, 125 C): -0.203 ns from cmp to best_code, with full-cycle paths at -0.20 ns (`make flow`). Three flow attempts are recorded, and the rest needs the RTL to change. Fast-corner slack is 0.127 ns and the router leaves no violation.
- The written line lengths, which differ from the corrected model's sizing (line_sizing).

Four faults are planted, each a patch applied to a copy by signoff: bit 1's bias resistor drawn end for end in the bank's layout (`trim_resistor_reversed`, caught by LVS in `signoff/vband_core.toml`), stage 1's base and collector line lengths swapped in `vband_top`, which moves the model's figures with the circuit's (`stage1_lines_swapped`, caught by s11_band, -3.4 dB at tt), the detector filter resistor drawn a tenth as long (`detector_filter_short`, caught by detector_ripple, 0.61 mV at tt), and the best code taken one cycle late in the logic (`best_code_late`, caught by logic_bench). The figures are from `signoff sim` on patched copies. The design review and the tests or runs that cover it are in `doc/design_review.rst`.

Where the specification names a package, the one used here is the same (numpy, scipy, scikit-rf); matplotlib draws the plots and pytest runs the model tests.
