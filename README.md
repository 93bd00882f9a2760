# puck-vband

puck-vband is a 59 to 66 GHz receive gain block for the IHP SG13G2 front end of a 60 GHz point-to-point link. Three npn13G2 common-emitter cells are chained, each matched by a shorted shunt line at its base and at its collector. The line lengths come from the transmission-line wave analysis of "Wave Analysis for Inductively Matched Millimeter Wave Amplifier Design" (section 2, Eqs. 14 and 15, checked against the full-wave Eqs. 5 and 7), because lumped sizing misplaces the longer lines. A 4-bit cap_cmim bank on each collector absorbs process spread. At start-up a peak search sets the code: a 62.5 GHz bench tone is amplified, a square-law detector reads the output, and a StrongARM comparator between two track/holds decides whether the present code beats the best so far. The search logic is synthesisable SystemVerilog.

Every block is on transistors, and the gain cells and trim banks are drawn and simulated from their extracted layouts. The line lengths written in the circuit are the wave sizing's own, the AC search calibrates every corner inside the trim bank's codes (the on-chip search at ss ends at code 0, the end of the bank), and the stage currents follow a PTAT law, so the calibrated gain spans 11.7 dB over the corners. The calibration runs to the end at every corner and over mismatch. The model agrees with the transistors' peak within 0.25 GHz at every corner, and the logic passes its self-checking bench and reset test and routes without violation through the kit's OpenROAD flow. Each calibration first cancels the comparator's offset with a 5-bit trim and then searches, and the logic meets its timing at the kit's slow Liberty. The detector's slope and settling, the comparator's speed and the holds' tracking and droop are still open (see Status).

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

Figures from `signoff run signoff/vband.toml` in `make test` on a clean clone of revision 205702b, whose circuits, logic and benches are this revision's. The gain cells and trim banks are their extracted layouts (capacitance only, switch fingers merged), and every other block is its schematic with junction areas and estimated wire loads. In brackets is the figure of the clean-clone run before the RF chain's second cut (the first lines and bank, and stage currents held near 6 mA), and for the tone gain, search loss and detector settling the figure before the second cut of the holds, comparator and logic, both on the extracted core. The calibrated rows use the code that each bench finds for itself.

| row | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 at 62.5 GHz, calibrated code (dB) | at least 14 | 23.2 (24.8) | 16.7 (16.6) | 28.4 (32.6) | 19.6 (22.5) | 26.7 (26.0) |
| lowest S21, 59 to 66 GHz (dB) | at least 11 | 21.2 (20.5) | 14.9 (14.4) | 25.4 (25.5) | 17.6 (18.9) | 24.8 (20.8) |
| highest S11, 59 to 66 GHz (dB) | at most -7 (stretch -10) | -9.1 (-10.6) | -10.5 (-13.8) | -8.7 (-8.5) | -9.4 (-10.8) | -8.8 (-9.2) |
| noise figure at 62.5 GHz (dB) | at most 8 (stretch 6) | 5.24 (5.62) | 6.74 (7.32) | 4.25 (4.44) | 5.39 (5.57) | 5.33 (5.90) |
| lowest Rollett K, 1 to 110 GHz, 16 codes | above 1 | 14.4 (10.7) | 37.2 (32.4) | 5.00 (2.66) | 16.8 (12.1) | 12.0 (9.11) |
| highest abs(delta), 1 to 110 GHz, 16 codes | below 1 | 0.982 (0.982) | 0.982 (0.982) | 0.983 (0.983) | 0.982 (0.982) | 0.983 (0.983) |
| peak offset at code 8 before trim (GHz) | reported | 0.50 (1.00) | -1.50 (0.00) | 2.75 (2.00) | 0.25 (0.25) | 0.75 (2.25) |
| calibrated code (sparam bench) | 1 to 14 | 6 (4) | 2 (0) | 12 (14) | 6 (1) | 8 (8) |
| power (mW) | at most 40 at tt | 24.0 (23.1) |  |  |  |  |
| stage current, error against the PTAT law (%) | at most 15 | 1.3 | 1.1 | 2.1 | 0.6 | 2.3 |
| lowest cell gain, three stages (dB) | at least 8 at tt, 5.5 at ss | 8.20 (7.56) | 5.99 (4.81) |  |  |  |
| tone gain after the on-chip search (dB) | at least 14 | 22.4 (22.3) | 16.3 (14.9) | 27.6 (27.2) | 19.0 (18.8) | 26.0 (26.0) |
| search loss against the best code (dB) | at most 0.55 | 0.05 (0.09) | 0.00 (1.35) | 0.00 (0.30) | 0.01 (0.15) | 0.02 (0.00) |
| detector settling after a code step (ns) | at most 1 | 1.14 (1.15) | 1.15 (1.15) | 0.73 (0.75) | 1.33 (1.36) | 0.86 (0.89) |
| lowest node conductance at a resonance, 16 codes (mS) | above 0 | 16.8 (13.7) | 20.4 (19.2) | 13.8 (8.6) | 17.8 (15.2) | 16.1 (12.0) |

S21 at 62.5 GHz at the calibrated code spans 11.7 dB over the five corners (row gain_spread, at most 12 dB, from one run of the spread bench over all five; 16.0 dB before). Over 8 fixed-seed mismatch samples at tt the tone gain after the search runs from 20.7 to 23.2 dB (row function_mismatch, at least 14 dB), and the search loss from 0 to 0.05 dB (row search_loss_mismatch, at most 0.55 dB). The search loss is the 62.5 GHz gain of the best code less that of the code that the search left, both read from the search transient itself. With device noise, decisions near the peak are random, and the search at ss can end more than 0.55 dB below its best slot. The table gives where each search ended against its best slot.

| run | tt | ss | ff | ss_cold | ff_hot | sample 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code left | 2 | 0 | 8 | 5 | 0 | 2 | 4 | 6 | 9 | 9 | 7 | 9 | 0 |
| best slot | 4 | 0 | 8 | 4 | 2 | 4 | 6 | 8 | 10 | 8 | 8 | 10 | 0 |
| loss (dB) | 0.046 | 0 | 0 | 0.007 | 0.015 | 0.053 | 0.014 | 0.015 | 0.004 | 0.001 | 0.021 | 0.011 | 0 |
| decision misses | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

This table comes from the cal bench of the same run at the five corners and the 8 samples (extracted core). In these noiseless transients every search ends on its best slot or one or two codes from it, within 0.06 dB, and after no slot is the logic's best code more than 0.3 dB below the best slot seen so far. Near the peak the codes differ by 0.01 to 0.04 dB, under the comparator's resolution, so a search that stops a code or two short of the best slot has made no wrong decision. At ss, where every code is worse than the one before, code 0 is kept through all 16 slots. The sensing bench, which runs the detector, holds and comparator alone at the corner's own output level from the chain's AC search, makes no wrong decision at the five corners and the 8 samples, with held differences of 3.2 to 13 mV for the 0.3 dB steps.

The holds and comparator, from the block benches of the same run (schematic):

| row | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| wrong decisions at the threshold plus and minus 3 mV, after cancellation | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe to decision (ps) | at most 200 | 323 | 490 | 225 | 516 | 250 |
| threshold after cancellation (mV) | reported | 0.95 | 0.62 | 1.69 | 0.37 | 1.94 |
| hold error 0.8 ns after a 0.3 V step (mV) | at most 1 | 1.56 | 1.43 | 1.58 | 2.08 | 1.46 |
| held value drift over 60 ns under strobes (mV) | at most 1 | 0.03 | 0.03 | 0.09 | 0.01 | 1.21 |

Over 30 fixed-seed mismatch samples at tt the threshold after cancellation has a 3-sigma spread of 3.11 mV (row comparator_offset, at most 4 mV) and is at least 0.10 mV in every sample (row comparator_offset_sign, at least 0).

The model, logic and flow rows, from the same run:

| row | limit | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| model peak less chain peak (GHz) | at most 2 | 0.00 | 0.00 | 0.00 | 0.25 | 0.00 |
| logic bench failures | 0 | 0 |  |  |  |  |
| unknown outputs after reset | 0 | 0 |  |  |  |  |
| routed violations | 0 | 0 |  |  |  |  |
| slack at the slow Liberty (ns) | at least 0 | 0.034 |  |  |  |  |
| slack at the fast Liberty (ns) | at least 0 | 0.083 |  |  |  |  |

The logic and flow benches run once, without corners; the flow's two Liberty corners are the platform's slow and fast files with a 5 % derate.

Two records are too long for CI and were run by hand on the extracted core at tt before the RF chain's second cut, with their results in `doc/design_notes.md` (Recorded runs). They have not been run again on the present chain. `make cal-mismatch` calibrated all 30 fixed-seed mismatch samples to a tone gain of 17.3 to 26.9 dB (mean 23.5 dB) with a search loss of 0 to 0.45 dB. The compression record (`make compression`'s `signoff sim` run) held the AC search's code 4, 24.9 dB small-signal gain at 62.5 GHz, and found the output 1 dB compression point at -8.1 dBm (input -32.0 dBm).

The drawn core passes its own configuration (`signoff/vband_core.toml`): zero DRC errors, an LVS match for both cells, and its two rows met at all five corners on the extracted cells (lowest cell gain 5.99 dB at ss against 4.7 dB, smallest bank step 2.16 fF at ff_hot against 0 fF).

## Using it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice 45 with its Icarus co-simulation library, Icarus Verilog, Yosys, KLayout, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages are installed by the make targets from `requirements.txt`.

| command | what it does |
|---|---|
| `make cal` | the peak search with the logic acting on the transistor circuit, then the tone gain (tt; `CORNER=ff` and the others work too) |
| `make test` | model tests, the logic testbenches, then `signoff run` on `signoff/vband_core.toml` and on `signoff/vband.toml` |
| `make flow` | `rtl/vband_cal.sv` through the kit's OpenROAD flow (1 GHz, 5 % derate) into `build/flow`, then slack at the slow and fast Liberty |
| `make datasheet` | `doc/datasheet.md` and its plots from the last `signoff run` of `signoff/vband.toml` |
| `make compression`, `make cal-mismatch` | records too long for CI (1 dB compression at tt, the calibration over 30 mismatch samples at tt) into `build/records/` |
| `make bench CORNER=ss` | S-parameter, stability and noise benches at one corner; all three run, and the target fails at the end if any row is missed |
| `make model` | extracts the cells at a corner, sizes the lines, writes `doc/lumped_vs_wave.png` and runs the model bench against the whole chain |
| `make gds` | draws the gain cell and the trim bank into `build/gds/` |
| `make extracted` | Magic's netlists of the drawn cells into `build/extracted/`, and the bank with its switch fingers merged |
| `make layout` | draws the cells, then DRC, LVS, extraction and the core benches on the extracted cells (`signoff run` on `signoff/vband_core.toml`) |
| `make layout-png` | redraws the cell pictures in `doc/` |
| `make crossings` | the block benches and the sparam bench at the three crossing corners, outside CI |
| `make tables` | gm/IC and fT tables of npn13G2 and sg13_lv_nmos into `benches/tables/` |

An unknown corner stops with a message that lists the corners (tt, ss, ff, ss_cold, ff_hot). The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints.

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | 50 ohm RF input, AC-coupled |
| rf_out | output | 50 ohm RF output, AC-coupled |
| vcc, gnd | supply | 1.14 to 1.26 V for RF, bias, detector, comparator and logic |
| ibias | input | drawn out of the pin by the chip's bias generator; every bench draws 100 uA with 100 kohm in parallel, and the figures are for that source |
| clk | input | 1 GHz calibration clock |
| rst_n | input | asynchronous reset, active low; the code returns to 8 |
| cal_start | input | a rising edge starts a search |
| cal_done | output | high once the best code is applied; cleared by rst_n and cal_start |
| code[3:0] | output | the applied trim code |

`circuits/vband_top.sp` holds the analog part with the kit buffers that every logic output passes through. The logic (`rtl/vband_cal.sv`) runs next to it in ngspice through d_cosim with Icarus.

## Bias

The three stage currents follow a PTAT law, so that the chain loses less gain when hot.

| law | -20 C | 27 C | 85 C |
|---|---|---|---|
| I_stage = 6 mA * T / 300.15 K | 5.06 mA | 6.00 mA | 7.16 mA |

`vband_bias` makes the reference from a Widlar cell fed by the ibias pre-mirror, with an rppd that takes Vbe/R from the cell's input to steepen its slope to the law and to cancel the rppd spread to first order. The cell's current reaches the reference diode through a PMOS mirror, and nothing feeds back, so the block needs no start-up. The row bias_current holds every stage within 15 % of the law at the corner's own temperature, for the benches' ibias source of 100 uA with 100 kohm in parallel. The law removes most of the temperature part of the gain spread, and the row gain_spread bounds what is left (highest corner less lowest, from one run of the spread bench over all five corners).

## Line sizing

Each line is a shorted 80 ohm line (eps_eff 4.1, Q of 15 at 60 GHz), built in the circuit as eight symmetric pi sections (`vband_line`). `make model` simulates the three cells and the trim bank at code 8 as extracted from their layouts, the couplers, the bias and the detector on the kit at the chosen corner, and reads each node's loading at its target frequency. The collector lines are sized by Eq. (15) and the base lines by Eq. (14), with the input capacitance and resistance taken from the cell's simulated Y-parameters under its real collector load, and the full-wave Eqs. (5) and (7) are solved on the result. The lengths written in `vband_top` are the sizing's at tt, to 0.1 um, and the model tests hold them to it within 0.5 um.

The targets are each node's centre frequency at code 8:

| node | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| base (GHz) | 54.7 | 61.7 | 56.2 |
| collector (GHz) | 71.2 | 63.8 | 67.0 |

The collectors are not all at 62.5 GHz. The shunt across each collector line and the next stage's input load every collector node to a Q of only 0.9 to 1.6 at its target (`make model` at tt), so the 62.5 GHz gain changes by only 0.4 to 1.3 dB over the 16 codes, and the code with the most gain at 62.5 GHz is not the code that centres the peak there (code 6 against code 10 at tt, in the model), because the bank's loss grows with the code. The targets were therefore chosen on the model, with the extracted cells, bank and bias at each corner, for these aims in this order: every corner calibrates inside codes 2 to 13, the chain peaks within 0.5 GHz of 62.5 GHz at code 8 at tt, each cell keeps 8 dB of available gain at tt and 5.5 dB at ss, the gain spread over the corners stays under 12 dB, and S11 stays low at ff. The same search set the three collector shunts (39, 49 and 55 ohm). At code 8 at tt the chain peaks at 62.9 GHz in the model (63.0 GHz on the benches' 0.25 GHz grid), and it calibrates to code 6.

Each node's loading depends on its neighbours' lines, so the sizing is a fixed-point iteration, under-relaxed by 0.3 for 60 passes, and it must settle to 0.01 um or it fails. It starts from 80 pH on every base and 100 pH on every collector and keeps the solution that it reaches. With these targets the same lengths are reached from 40 and 60 pH and from 150 and 200 pH (a model test), but other targets have more than one solution, so the stated start is part of the sizing.

The table compares the two sizings at tt (`make model`, model on the extracted gain cells and trim banks with the schematic blocks around them). The third column of frequencies is where a lumped-sized line actually puts its node, and the second is where Eq. (10) claims the wave-sized line puts it.

| node | wave length (um) | lumped length (um) | full wave, wave line (GHz) | Eq. (10), wave line (GHz) | full wave, lumped line (GHz) | written (um) |
|---|---|---|---|---|---|---|
| stage 1 base | 130.0 | 134.7 | 53.8 | 55.6 | 52.8 | 130.0 |
| stage 1 collector | 57.2 | 58.6 | 71.1 | 71.6 | 70.2 | 57.2 |
| stage 2 base | 84.0 | 85.0 | 61.1 | 62.2 | 60.7 | 84.0 |
| stage 2 collector | 76.7 | 75.4 | 63.7 | 64.3 | 64.2 | 76.7 |
| stage 3 base | 117.2 | 119.1 | 55.8 | 57.0 | 55.4 | 117.2 |
| stage 3 collector | 53.4 | 54.4 | 66.9 | 67.3 | 66.2 | 53.4 |

Eq. (10) places every wave-sized node 0.4 to 1.8 GHz high, and a lumped-sized line lands each node 0.4 to 1.0 GHz away from where the wave-sized line puts it. Eq. (14) itself lands the bases up to 0.9 GHz below their targets in full wave (stage 1), inside the model test's 1 GHz. The lines here are short (beta l of 0.14 to 0.35 rad at 62.5 GHz), so the two sizings differ by only 1 to 5 um and move the chain's peak by 0.3 GHz in the model (`doc/lumped_vs_wave.png`).

![lumped against wave sizing](doc/lumped_vs_wave.png)

## Model against transistors

The model cascades each cell as a five-port (input and both ends of both lines, from an ngspice .sp run of the cell with its shunt and wire loads), the lines as lossy two-ports from Zc and gamma l, the couplers, the trim bank at one code and the detector. Its bench (`model` in `signoff/vband.toml`) makes those block runs at the corner on the extracted core, runs the whole chain at the 16 codes, takes the code with the highest S21 at 62.5 GHz, and compares the peak-gain frequencies of the model and the chain at that code (row model_peak), and their noise figures at 62.5 GHz (printed, no row).

| corner | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| calibrated code | 6 | 2 | 12 | 6 | 8 |
| chain peak (GHz) | 63.25 | 62.25 | 64.75 | 63.25 | 63.25 |
| model peak (GHz) | 63.25 | 62.25 | 64.75 | 63.5 | 63.25 |
| S21 at 62.5 GHz, model less chain (dB) | 0.004 | 0.002 | 0.012 | 0.002 | 0.009 |
| NF at 62.5 GHz and 290 K, chain (dB) | 5.24 | 6.74 | 4.25 | 5.39 | 5.33 |
| NF, model less chain (dB) | -0.002 | -0.002 | -0.002 | -0.002 | -0.001 |

The chain's noise in the model is that of the network of its parts. Each block run gives, with its Y-parameters, the short-circuit noise current correlation of its ports (ngspice's .sp noise option), and each line, passive at the corner's temperature, adds 2kT (Y + Y^H). The parts are stamped into one nodal network between the 50 ohm source and load, and the noise figure is the output noise that they add over the source's own, referred to 290 K. The transistors' figure is the NF of a .sp run of the whole chain at the calibrated code, moved to 290 K as in the sparam bench. The two agree within 0.005 dB because the lines' 2kT (Y + Y^H) is the noise of the resistors in their ladders; the noise of each cell and block is ngspice's own, so the agreement checks the cascade, not the device noise.

The figures are from the model bench of the run that Results names, at each corner (extracted core, 0.25 GHz grid). The first model, with grounded cold ends, read 2.8 dB high on three stages, and `doc/design_notes.md` records the search for the cause.

## Calibration

A calibration starts by cancelling the comparator's offset at code 8 with the tone on, and then searches the 16 codes. The comparator compares the two held readings through a follower on each hold, a static preamplifier and a StrongARM latch. A 5-bit current trim on one side of the preamplifier raises its threshold by about 1 mV a step.

| phase | cycles | what happens |
|---|---|---|
| settle | 2 | code 8; the best hold tracks from the start cycle on for three cycles and the now hold for two, half a cycle later |
| offset | 20 | five code slots at code 8, MSB first, each run as a search slot whose code is always taken; the trim bit under test is cleared at the slot's start and set again if now still wins the tie |
| search | 64 | 16 codes of 4 cycles: the now hold tracks from 0.5 to 1.5 ns, the strobe is high from 1.5 to 2.5 ns, the decision is registered at 3.0 ns, and the best hold tracks from 3.0 to 4.0 ns if the code is better or is the first |

The binary search runs down from 31 and ends at the lowest trim at which a tie loses, so that in the search a tie, and with it a worse code, loses. Because every offset slot has the search's own windows, the tie is cancelled with the pedestals, kicks and hold ages that a search decision sees. The buffers, the holds' pedestals and the latch all sit inside the loop, and their mismatch is cancelled with the latch's own offset. The offset phase also covers the start-up wait in which the chain's bias settles after the tone starts. After code 15 the best code is applied and cal_done rises, 84 ns after the offset phase starts. rst_n and cal_start clear the best code, so nothing left on a hold from power-up or an earlier search can decide. rst_n also returns the code to 8 and the trim to 16.

Since vdet falls as the output rises, the best hold's follower drives the comparator's positive input, and cmp is high when the present code reads lower.

The error e is everything that moves one comparator input against the other during a search. We aim at about 1.5 mV, so that in a noiseless transient a decision is right whenever two codes differ by more than the dead band of 0.3 dB at a reading of 22 mV above the detector's zero. The table gives each item as measured on the schematic blocks (comparator, hold and detector benches at the five corners, and the cal bench's saved searches on the extracted core).

| item | aim (mV) | measured (mV) | source |
|---|---|---|---|
| threshold left after cancellation | 0.5 | 0.37 to 1.94 (corners), 0.10 to 3.12 (30 samples at tt) | comparator, comparator_offset |
| random part after cancellation, 3 sigma | folded into the threshold | 3.11 (30 samples at tt) | comparator_offset |
| pedestal and hold transients, phase against search | 0.2 | cancelled with the search's own windows since the offset slots run them; trim 15 to 16 at the five corners | cal trace |
| droop of a best sample 60 ns old | 0.3 | 0.09 or less, 1.21 at ff_hot | hold_droop |
| ripple | 0.3 | 0.16 to 0.30 | detector |
| unsettled tail at the now sample (1.5 ns after the code step) | 0.2 | under 1, not read separately | settle |
| device noise of the detector and holds | none set | left out: ngspice's devices make no noise in a transient, so every cal and sensing run decides between noiseless readings; near the peak this noise is larger than the differences between codes | none |

With the offset slots run as code slots the phase-against-search item no longer shows in the cal traces, and e is set by the threshold left after cancellation (up to about 3 mV over the samples) and droop at ff_hot (1.2 mV), against the 1.5 mV aim. The drift of the reading with a held code over the search is 0.10 mV at tt (`make drift`, one corner run).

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

Of the rows in Results, every one is met at all five corners on the extracted core except detector settling (code_settle, 1.14 to 1.33 ns at tt, ss and ss_cold against 1 ns). Other rows of the specification are unmet too, below and in `signoff/pending`. `signoff run` ends in SIGNOFF OPEN on `signoff/vband.toml` and in SIGNOFF PASS on `signoff/vband_core.toml`, and `signoff/pending` lists every unmet row with its figure and every part not built yet. The main open items are:

- The comparator decides within its 1 ns strobe at every corner and crossing, with no wrong decision, but takes 225 to 516 ps against 200 ps (three attempts on the latch).
- The holds track a 0.3 V step to 1.4 to 2.1 mV in 0.8 ns against 1 mV, about 0.9 mV of it vdet's own recovery, and the held value drifts 1.21 mV over 60 ns at ff_hot through the off switch (three attempts).
- The detector's slope at the slow corner's level (8.7 to 13.9 mV/dB against 20), its current at ff_hot (0.66 mA against 0.6 mA) and its settling after a code step (up to 1.33 ns at ss_cold). The reading also rises through the search whatever the gain, by 28 mV at ff_hot.
- At the crossings (`make crossings`), the chain calibrates to code 0 with slow devices and fast passives and S11 reaches -4.8 dB with fast devices and slow passives.
- S11 at ff is -8.7 dB at the worst code within 0.55 dB of the best, against the -10 dB stretch. The stage 1 shunt that brings the cell to 8 dB at tt costs it: at the calibrated code the model gives -10.1 dB at ff with a 32 ohm shunt and -9.5 dB with 43 ohm.
- The cal transient grew from 74.4 to 96 ns with the offset phase, and the whole run takes more than the 30 minutes that CI aims at on 8 cores.

Four faults are planted, each a patch applied to a copy by signoff: bit 1's bias resistor drawn end for end in the bank's layout (`trim_resistor_reversed`, caught by LVS in `signoff/vband_core.toml`), stage 1's base and collector line lengths swapped in `vband_top`, which moves the model's figures with the circuit's (`stage1_lines_swapped`, caught by s11_band, -0.59 dB at ff), the detector filter resistor drawn a tenth as long (`detector_filter_short`, caught by detector_ripple, 1.65 mV at ff), and the best code taken one cycle late in the logic (`best_code_late`, caught by logic_bench). The figures are from the faults check of the clean-clone run. The design review and the tests or runs that cover it are in `doc/design_review.rst`.

Where the specification names a package, the one used here is the same (numpy, scipy, scikit-rf); matplotlib draws the plots and pytest runs the model tests.
