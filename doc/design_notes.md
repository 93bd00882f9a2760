# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix. Figures name the run that gave them and are schematic simulations unless stated.

## Gain chain

- **Collector and next base merged into one node.** The first model chain used 30 um cap_rfcmim couplers between stages. The collector node then showed a negative capacitance once its line was removed, because the next stage's base line sat on it through 1.35 pF, and the line sizing had nothing to resonate. The interstage couplers are now the smallest cap_rfcmim (7 um by 7 um, about 80 fF at 62.5 GHz), so the two tanks stay separate.
- **Chain unstable with unloaded collectors.** With plain collector lines the model chain had K below 1 from 41 to 53 GHz and S11 above 0 dB. At a stage voltage gain near 30 the Miller capacitance through Cbc reached 300 fF on the next base. Each cell now has an rppd across its collector line (35, 63 and 62 ohm for stages 1 to 3). It carries no DC because both ends sit at vcc. The sparam bench gives k_min 7.6 at tt and 1.6 at ff.
- **Input match out of reach with one coupler.** Stage 1's base node is about 170 ohm at resonance, which needs a series capacitance near 34 fF for the L-match to 50 ohm. One 7 um cap_rfcmim is about 80 fF, and the scan of the base line alone gave at best -6.7 dB of S11 across the band. A second 7 um cap_rfcmim in series at rf_in halves the series capacitance.
- **Line sizing did not converge.** Each node's loading depends on the other five lines. The plain fixed-point iteration jumped between solutions and once gave a negative node capacitance on stage 2. The sizing now under-relaxes each update (factor 0.3, 60 passes), and the full-wave check of Eqs. (5) and (7) is run on the final lengths.
- **Model and circuit disagree by several dB.** The first model chain, cascaded from three-port Y-parameters of each cell, read 0.2, 0.7 and 2.8 dB high at 62 GHz for one, two and three stages at tt on the extracted core, with the peak 2 to 3 GHz low (ngspice AC runs of the same netlist cut after each stage, same terminations and grid). Two causes were found by comparing stage by stage:
  - The model grounded the cold end of every line. In the circuit the base line ends on the cell's 1.9 pF bypass with its 40 ohm damper, and the collector line on its bypass and the 0.5 ohm supply strap. With 1 nF ideal capacitors added at every cold end in the ngspice run, the two agreed within 0.13 dB for three stages. The base cold ends alone gave 1.9 dB of the 2.8 dB.
  - The continuous line took its loss as alpha l with a real Z0. With series R alone the real part of Zc carries the other half of the loss, so that line had a Q of 30 at 60 GHz instead of 15 and read 4 dB high on three stages against the ladder.
  - Fix: each cell is now extracted as a five-port (input, both ends of the base line, both ends of the collector line) with its shunt, supply strap and wire loads, and each line is a two-port between its ends, from Zc and gamma l of the lossy line. For one, two and three stages at tt the model now reads 0.04 dB low, 0.04 dB low and 0.02 dB high at 62.5 GHz, and the peaks agree within 0.5 GHz. The model bench (`signoff sim signoff/vband.toml model`, extracted core) gives a peak error of 0.25 GHz at tt and 0 at the other corners, with S21 at the calibrated code within 0.04 dB of the chain.
- **Lines sized by the first model.** With the corrected model the wave sizing at tt gives 124.4, 90.5 and 95.7 um on the bases and 108.8, 132.8 and 66.4 um on the collectors against the written 129.0, 91.4, 97.1, 179.9, 117.1 and 59.9 um. The written collector lines put stage 1's collector node near 53 GHz and stages 2 and 3 near 68 and 66 GHz by Eq. (15), so the built chain is staggered on its collectors as well. The corrected model on the re-sized lines calibrates tt, ss and ss_cold to code 0 and gives S11 of -7.7 dB at ff, against -8.6 dB with the written lines, so the circuit keeps its lines. Starting the sizing from the written lengths with targets read off them led to a different solution (57 um on stage 1's collector), because the node loading makes the fixed point non-unique. The two tests of the written lines were listed misses and the row line_sizing pending until the lines were sized again at chosen targets (next entries).
- **Trim bank barely moves the band at the first line set.** With the first sizing the gain peak moved only 1.25 GHz over the 16 codes and the search picked code 0 at tt. The collector tanks were loaded to a Q near 2. With the present line set the peak moves from 64.25 to 63.0 GHz and tt calibrates to code 6. The range is still well short of the planned 8 GHz, so ss calibrates to code 0 and ff to code 15.
- **Sized lines put the chain at the ends of the bank.** With every collector sized for 62.5 GHz at code 8 (the first plan), the model on the extracted core calibrated tt, ss and ss_cold to code 0 and gave S11 of -7.7 dB at ff. The collector nodes are loaded to a Q below 1: at 62.5 GHz each collector node, without its line, has 46 to 108 mS of conductance from its shunt and the next stage's input against about 30 mS of bank susceptance. The 62.5 GHz gain then moves by only 0.2 to 1.5 dB over the 16 codes, so the best code is set by the bank's loss as much as by the tuning. Three attempts on the model at the five corners (extracted cells, trim bank at all 16 codes, the bias scaled as the PTAT law would scale it), each recorded from `/tmp` scripts that call `vband_model.sizing` and `Chain`:
  - Targets scanned with the first bank (120 random sets of the six targets, collectors 58 to 70 GHz, bases 56 to 65 GHz). No set put all five corners inside codes 1 to 14. The best placed tt at 8, ss at 4 and ss_cold and ff_hot at 8, but ff at 15, because ss and ff lie 11 to 15 codes apart.
  - The same scan with a bank 1.5 times larger (units and switches alike, so its Q and its Con/Coff are kept) placed tt at 6 to 8, ss at 2, ff at 12 to 13 and ss_cold and ff_hot at 5 to 8. A bank twice as large placed them at 8, 4, 12, 8 and 8, but lost about 1.2 dB of S21 at ss to its own loss (14.8 dB). The bank was redrawn 1.5 times larger.
  - With the larger bank and the PTAT bias, the targets and the three collector shunts were chosen by the same search, for codes inside 2 to 13, the peak at code 8 at tt within 0.5 GHz of 62.5 GHz, 8 dB and 5.5 dB of cell gain at tt and ss, a gain spread under 12 dB and S11 at ff. The kept set (collectors 71.2, 63.8 and 67.0 GHz, bases 54.7, 61.7 and 56.2 GHz, shunts 39, 49 and 55 ohm) calibrates the extracted chain to codes 6, 2, 12, 6 and 8 at tt, ss, ff, ss_cold and ff_hot (spread bench). The sizing's lengths are written in `vband_top`, and the two tests of the written lines pass.
- **Gain spread over the corners.** S21 at 62.5 GHz at the calibrated code ran from 16.6 dB (ss) to 32.6 dB (ff) with the stage current held near 6 mA. In the model, scaling the whole mirror by T / 300.15 K took that to about 13.5 dB on the sized lines, and by (T / 300.15 K)^1.5 to 11.7 to 12.0 dB. The floor is process, because ss and ff_hot, both at 85 C, still lay about 11.9 dB apart. The bias built for the T / 300.15 K law (bias section) runs a little more current where beta is low, and lower shunts on stages 2 and 3 (49 and 55 ohm, were 63 and 62 ohm) take more gain at ff than at ss. The spread bench gives 11.70 dB on the extracted core (16.73 dB at ss to 28.43 dB at ff) against the 12 dB of the row gain_spread.
- **Stage 1 cell gain.** Stage 1's 25 ohm shunt kept its cell at 7.56 dB at tt and 4.81 dB at ss against the 8 and 5.5 dB of the gain budget. Three attempts on the cell bench and the model: the sized lines with a 32 ohm shunt gave 7.60 dB at tt and about 5.2 dB at ss, and 40 to 43 ohm gave 8.1 to 8.3 dB and 5.8 to 5.9 dB (model), which needed a retune of the targets. The kept 39 ohm gives 8.20 dB at tt and 5.99 dB at ss on the cell bench, and both rows are met. The price is S11 at ff, -8.7 dB at the worst code within 0.55 dB of the best, so the -10 dB stretch is missed there (sparam bench).

## Model extraction

- **ngspice .sp with many ports is very slow.** One deck with all 13 ports (three cells, couplers, trim bank, detector) did not finish in 10 minutes, and 9 ports at 11 points took 38 s. The extraction now runs one small deck for each cell (3 ports) and one for the passives (6 ports), 3 s in all.
- **Base starved by the bias fixture.** A servo that held the stage current fed the base through 1 Mohm, so the device sat at 0.26 mA. The extraction now biases the cells from vband_bias itself, as on the chip.
- **Chain noise in the model.** The model had the chain's gain and centre frequencies but not its noise. Each extraction deck now runs .sp with its noise option and writes the ports' short-circuit noise current correlation (cy_i_j) beside the S-parameters; the lines add 2kT (Y + Y^H) at the corner's temperature, and the noise figure is taken from one nodal network of all the parts between 50 ohm source and load. A passive chain at 290 K gives its own loss as noise figure in the tests. Against a .sp noise run of the whole chain at the calibrated code (`signoff sim signoff/vband.toml model`, extracted core) the model reads 0.002 to 0.003 dB low at all five corners. The extraction with noise takes about 20 s at one corner.

## Benches

- **Noise figure of 93 dB.** ngspice gives noise spectra as densities in V per root Hz, and the first noise deck used them as power densities. It now squares inoise before dividing by 4kT0R.
- **Cal result lost after linearize.** The cal deck computed the final code and cal_done in the transient plot, then called linearize, which makes a new plot, so neither vector was found and no gain was printed. The code and cal_done are now printed before the Fourier step.

## Bias

- **Stage current drift at ss and ff.** The first bias cut (50:5 PMOS mirror of 0.5 um length, textbook ballast) gave -12.4 % at ss, -12.9 % at ss_cold and +10.9 % at ff. Three errors added: the PMOS ratio fell to 8.4 to 9.7 because the diode and the output saw unequal Vsd, the base current was under-compensated as beta ran from 220 to 1760, and the Nx=6 device self-heats more than the Nx=1 reference at equal Vbe (10 % more current per Nx). The fix is a longer and wider PMOS pair with a 2.6 kohm level shift, a 15.5 kohm reference-side ballast and a 41:5 ratio. The bias bench now gives 0.5 % at tt and 7.7 % at ss_cold.
- **Stage current held flat while the gain falls when hot.** Against the intended law, 6 mA * T / 300.15 K (5.06 mA at -20 C, 7.16 mA at 85 C), the mirror above gave -20.0 % at ss and +22.4 % at ff, because it held every stage near 6 mA at every temperature. The bias bench now judges the error against the law at the corner's own temperature and prints law_ma.
- **PTAT cell behind the 1 um mirrors as they were.** The first open-loop cell was a Widlar pair (xqa Nx=1, xqb Nx=6, 490 ohm rppd emitter resistor) fed 300 uA from the pre-mirror, with a 4.9 kohm rppd from its input node to ground that takes Vbe/R and so steepens the cell's slope. Its output reached the reference through a 41:5 copy of the old PMOS pair with its 2.6 kohm shift. The bias bench gave +7.8 % at tt, -4.4 % at ss, +15.9 % at ff, +0.5 % at ss_cold and +18.9 % at ff_hot. Two errors added. The output mirror's ratio ran from 7.81 at ss_cold to 8.64 at ff_hot, because xmout's Vsd (vcc less vref) runs from 0.2 to 0.44 V while the shifted diode's falls as it gets hot. The cell's current over T ran from 106.9 uA at ss to 120.4 uA at ff. Single-corner runs at tt moved it by -2.1 and +1.1 % for the rppd corners, -1.0 and +1.4 % for the MOS corners (through the pre-mirror) and -1.2 and +1.0 % for the supply.
- **Longer PMOS mirrors too slow for the bench.** At l = 2 um with 40 um fingers a mirror deck held the ratio within 1.8 % over a Vsd of 0.2 to 0.45 V, but the 1 ns supply ramp drags the gates to vcc through their gate capacitance, and only the 100 to 130 uA diode currents pull them back. With 24 um fingers the stage current was still 0.4 mA at 60 ns at tt. The mirrors stay at l = 1 um, and the Vsd is matched by a cascode instead (next entries).
- **Wide single-finger cascode.** A PMOS with its gate at ground, 37 um in one finger, gave 0.91 V of Vsg at 150 uA against 0.67 V for 100 um in five fingers of 20 um, and the PTAT mirror's ratio at ss was 6.21 against 5.80 with three 8 um fingers. Every PMOS in the block keeps fingers of 8 um as before.
- **Cascode gate on a tap of the Vbe resistor.** With the cascode's gate at a third or half of the cell's Vbe, to make dp fall faster with temperature, dp rose to 1.1 V, the diode left saturation and the mirror ratio reached 6 to 19 against 5.8. Those runs still used single fingers of 60 and 100 um (entry above). The gate is at ground.
- **HBT and supply spread with the 15.5 kohm ballast.** With both cascodes (xmcin holds the pre-mirror diode's drain at 0.85 to 0.91 V, xmcp holds dp within 0.12 V of vref) and xqa at Nx=4, scans of the cell's two resistors gave at best 2.5 % at the five corners with -6.5 % and +9.1 % at the passives crossings, or 5.9 % and 6.8 % when the crossings were weighed alike. At tt the slow HBT lowered the current by 2.2 % and 1.14 V by 2.5 %. A 25.2 kohm ballast (was 15.5 kohm) over-compensates the base current, so the stages gain about 2.5 % where beta is low: 270 at ss against 640 at ss_cold and 2000 at ff. The bias bench now gives +1.3 % at tt, +1.1 % at ss, -2.1 % at ff, +0.6 % at ss_cold and +2.3 % at ff_hot, with 1.18 to 1.51 mA of its own. At the crossings it gives -2.2 % at ff_hot_low, -0.7 % at ss_fast_passives and +2.1 % at ff_slow_passives. The balance relies in part on how the corners pair process, supply and temperature: at tt the current moves by -2.6 and +2.2 % between 1.14 and 1.26 V, and ff at 1.14 V and -20 C, which is not a corner, gives -9.2 % in a scratch run. The current at 50 to 60 ns is within 0.4 % of its value at 200 ns at ff and ss_cold.
- **ff calibrates to code 15.** With 4.95 mA a stage at ff (was 6.19 mA) the sparam bench's search picks code 15, 0.016 dB above code 14 (28.858 against 28.842 dB), so calibrated_code_high is missed at ff. Before, code 14 won by 0.010 dB over code 15. The top four codes lie within 0.1 dB at ff in both cases, so the row turns on the bank's reach, not on the bias. S21 at 62.5 GHz ran from 18.4 dB at ss to 28.9 dB at ff (10.5 dB, was 16.0 dB). With the bank 1.5 times larger and the lines sized again (gain chain section), ff calibrates to code 12.

## Trim bank

- **Bit 3 stuck on.** With one inv_1 driving both the eight gates and the eight bias resistors of bit 3, code 8 read the same as code 0 (step_min_ff of -15.4 fF). The bias resistors pulled the driver toward the floating nodes, which sit at 0 V while the switches are on, and it latched. An inv_4 a bit worked with 21 kohm but latched again at ss_cold with 10 kohm, and a shared driver made the steps uneven (1.97 against 2.42 fF). Each unit was then given its own inverter pair, and the steps became uniform.
- **Cal runs over the CI time budget.** Each cal run took 546 to 719 s of analysis time, and the whole `signoff run` needed about 160 CPU minutes, far over the 30 minutes that CI aims at. A profile of the first 4 ns of the cal deck at tt showed that the 45 bank switches, their 45 bias resistors and the 90 per-unit inverters took 46 % of the load time, because every switch and resistor carries the 62.5 GHz swing of its collector. The bank is now written as one unit for each bit with m = 2^k (the same devices, 15 units on the chip), driven by a gate buffer and a separate bias inverter per bit. Gate and bias are driven in parallel from the bit, so the resistors no longer load the gate driver and the latch above cannot form. The trim bench at tt moved from 48.20 to 48.63 fF at code 0 and from 77.75 to 77.72 fF at code 15, with steps of 1.93 to 1.95 fF. The cal runs now take 241 to 354 s each. The faster gate drive also brought the settle bench at tt from 1.01 to 0.96 ns.
- **Bank reach too short.** With 1.8 um units the extracted bank moved each collector by only 29.1 fF over its 16 codes at tt (60.4 to 89.5 fF, trim bench), too little for every corner to calibrate inside codes 1 to 14. Every unit is now 1.5 times larger: a 2.205 um cap_cmim, eight 3.045 um switch fingers and a bias resistor 1.5 times wider (0.75 um for bit 0, 6.9 kohm at tt). The on-state Q and the RC of each floating node stay as they were (Q at code 15 from 13.5 to 13.7 at tt). The extracted bank now reads 82.4 to 126.3 fF at tt, with steps of at least 2.16 fF and Q at code 15 of at least 10.1 at every corner. Code 15 against code 0 rose from 1.48 to 1.53, because the node strap did not grow with the units.
- **Gate drivers under 1.5 times the load.** A scratch deck (code bus buffer, drive block and the extracted bank) put each gate at 90 % of vcc up to 426 ps after the code bus edge at ss, against 351 ps with the old bank, and an off bit's floating node at 90 % of vcc after 870 ps, against 805 ps. Drivers one size larger brought the floating nodes in only 35 ps earlier at ss_cold, because their bias resistors set that time, so the drivers were kept. The lines are still sized for the old bank, and the cell bench on the extracted core lost 0.04 to 0.07 dB (4.74 dB at ss against 4.81 dB).

## Detector, holds and comparator

- **Detector slope at the ss level.** At -19 dBm the base swing is about one thermal voltage, so the rectified current changes little per dB. The first cut (Nx=1, 200 ohm degeneration, 12 kohm load with a replica subtraction and a cascode) gave 2.8 mV/dB, then 9.8 mV/dB at ss. Three attempts on the second cut: a 5 kohm load with the replica returned at the cascode source (12.7 mV/dB at tt in a scratch level-step deck), a triode NMOS in the degeneration to compress the current (4.6 to 5.5 mV/dB, dropped) and a 4 kohm load (10.3 mV/dB). The detector bench now gives 8.6 to 13.8 mV/dB against 20. The next step is a second gain stage or a two-cell piecewise-log detector, because the -25 to -5 dBm range must still fit in about 0.4 V.
- **Detector settling.** In the first cut the 12 kohm output node carried about 60 fF and the follower fell through a 2 kohm pull-down, so the largest step took over 1.45 ns. The second cut moved the filter ahead of the follower and gave it an active pull-down biased at about 20 uA with 300 fF on its gate node, after the first bias (7.5 uA, unbypassed) was kicked through the gate-drain capacitance and took 1 ns to recover. The power-up step now settles in 1.0 ns at tt, but the power-down step still recovers through the 5 kohm node with about 0.25 ns of time constant (attempts: a 4 kohm, 15 fF filter, a 4 kohm load, a smaller replica return). The settle bench gave 1.01 ns at tt and up to 1.55 ns at ss_cold against 1 ns. With the second-cut trim drivers it gives 0.96 ns at tt and 1.49 ns at ss_cold. A saved-node rerun of the ss_cold settle deck shows two tails. After the 0 to 15 step every floating node is settled 0.5 ns after the edge, but c3 (the 5 kohm node) still rises with about 0.35 ns of time constant and sets the 1.45 ns. An AC probe of c3 in the detector alone at ss_cold puts its pole at 0.72 GHz (5.4 kohm against 41 fF), and at 3.35 GHz once the 4 kohm, 15 fF ripple filter is removed, so the filter and the follower gate behind it set the tail. Turning off the detector devices' self-heating moved the settle figure only from 1.487 to 1.472 ns. A faster node needs a lower load or a smaller filter, which the slope and ripple rows do not allow in this topology. After a step that turns a bit off, the bit's floating nodes recharge through their 10 kohm bias resistors with about 0.2 ns of time constant, starting about 0.45 ns after the edge, and the drain junction capacitance they carry moves the tank until they settle.
- **Detector settling on the drawn core (R15).** The settle bench on the extracted core gave 1.49 ns at ss_cold. Three attempts, each on the settle bench at ss_cold and the detector bench at ff:
  - The ripple filter at half the capacitance and twice the resistance (8 kohm, 7.5 fF, the same 60 ps) takes 7.5 fF off the output node. Settling went to 1.45 ns, and the ripple at ff fell from 0.32 to 0.24 mV, inside the 0.3 mV row, with slope and current unchanged. It is kept.
  - Once more (16 kohm, 3.8 fF) the settling grew to 1.55 ns, because the follower gate and the resistor's own capacitance now set a slow second pole.
  - The follower's pull-down at about 32 uA instead of 20 uA, in case the falling steps slew, gave 1.46 ns and raised the supply current at ff to 0.63 mA against 0.6 mA. It was withdrawn.
  The tail is not the output node alone, so the next step is a saved-node run that splits it between the output node, the filter, the follower and the bank's floating nodes.
- **Hold tracking.** With the first detector the now hold was 13.7 mV off after its 0.5 ns window, because vdet recovered from the charge sharing only through the 2 kohm pull-down. With the second detector the error is 0.57 mV for a falling and 1.48 mV for a rising 0.35 V step (scratch deck at tt). A 100 fF hold tracked worse, so the hold stays at 30 fF. A later scratch deck steps the tone so that vdet moves by about 0.34 V, waits 3.5 ns for the detector to settle and lets the now hold track for 0.5 ns. It left 3.4 mV on a falling and 1.5 mV on a rising step at tt, 44.5 and 10.0 mV at ss_cold, and 1.6 and 1.2 mV at ff_hot, where the step is only 0.27 V. At ss_cold the falling step is most likely slew-limited by the follower's pull-down (about 20 uA into 32 fF is 0.6 V/ns), which was not confirmed.
- **Kickback left on the holds.** The PMOS pair moved the 30 fF holds by 0.15 to 0.27 V during the strobe and left 60 to 175 mV after reset, because the tail floated. A reset device on the tail brought the residue to 0.3 mV at tt. With a strobe every 4 ns at ff_hot the held value still drifts 18.9 mV over 70 ns.
- **Threshold sign.** An 8 % wider inn device gave -7.3 mV, because the now hold opens on the same edge as the strobe. A three-inverter strobe delay brought it to -4 mV, and an inn device 12 % narrower gives +6.2 to +7.1 mV at tt but 3.5 to 3.8 mV at ff and ff_hot.
- **Comparator at ss and ss_cold.** Kickback lifts both holds by about 0.3 V at ss_cold, which starves the PMOS pair, and the latch stalls at 0.5 to 0.6 V. At 1.14 V and -20 C the cross-coupled pair draws 16 uA at mid-rail against 57 uA at tt, so regeneration takes 500 to 700 ps. A static preamplifier in front of the latch decided correctly at ss_cold in the comparator bench (6.7 mV, 770 ps) but made three wrong decisions at tt, because its 47 fF input gates couple the two 30 fF holds through the common source. It was not adopted. Latch resizing did not move the 800 ps decision time at ss_cold, and doubling the preamplifier current did not either. The 55 mV dip of the now hold when it opens, which recovers in about 150 ps at ss_cold, also has to pass before a decision, so matched trk and trkb edges and larger holds come first.
- **Kickback neutralisation (R14).** Three attempts on the comparator bench and a scratch deck, none adopted:
  - Dummy PMOS devices the size of the pair on each input, source and drain driven by an inverted strobe, kept the rise of the holds under 14 mV at ss_cold (scratch deck), but the dummies switched before the tail rose and pulled the holds down by up to 0.17 V, and the latch still did not decide within the strobe. An inverted dummy channel also loads each hold with an estimated 90 fF while it tracks.
  - A 30 fF cap_cmim from each input to a node that an inverter on the tail drops from vcc, with the hold capacitor cut to 6 fF so the tracking load stays near 35 fF, a 24 um by 0.25 um pair of equal devices, dp and dn shorted instead of grounded during reset, and one strobe inverter. The latch decided at ss_cold (no wrong decision, +11.7 mV, 652 ps), but at tt the threshold fell to -8.5 mV with two wrong decisions. The kick node falls about 100 ps after the tail rises, so the holds still bump by about 0.15 V while the now hold is closing.
  - The same with the three-inverter strobe delay restored gave +16.1 mV and 729 ps at ss_cold and -4.8 mV with two wrong decisions at tt. The residual kick depends on the corner, so the threshold moves by about 20 mV from tt to ss_cold, and an imbalance that makes it positive at tt would leave it above 20 mV at ss_cold.
  - The latch is also slow apart from the kick. At ss_cold the outputs regenerate from about 0.45 V, near the NMOS threshold, with a time constant of 80 to 100 ps, so even with the kick removed the decision takes 600 to 700 ps against 200 ps.

- **Holds and comparator, second cut.** Each hold now drives its own PMOS follower (8 by 0.3 um in its own n-well, about 40 uA from a current source with its own bias branch), and the comparator has a static NMOS preamplifier (12 by 0.4 um pair, 5 kohm rppd loads) in front of an NMOS StrongARM. The offset trim is a set of binary current sinks on the inn side of the preamplifier's output, which is the latch's input, with 28 fixed units on the other side. Figures below are from scratch decks with ideal hold inputs and from `signoff sim` runs of this revision at tt unless a corner is named.
  - The first cut put the StrongARM's inputs on the followers directly. The input pair's turn-on charge pulled each follower output down by about 0.25 V, the follower switched off, and the best hold's sample moved by 0.2 V through the follower's gate. The preamplifier takes that charge on its 5 kohm outputs, and the held values now move by under 0.2 mV over 60 ns at tt (hold_droop).
  - A 24 by 0.5 um follower loaded the 30 fF hold so much that the sample's pedestal settled over about 0.5 ns, past the decision. The 8 by 0.3 um follower settles in about 0.2 ns. The NMOS dummy at 2 um left +15 mV of pedestal and at 1 um -19 mV; 1.5 um leaves -0.6 mV at tt, -5 mV at ss_cold and +5.7 mV at ff_hot.
  - With the SR latch's gates on the StrongARM outputs, the last verdict moved the threshold by about 3 mV, which gave two wrong decisions at tt in the comparator bench. Equal inverters between the StrongARM and a NOR latch removed it (no wrong decision at tt and ss_cold).
  - The systematic threshold at trim 16 (ideal inputs, old 16 fixed units) ran from -1 mV at ss to +28 mV at ff_hot, because the now hold's closing transient is still passing through the follower and preamplifier when the latch fires. The LSB is 1.1 to 1.4 mV at 2 um trim units and was cut to 2.8 um. That spread does not fit in 31 LSB, and at tt the cancellation saturates at trim 31 with -0.44 mV of threshold.
  - Open: the decision takes 356 ps at tt and 575 ps at ss_cold against 200 ps, the best hold droops 4.9 mV over 60 ns at ff_hot through its off switch, and a 0.3 V rising step of vdet leaves 1.9 mV after 0.8 ns at tt.
  - Bench run time: the offset bench's twelve 5.7 ns transients at a 2 ps step took 64 s of wall time at tt on one core, near the 63 s a sample of the previous bench. The 2 ps step has not yet been checked against a 1 ps run.

- **Holds and comparator, third cut.** The comparator now takes the best hold on inp and the now hold on inn. The detector's vdet falls as the output rises, so cmp high means that vbest - vnow exceeds the threshold, that is, the now code is better. Every comparator bench is wired that way and states the threshold as the held difference vbest - vnow at the decision. Ideal-input figures below come from a scratch deck with both holds fed from sources at 0.2 V (best hold closing 1.5 ns before the strobe, now hold closing on the strobe edge), and mismatch figures from fixed seeds of the kit's mismatch library.
  - The corner spread of the threshold came from the now hold's switch. Its 4 um NMOS closed one inverter delay before its PMOS and dummy, so the held node dipped by about 57 mV for some 60 ps (tt) just as the latch fired, and the follower and preamplifier carried it into the decision. The PMOS never conducts below 0.45 V, so it only added charge and a late edge. A 1 um NMOS alone with a 0.5 um dummy gives the same threshold (within 0.9 mV) whether the now hold closes on the strobe edge or 0.5 ns before it, at tt, ss_cold and ff_hot.
  - A second error had memory. The follower's mirror gate was kicked through the mirror's drain capacitance when vout stepped and recovered over about 3 ns, so a hold that opened on a level 0.3 V away still carried 18 mV of follower error 1 ns later and moved the threshold by 26 to 33 mV (ideal-input deck, tt). A 0.3 um mirror without its bypass capacitor still moved it by 23 to 33 mV. An 11 kohm rppd load cut it to 9 to 14 mV and a 6 kohm load is kept (about 75 uA a follower at tt). What remains is the follower's own settling, at most about 1.5 % of the step 1 ns after the hold opens, which in the search is a small share of the code-to-code step. The comparator benches now let both holds track through the detector's start-up, as they track the same reading through the offset phase, so the first sample no longer starts from the start-up level.
  - The latch's own offset dominated the random part (sigma about 9 mV over nine seeds at 5 kohm loads and a 4 by 0.13 um input pair). With 10 kohm loads and a 4 by 0.2 um latch pair it fell to about 4.5 mV, and the preamplifier pair was then widened from 12 to 16 by 0.4 um.
  - The trim bits are built from one 0.5 by 5.2 um finger (1 to 16 fingers), with 15 fixed units on a1. With narrow single devices the threshold after cancellation sat at 2.1 mV at tt, above one LSB. With 5.2 um fingers the systematic threshold at mid-range is within 1.6 mV of zero at every corner, so the crossing sits near trim 15.5 (trim 16 after cancellation at all five corners). The LSB is above the 1 mV aim, because the range must hold 3.5 sigma of the random part (about 16 mV at tt) at the corner with the smallest LSB. With 4.6 um fingers it reached 1.64 mV at ss.
  - The strobe drives the latch's tail and resets directly. The two delay inverters had let the old switch's transient pass. With them gone and the changes above, the comparator bench went from 356 to 326 ps at tt and from 575 to 520 ps at ss_cold.
  - Speed, three attempts at ss_cold on the ideal-input deck, none adopted. Both latch outputs fall to about 0.55 V, near both thresholds at 1.14 V and -20 C, and regenerate slowly from there, so outm needs about 210 ps to cross mid-supply and the output inverter another 250 ps, and the NOR latch adds about 120 ps. A tail of 12 um, an 8 by 0.2 um input pair, 4 um cross-coupled NMOS, skewed output inverters and 6 um NOR PMOS gave 574 ps against 590 ps at 3 mV. PMOS cross-coupled devices of 8 um gave 627 ps. A 12 um tail with 6 um NMOS and 8 um PMOS cross-coupled devices gave 578 ps. Closing 200 ps at ss_cold needs a latch that regenerates at low supply (a double-tail latch) or a much larger preamplifier gain, so that the latch starts from tens of millivolts.
  - Droop. With the 4 um switch and PMOS switch the best hold lost 4.9 mV over 60 ns at ff_hot, and with the 1 um switch 1.2 mV. The leak is the off switch's subthreshold current from the held 0.4 V to an input at 0 V. Three attempts to lower it: a 0.2 um switch length gave 3.9 mV (most likely a reverse short-channel effect, which puts the threshold voltage lower there than at 0.13 um), two 2 um switches in series gave 6.7 mV (the middle node's junction leaks to ground and takes both holds with it), and a 2 um switch gave 2.4 mV.
  - Tracking. At tt the now hold is 1.56 mV off 0.8 ns after it opens on a rising 0.3 V step. Of that, 0.94 mV is vdet itself still recovering from the charge that the hold draws, and the rest is the follower's Cgs coupling its slow rise back into the held node through the switch. With an 11 kohm load the error was 2.8 mV, and with 8 kohm 2.1 mV. The detector's recovery alone leaves only 0.06 mV of the row for the hold at tt.

| Row | tt | ss | ff | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| comparator_decisions (wrong) | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_speed (ps) | 323 | 490 | 225 | 516 | 250 | 200 |
| trim after cancellation | 16 | 16 | 16 | 16 | 16 | 0 to 31 |
| threshold after cancellation (mV) | 0.95 | 0.62 | 1.69 | 0.37 | 1.94 | |
| threshold at trim 0, ideal inputs (mV) | -21.3 | -23.5 | -20.1 | -18.6 | -19.9 | |
| threshold at trim 31, ideal inputs (mV) | 20.0 | 22.6 | 17.0 | 17.9 | 20.0 | |
| LSB, ideal inputs (mV) | 1.33 | 1.49 | 1.20 | 1.18 | 1.29 | 1.5 |
| hold_tracking (mV) | 1.56 | 1.43 | 1.56 | 2.08 | 1.52 | 1 |
| hold_droop (mV) | 0.03 | 0.03 | 0.09 | 0.01 | 1.21 | 1 |

The comparator rows are from `signoff sim signoff/vband.toml comparator --corner NAME --samples 0` with 5.2 um trim units, the hold rows from `signoff sim signoff/vband.toml comparator hold_tracking hold_droop --corner tt,ss,ff,ss_cold,ff_hot --samples 0 -j 3` with 4.6 um units, which do not touch the holds (schematic). The trim 0 and trim 31 thresholds come from the ideal-input deck with 5.2 um units.

- **Crossings, third cut.** `signoff sim tests/cases/crossings.toml comparator hold_tracking hold_droop --corner ff_hot_low,ss_fast_passives,ff_slow_passives --samples 0 -j 3` (revision with 4.6 um trim units, schematic) made no wrong decision at any crossing, with trim 16, 15 and 16 after cancellation. The decision took 333 ps at fast and hot at 1.14 V, 511 ps with slow devices and fast passives and 217 ps with fast devices and slow passives, within the 1 ns strobe. Tracking gave 1.56, 1.00 and 1.89 mV and droop 1.21, 0.04 and 0.08 mV in the same order.
- **Step size of the offset bench.** On the revision with 4.6 um trim units, the nominal comparator_offset run at tt gave trim 16 and 0.953 mV at the 2 ps step and trim 16 and 0.869 mV at 1 ps. It takes 73 s of user time at 2 ps and 101 s at 1 ps.
- **Supply current.** Both holds and the comparator draw 265 uA at tt with the strobe low (operating point, trim 0, revision with 4.6 um trim units), of which the two followers take about 125 uA. The preamplifier's gain is 3.9 and the follower's 0.73 at a 0.2 V input.
- **Comparator mismatch run, third cut.** On the revision with 4.6 um trim units, `signoff sim signoff/vband.toml comparator_offset --corner tt --samples 30 -j 3` gave a 3-sigma spread of 3.50 mV against 4 mV, and every sample at 0.24 mV or more (0.24 to 3.12 mV). The trim after cancellation ran from 9 to 22 (sigma 3.3 codes), inside 0 to 31 with about 3.5 sigma on each side of the mean of 16.6. The 30 runs took 2060 s of user time, 68.7 s a sample, against 63 s a sample for the bench of the first cut.
- **Comparator mismatch run with 5.2 um trim units.** The same command gave a 3-sigma spread of 3.11 mV and every sample at 0.10 mV or more (0.10 to 3.12 mV), with the trim after cancellation from 9 to 23 (sigma 3.5 codes). The 30 runs took 1988 s of user time (674 s of wall time on three cores), 66.3 s a sample, against 63 s a sample for the bench of the first cut. The holds tracking through the start-up and the two follower resistors are the likeliest reasons for the rise from the 64 s of the second cut, which was not traced further.

## Drawn core

- **One drawn cell for three stages.** The first cut passed each stage's collector shunt, coupler and device size to `vband_gain_cell` as parameters, which an extracted netlist cannot take. The couplers and devices were the same in all three stages, so the cell lost its parameters and the shunts (25, 63 and 62 ohm) moved into `vband_top`, across each collector line. The cell bench now runs each stage's cell, shunt and lines in turn and reports the lowest gain. At tt that is stage 1, with 7.83 dB on the schematic against 9.78 and 9.17 dB for stages 2 and 3, so the per-stage budget row of 8 dB is now missed at tt by stage 1, which the input match loads.
- **Gain cell drawing.** Four slips were mended in the drawing script. The Metal1 to Metal5 ties of the capacitor bottom plates sat outside the Metal5 tab, so the four bottom plates came out as two nets apart from gnd (LVS). The TopMetal2 lead from the base stack was 1.6 um wide against 2.0 um (TM2.a). The emitter Via1 array was centred on the strip at y = 7.4075 um, off the 5 nm grid. The first extraction put 0.73 fF between bline and out, because the base lead ran 6 um from the collector lead and the two stacks sat 2.5 um apart, and stage 2 at ff fell to K = 0.996. Moving the stacks 4.4 um apart and the base lead 2.4 um further out gave 0.45 fF and K = 1.015 (cell bench, extracted cell, ff).
- **Trim bank drawing.** 1 by 1 via stacks left Metal2 to Metal4 pads under the minimum area (M2.d to M4.d), so every stack is 2 by 2. Two flat rppd implants 0.08 um apart broke pSD.b and EXTB.b, and the bit 2 resistor moved to leave 0.31 um. The rppd head's Metal1 is too narrow for a Via1 end cap (V1.c1), so each head has its own 0.43 by 0.4 um pad.
- **Bank capacitance after extraction.** The extracted bank reads 63.7 fF at code 0 and 89.3 fF at code 15 at tt, against 44.5 and 75.8 fF on the schematic (trim bench). About 8 fF is edge capacitance of the TopMetal1 and TopMetal2 node strap and about 2.7 fF a unit is drain to source coupling in the switch's own Metal1. A shorter TopMetal2 strap gave back only 2 fF. Every collector tank moved down, so with the lines of the schematic every corner calibrated to code 0 and S11 rose to -5.6 dB at ff (sparam bench). `make model` now simulates the extracted cells, and the lines were sized again (stage 1's collector from 261.7 to 179.9 um).
- **S11 at ff after extraction.** With the lines sized for the extracted core, S11 was -5.7 dB at ff against -7 dB, worst at the band edge. A scan of stage 1's base line (125 to 146 um) and the input coupler (6 to 9 um) on the sparam bench put the best at 129 um and 9 um (-8.5 dB at ff, -9.2 to -13.6 dB at the other corners). The stage 1 base target moved from 58.0 to 59.8 GHz, which the wave sizing turns into 129 um, and the input coupler is now 9 um by 9 um. The sparam bench gives -8.2 dB at ff.
- **Cal run time with the extracted bank.** Magic extracts each finger of the bank's switches as a device of its own, 120 in a bank and 360 in the chain. The first ff cal run on that netlist was stopped after 32 CPU minutes, and the tt run after 30, both unfinished, against about 5.5 minutes on the schematic. `layout/merge_fingers.py` merges the parallel fingers of each switch back into one device with the summed width, junction areas and perimeters, keeps every wiring capacitor, and the configurations take that netlist (signoff matches it against the schematic). The ff cal run then took 611 s of analysis time, with 155059 accepted and 12874 rejected time points. The merged bank reads 60.4 fF at code 0 against 63.6 fF for Magic's per-finger devices at tt (trim bench), because the two netlists do not give the PSP model the same finger layout. The merged netlist follows the kit's multi-finger device, as the schematic does.
- **Trim bank at 1.5 times the unit.** A 2.205 um unit cannot be centred on the 5 nm grid, so each one is placed by its top plate, which the PCell centres, and its MIM lies 2.5 nm off the column centre. The 3.045 um fingers moved the drain bus and gate bar up by 1.015 um, and the units with them. Bit 2's resistor, now 3 um wide, reached into bit 1's row, which moved down by 1 um to keep 0.9 um between the two bodies, and bit 3's 6 um resistor sets the lower edge. The cell grew from 68.3 by 12.2 um to 68.3 by 15.6 um and was clean in DRC and LVS on its first run. The layout fault patch was regenerated on the new resistor rows and is still caught by LVS.

## Calibration search

- **No second analysis with d_cosim.** The first loss figure ran a 62.5 GHz AC sweep of the 16 codes in the cal deck, forced through 1 ohm against the logic's 100 ohm, around the search transient. Every analysis after the first restarts the Icarus image, which refuses ("This VVP simulation has already run"), and the mismatched port counts that ngspice then prints void the run, before or after the transient. Ahead of the transient the logic never ran (code 0, cal_done low). The cal bench now takes each code's 62.5 GHz gain from the search itself, over 2 ns (125 tone periods) from 1.5 ns into the code's slot, and checks that every slot holds its own code. The loss is the best slot's gain less the gain of the code that the search left, at the real tone level, compression included.
- **Gain read 6 dB low.** The first version of that Fourier step divided the output amplitude by the open-circuit tone and gave 24.9 dB at ff where the forced bench gives 31.3 dB at the same level. The amplitude is now taken against half the open-circuit tone, as the bench did before. The readout is kept in `benches/cal_readout.inc`, and a model test runs it on a synthetic search with known slot gains (the best code before and after the code left, and a slot that holds the wrong code).

- **Offset phase against a stale best sample.** In the first tt cal run of the offset phase (`signoff sim signoff/vband.toml cal --corner tt`, extracted core, first cut of the buffered holds), the best hold took its one reading in the phase's first cycle while both holds still carried about 0.62 V from before the start. The now hold dumped that charge onto vdet as it opened, vdet jumped by up to 150 mV, and the best hold closed on the recovering reading, 18.3 mV below vdet, where a best sample of the search sits 15.9 mV below it and a now sample 14.1 mV below. The cancellation therefore balanced a tie 2.4 mV away from the search's, every code from 5 to 13 beat the best with a reading up to 4 mV worse, and the search ended at code 13 with the best slot at code 4 (0.46 dB lost). Both holds now track through the settle cycle before the phase, and the best hold takes a fresh reading in the first cycle of every step, as it does at the end of a taken slot. The same run then trimmed to 30, lost codes 1, 3 and 4 by less than 1.2 mV and ended at code 2 with the best slot at code 4 (0.04 dB lost). The two new hold-window terms are registered a cycle ahead, because as gates they borrowed time at the now window's latch (-0.14 ns) and took the cmp path into trk_best to three gates (-0.09 ns), and a complemented copy of start carries them, since its extra load cost the full-cycle paths from start 0.006 ns at the slow Liberty.

- **One best reading through the phase.** A variant in which the best hold read once, in the settle cycle, and closed 1.5 ns before the first strobe, as after a taken code, was run at tt, ss and ff_hot (`signoff sim signoff/vband.toml cal --corner tt,ss,ff_hot`, holds with resistor-loaded followers). Under the phase's five strobes the held best moved by 1 to 3 mV (kicks through the follower that did not fully return), so it sat about 3.5 mV below vdet when the search began, against 0.6 mV for a fresh best sample. Every code then won at tt and ff_hot, and both searches ended at code 15 (best slots 4 and 2). The same variant with the third cut of the holds and comparator (`signoff sim signoff/vband.toml cal --corner tt,ss,ff_hot` in a scratch tree) again ended at code 15 at tt (0.68 dB lost) and at ff_hot (0.69 dB), and on the best slot at ss. The fresh reading in every step was restored. The held values must settle within a fraction of a millivolt half a nanosecond after the best hold closes, which is the holds' and comparator's part of the budget.

- **Tie of the offset phase against the search's at ff_hot.** With the third cut of the holds and comparator, the cal bench at five corners (`signoff sim signoff/vband.toml cal --corner tt,ss,ff_hot` and then all five, extracted core) ended on the best slot or within 0.12 dB of it at tt, ss, ff and ss_cold, but at ff_hot the offset phase stopped at trim 11 and every code of the search then won, down to a reading 4.1 mV worse than the best, so the search ended at code 15 (best slot 2, 0.69 dB lost). The saved trace shows why. In an offset step the best hold closes 0.5 ns before the strobe, and at ff_hot its held value is still 4 to 5 mV below vdet when the latch decides, while in the search the best sample is at least 1.5 ns old and within 0.5 mV of the reading that it took. The phase therefore cancels a transient that the search does not have. A delay cell on the strobe in `vband_top` (sg13g2_dlygate4sd3_1, about 0.35 ns), so that the latch decides after the now hold and its dip on vdet have settled, left tt, ss_cold and ff_hot as they were, moved ff from code 7 to code 4 (0.12 dB) and broke ss (code 15, best slot 0, 1.34 dB), so it was withdrawn. With the single best reading of the variant above, the best's drift under the phase's strobes gave the same fault at tt. These are the three attempts on the loop's own tie. What is left is in the holds: a held value must settle to a fraction of a millivolt within 0.5 ns of its switch opening at every corner, or the offset step must give the best hold as much time as a code slot does, which the 15 % budget on the cal run does not allow at two cycles a step.

- **Offset slots with the search's own timing.** The fourth attempt on the tie gives each trim bit a whole code slot at code 8, run by the same slot ring as the search: the now hold tracks from 0.5 to 1.5 ns, the strobe is high from 1.5 to 2.5 ns, the decision is registered at 3.0 ns, and the best hold always takes a fresh reading from 3.0 to 4.0 ns, so at every decision the best sample is exactly as old as after a taken code. The offset phase grows from 10 to 20 cycles and the cal transient from 84 to 96 ns. With it (`signoff sim signoff/vband.toml cal --corner tt,ff_hot`, extracted core) the ff_hot phase ended at trim 15, against 11 before, and the search at code 0 with the best slot at code 2 (0.015 dB), with no decision more than 0.3 dB wrong. ss then failed the other way: the phase ended at trim 15, every code from 0 to 13 won while each was worse than the one before by 0.4 to 1.1 mV at the holds, and the search lost 1.03 dB (9 decision misses). The trace showed that only the first offset slot, which decides bit 4, had said that a tie loses at trim 15, and every later slot said that a tie wins. In that slot the best hold had tracked for 2 ns from the 0.66 V left on it since before the start and closed 1 mV below the settled reading. The best hold now tracks for three cycles and the now hold for two from the start cycle, with no cycle added, and the five corners end on or within 0.05 dB of the best slot with no decision miss (trim 16 at ss, 15 at ff_hot).
- **Reading drift with a held code.** A scratch run of the whole chain held at code 8 with the cal bench's tone and supply for 84 ns (tt, ff_hot and ss_cold, extracted core) showed vdet rising by 1.9 mV at tt with a time constant of about 8 ns, flat after 40 ns. Stage 3's current falls by 1.5 % over the same time (6.34 to 6.24 mA at tt) and the output amplitude by 0.06 dB, while stage 1's moves by 0.2 %. The large swing of the last stage shifts its mean base current when the tone starts, and the base feed (1 kohm in the cell and 0.5 kohm from the bias block) charges the cell's 5.7 pF of base decoupling with that time constant. With the search at 16.5 ns the held reading still moved by 0.5 mV (tt) and 0.6 mV (ff_hot) over the search. The longer offset phase doubles as the wait, and `make drift` (the search's now samples read from a 96 ns held-code transient at the corner's best code) gives 0.10 mV at tt against e / 2 of 0.75 mV.

- **Sensing bench.** `python3 -m vband_model.level benches/sensing.sp` takes the corner's own output level from the chain's AC search (-35 dBm plus S21 at the best code) and runs the detector, both holds and the comparator alone at that level: the offset search with the logic's slot windows inside the transient, one search whose best sample is judged 55 and 59 ns later at the level less and plus 0.3 dB, and the four cases of both orders. `signoff sim signoff/vband.toml sensing` at the five corners and 8 samples (schematic blocks) gave no wrong decision, trim 15 to 16 at the corners and 17 to 23 over the samples, with held differences of 3.2 mV (ss) to 13 mV. A run takes about 3.5 CPU minutes, 47 s of it the chain deck. With the dead band set to 0.01 dB the bench reported 3 wrong decisions at tt, so it does see them.
- **Detector second cut, not adopted.** A revision with a 7 kohm load, a 1 kohm base feed, a two-section filter and a narrower replica mirror met ripple, load and current at the five corners, raised the slope at -19 dBm to 10.2 to 19.2 mV/dB and the reading at the ss level from 47 to 63 mV, and brought code_settle to 0.89 ns at tt, 1.07 ns at ss, 0.61 ns at ff and 0.85 ns at ff_hot (settle bench, extracted core). At ss_cold the settle deck found no operating point (timestep too small), and the last revision that ran there gave 1.28 ns. Three attempts on settling are behind it: a halved filter resistor with 40 or 80 fF on the cascode node (0.87 to 1.10 ns for the detector alone), no filter with 37 fF on vdet (0.58 to 0.67 ns but 2.8 mV of ripple at ff), and the two-section filter (0.77 to 0.84 ns alone). With a 500 ohm base feed the load row failed at 0.40 dB. At ss_cold the chain's own envelope takes 0.64 to 0.94 ns to come within 0.02 dB after a code edge, so half the budget is spent before the detector settles. The detector of the revision before stays in place.

## Logic and co-simulation

- **$isunknown on a concatenation.** Icarus 13 read `$isunknown({...})` as true inside an if, which gave 764 false unknown-output failures. The testbench tests with a reduction XOR against x instead.
- **Closing line not last.** `$fatal` prints after the summary. The testbench ends with `$finish_and_return`.
- **sim_args path lowered.** ngspice lowers the case of a d_cosim sim_args path, and with capitals in it d_cosim only warned and ran with every output at 0. The image sits under build/rtl, all lower case, and the smoke deck reaches it through a lower-case link.
- **Timestep too small on the supply.** With an ideal source on vdd and a 0.5 ps maximum step, the smoke deck stopped at a pulse-source corner after dac_bridge edges. Moving source corners off the 0.5 ps grid fixed the deck with the logic but not every variant. Feeding vdd through 1 ohm with 10 pF of decoupling fixed every variant tried. The root cause is not established, and the cal and settle decks use both workarounds.

- **$isunknown on a computed bit-select.** In Icarus 13 `$isunknown` on a bit-select with a computed index always returns 1. The reset test compares each output bit against 0 and 1 instead.

- **Constant bit-selects in always blocks.** In the offset-phase RTL Icarus 13 answered each bit-select inside `always_comb` and `always_latch` with "sorry: constant selects in always_* processes are not fully supported", and the logic bench stops on any compiler message. The trim's per-bit logic is now made of continuous assignments, and the window latches read named wires.
- **Stale index in the offset phase.** The first version of the search counter was cleared at the start of the search, so it still held 15 from the last search through the offset phase. The decision flop for code 15 then fired on the offset phase's strobes and the code jumped to 15 four cycles into the phase (2405 failed checks). The counter is now cleared by cal_start.
- **Restart in a search not tested.** The first offset-phase testbench restarted the logic only inside the offset phase, and a design whose code step ignored the restart still passed. Four restarts, one in each cycle of a code slot, now catch it (1 to 20 failed checks on that design).

## Digital flow

The slow corner of the stock flow is the platform's slow Liberty (1.08 V, 125 C), below and above the block's own 1.14 V and 85 C, and no platform Liberty matches the ss corner. Every figure below is from `make flow` (routed, flow's own OpenRCX parasitics, one corner loaded at a time, 5 % derate).

- **Slow corner with the stock flow.** Slack was -0.279 ns at slow and +0.124 ns at fast, with no router violation. The worst path ran from cmp to best_code against its half-cycle budget (-0.279 ns), full-cycle paths through an and3 chain reached -0.221 ns, outputs -0.12 ns and the half-cycle paths into the falling-edge registers -0.110 ns. At the slow Liberty clock-to-output (0.29 to 0.34 ns) and setup (0.19 to 0.22 ns) take most of a half cycle.
- **Synthesis at the slow Liberty, ports unbuffered.** Slow -0.217 ns. Mapping changed one cell, and the gain came from dropping the port buffers (about 0.11 ns each). An ABC delay target of 450 ps gave the same netlist. The ports stay unbuffered.
- **Denser floorplan (50 %, density 0.75).** The half-cycle paths improved to -0.053 ns, but cmp fell to -0.242 ns and the outputs to -0.10 ns, so the 30 % floorplan was kept. The kept flow gives -0.203 ns at slow and +0.127 ns at fast. What remains needs the RTL to change (fewer gates from cmp to best_code, a shallower end-of-search compare), which would also move the cal runs, so slack_slow is listed. The reset release into the falling-edge registers has half a cycle and misses at slow. It is harmless in function, because their D inputs equal their reset values for two cycles after release, and no exception is set for it.

The second cut of the logic (offset phase, one-cycle windows, trim port) was taken through the same flow with `SIGNOFF_DIR=$PWD/build/flow bash flow/run.sh` at each step below, and its final figures come from `signoff sim signoff/vband.toml flow`, which gave the same numbers.

- **Adder after the last trim decision.** A binary search that sets bits from 0 and adds one after the last decision needs cmp to choose between the sum and the plain result. The full-cycle paths into the trim flops reached -0.278 ns at slow (mux, or3, the cmp mux and an inverter). The search now runs down from 31. Each step clears its bit and a high cmp sets it again, which ends on the same trim (the lowest at which a tie loses) without the adder.
- **cmp moved deep by ABC.** With the whole decision in one module ABC placed cmp behind three or four gates (-0.40 ns before placement), kept wires or not. cmp now enters a NAND2 for each decision flop inside `vband_cal_decide`, a module kept as a hierarchy, and one gate follows in the parent. Until that split cmp passed an a22oi and a nand2b and missed by 0.028 ns.
- **Ports behind an inverter.** The stock mapping builds a flop that resets to 1 (code[3], trim[4]) from a reset flop with an inverter at D and at Q, so those ports were driven by an inverter. `flow/cells_dff.v` (DFF_MAP_FILE) maps it to sg13g2_dfrbp_1 holding the complement, with the port on Q_N.
- **Port flops buffered in placement.** Where a port flop also fed internal logic, timing-driven placement put a buffer between the flop and its port (code -0.022 ns, code[3] -0.008 ns). The search is counted by an index of its own, and the code's hold term reads a complemented copy of the code, so every port flop drives only its port. A plain copy is merged with the port flops by yosys.
- **Code step through four terms.** The code's next value (step, end of search, hold, restart) mapped to an o21ai and an and4 (-0.048 ns). The next code is now precomputed (the next slot's, or the best code during code 15), and a decision flop of its own marks code 15 as taken.
- **start into the trim's keep flops.** start fans out to about 30 flops, and its buffer tree left 0.002 ns into the trim's keep flops. Only bit 4 needs clearing at the start of the phase, and it now gets it through its keep term, so start stays out of those flops.
- **Half-cycle figure lost with the latches.** `flow/slack.tcl` asked for rise-to-fall paths, which the latch checks are not, so it returned INF and `flow/run.sh` stopped. It now times the paths into the level-sensitive registers (setup against the opening edge, before any borrowing) and counts data pins and outputs with no timed path. The flow bench fails if there are any. The first stage of the reset synchroniser is tied high and is reported as tied.

Final figures, after the hold windows of the offset phase were added (the flow bench of `signoff run signoff/vband.toml`, routed, OpenRCX parasitics, 5 % derate):

| figure | slow | fast |
|---|---|---|
| worst slack (ns) | 0.011 (setup) | 0.086 (hold) |
| setup and recovery (ns) | 0.011 | 0.307 |
| hold (ns) | 0.198 | 0.086 |
| half-cycle setup into the window latches (ns) | 0.037 | 0.307 |
| half-cycle hold into the window latches (ns) | 0.348 | 0.146 |
| routed violations | 0 | |

Before those windows the same flow gave 0.027 ns at slow (reset recovery at trim[4]) and 0.088 ns at fast, with 249 cells and 5307 um2 of cell area (core 14747 um2, 36 % used): 67 flops, the 2 window latches, 21 clock buffers and 36 buffers from timing repair. No path is untimed at either corner.

The offset slots with the search's timing were taken through the same flow (`SIGNOFF_DIR=$PWD/build/flow bash flow/run.sh`, worst paths from a report script run in the flow's own make) at each step below.

- **Offset slots on a 22-cycle one-hot.** A one-hot step register over the whole phase, with the index, first and hold terms gated by an offsetting flop, gave -0.171 ns at slow, from that flop through three gates into the index flops.
- **Gating moved into flops.** A flop of its own for the index's clear and for the decision cycle of a code slot gave -0.036 ns, now from start through an inverter into finish and judging_last. stopping (start_next or start) became a flop fed from the start synchroniser, which took a third stage so that no logic reads the first, and gave -0.027 ns, now on the reset's recovery into 80 flops through two buffer levels.
- **Fewer flops.** The 22-cycle one-hot became two settle flops, a one-hot of the five trim slots and a searching flag, and the trim's decision cycles a registered vector. The next-code flops and that vector lost their reset, since their inputs come from reset flops and are defined two edges after rst_n, before the synchroniser releases. With the decision vector's restart term taken from start_n and the strobe window from a flop of its own, which no longer shares slot[1]'s fifteen loads, the slack is as below.

| figure | slow | fast |
|---|---|---|
| worst slack (ns) | 0.034 (setup) | 0.083 (hold) |
| setup and recovery (ns) | 0.034 | 0.319 |
| hold (ns) | 0.191 | 0.083 |
| half-cycle setup into the window latches (ns) | 0.105 | 0.335 |
| half-cycle hold into the window latches (ns) | 0.330 | 0.138 |
| routed violations | 0 | |

## Recorded runs

- **Transient against .sp (R9).** The forced bench holds the best code from a 62.5 GHz AC search and runs a 4 ns trapezoidal transient at a 0.5 ps maximum step. At tt with code 7 (`signoff sim signoff/vband.toml forced --corner tt`, schematic) the transient gain at -45 dBm is 25.55 dB against 25.52 dB from the AC analysis, 0.03 dB apart. At the cal level of -35 dBm the same transient reads 0.37 dB lower. That difference is compression in the last stage, not integration error, so the cal gain carries it.
- **First tt cal run.** Before the stage-1 shunt was lowered to 25 ohm, `signoff sim signoff/vband.toml cal --corner tt` calibrated to code 1 with cal_done high and a tone gain of 25.65 dB (schematic). Its transient took 647 s of analysis time while eight other simulations shared the machine.
- **Cal CPU time.** In the `.ci/run` of the revision with the per-unit trim drivers on a clean clone, the 13 cal runs (five corners and eight mismatch samples at tt, eight at a time on 8 cores) took 546 to 719 s of analysis time each, as ngspice reports in each run.log, and the whole run took 23 minutes of wall time and 162 CPU minutes. A CI run of that revision ended in SIGNOFF FAIL on the spec check after 61 minutes, and the part of its log that was kept shows no failing item. With the per-bit trim drivers the 13 cal runs took 234 to 329 s each in the clean-clone `.ci/run`, and the whole run took 14 minutes of wall time on 6 cores. The same revision, run by `signoff run -j 8` pinned to two cores, ended in SIGNOFF FAIL after 51 minutes, because four of the eight mismatch cal runs had not finished within the bench's 30-minute limit, while the cal runs that started first took 1104 to 1470 s. That is the likeliest cause of the CI failure. The cal bench now allows 60 minutes a run, and the same two-core run of the final revision ended in SIGNOFF OPEN after 49 minutes, with every cal run finished in 1134 to 1559 s. That is still over the 30 minutes that CI aims at on such a machine.
- **Cal run time hangs on numerics.** Writing the bank switch's junction geometry once as .param expressions, the same values, left the trim bench unchanged to every printed digit, but the ff cal run of a clean-clone `.ci/run` was still computing after 19 minutes instead of about 5.5, on an otherwise idle machine. The change was withdrawn, and the cause, most likely a different time-step path at ff, is not found yet. A cal run's time can therefore jump with changes that do not alter the circuit, which the 60-minute limit covers only in part.
- **Comparator mismatch run.** `signoff sim signoff/vband.toml comparator_offset --corner tt --samples 30` ran the threshold search of the comparator bench alone on 30 mismatch samples of the detector, holds and comparator, one run at a time. The threshold had a mean of 8.3 mV and a standard deviation of 5.0 mV (3-sigma 15.1 mV against 4 mV), from -1.44 to 17.3 mV, so two samples would call a worse code better. The nominal run gives 7.0 mV, as the comparator bench does. The 30 runs took 31.5 CPU minutes, about 63 s each.
- **Cal runs on the extracted core.** In the clean-clone `.ci/run` of the revision that drew the core (8 cores, `make crossings` running beside it on one core), the 13 cal runs took 467 to 721 s of analysis time each: tt 571 s, ss 524 s, ff 721 s, ss_cold 531 s, ff_hot 626 s, and 467 to 565 s for the 8 mismatch samples. Each run rejects one time point except ff, which rejects 13253 of 168186. A saved run of the ff deck spreads the short steps evenly over the 74 ns, not at the logic's edges, and shows no tone other than 62.5 GHz and its harmonic on any saved node. Three 30 ns runs of the same deck rejected 6153 points (273 s), one with the detector fed from a 50 ohm dummy instead of rf_out (226 s) and one with the tone 6 dB lower (225 s). The detector's response at the ff output level (0.2 V of 62.5 GHz at rf_out) sets the time step there. The whole `.ci/run` took 23.5 minutes of wall time and 170 CPU minutes, of which the 30 comparator mismatch runs take about 32. A second clean-clone `.ci/run` of the same circuits, with nothing else running, took 28.5 minutes and 218 CPU minutes, with the cal runs at 614 to 884 s (ff the longest again), so the run is close to the 30 minutes that CI aims at on 8 cores.
- **Crossings.** `make crossings` ran the cell, trim, bias, detector and comparator benches once, outside CI, at fast and hot at 1.14 V (ff, all passives bcs, 85 C), at slow devices with fast passives (ss and HBT wcs, res and cap bcs, 1.14 V, 85 C) and at fast devices with slow passives (ff and HBT bcs, res and cap wcs, 1.26 V, -20 C), on the extracted core. Slow and cold is the ss_cold corner. The trim bank (steps 1.32 to 1.93 fF, Q 12.2 to 14.0) and the bias (errors 0.2 to 6.7 %, own current 0.94 to 1.01 mA) meet their rows at all three. The detector misses only its slope row, as at the five corners (8.4 to 13.7 mV/dB), and meets ripple, loading and current. The gain cell gives 8.11 and 11.14 dB at the two fast crossings, but stage 1 falls to 4.34 dB with slow devices and fast passives, below the core's 4.7 dB, because the low-resistance shunt loads it further. At fast devices with slow passives stage 2 alone has K of 0.96, so the figure there is its maximum stable gain. The comparator does not decide at fast and hot at 1.14 V nor with slow devices and fast passives, and takes 470 ps at fast devices with slow passives. The cell and comparator cases are listed in `signoff/pending` (crossing_cell, crossing_comparator).
- **Output 1 dB compression at 62.5 GHz.** The compression record (`signoff sim tests/cases/records.toml compression --corner tt --samples 0`, the command of `make compression` without its re-extraction, extracted core, run beside a `signoff run` on the other cores) held code 4 from its AC search at 62.5 GHz, where the small-signal gain is 24.92 dB. The transient staircase from -37 to -30 dBm read 24.61 dB at -37 dBm falling to 23.44 dB at -30 dBm, so the input 1 dB compression point is -31.97 dBm and the output point -8.05 dBm. The gain drifts by -0.003 dB/ns at that level, so the steps are settled. The run took 16 minutes of wall time and 14.6 CPU minutes. The specification sets no limit on compression.
- **Calibration over 30 mismatch samples.** `make cal-mismatch RECORD_JOBS=7` (the cal bench of `tests/cases/records.toml` at tt, nominal run and 30 fixed-seed mismatch samples of every device, extracted core, seven runs at a time on an otherwise idle machine) finished every search. The tone gain after the search runs from 17.32 to 26.93 dB (mean 23.48 dB, sigma 2.10 dB; lowest at sample 19), all above 14 dB, and the search loss from 0 to 0.45 dB (mean 0.09 dB; highest at sample 1), all within 0.55 dB. Sixteen samples leave the best code itself. The comparator's threshold spread over mismatch (3-sigma about 15 mV at tt, row comparator_offset) cost no sample more than 0.45 dB; each sample's own threshold was not read out, so how close a sample came to a wrong decision is not known. The 31 runs took 539 to 797 s of analysis time each, 53 minutes of wall time and 329 CPU minutes.
- **Crossings after the RF chain's second cut.** `make crossings`, now with the sparam bench, ran once outside CI on the extracted core (lines, shunts, bank and bias of this revision). The calibrated code is 6 at fast and hot at 1.14 V (S21 at 62.5 GHz 26.2 dB, S11 -8.97 dB), 0 with slow devices and fast passives (15.34 dB, S11 -10.84 dB) and 9 with fast devices and slow passives (30.35 dB). At that last crossing S11 reaches -4.78 dB at the worst code within 0.55 dB of the best, against -7 dB. The revision before the second cut, run the same way, gave code 0 and 14.01 dB with slow devices and fast passives and -5.86 dB of S11 with fast devices and slow passives, so both misses were there before. Stage 1 of the cell now gives 5.62 dB with slow devices and fast passives (was 4.34 dB). The trim bank (steps 2.04 to 2.99 fF, Q 12.3 to 14.2) and the bias (errors 0.7 to 2.2 %) meet their rows at all three, and the detector and comparator miss the same rows as before. The chain's misses are listed as crossing_chain.
- **Clean-clone runs of the RF chain's second cut.** `.ci/run` on a clean clone (shared/ beside it, empty HOME, 8 cores) took 1852 s with `make crossings` running on one more core beside it. Its 13 cal runs took 590 to 805 s of analysis time each: tt 613 s, ss 609 s, ff 728 s, ss_cold 614 s, ff_hot 805 s, and 590 to 656 s for the 8 mismatch samples. A second clean-clone run of the same circuits, with nothing beside it, took 1822 s, with cal runs of 533 to 740 s: tt 547 s, ss 542 s, ff 631 s, ss_cold 533 s, ff_hot 740 s, and 545 to 638 s for the samples. A third clean-clone run, of the final revision (the same circuits, comments and documents changed), took 2084 s with nothing beside it, with cal runs of 581 to 897 s (ff_hot 897 s). Every cal run rejected one time point, and the three runs gave the same figures. The run is over the 30 minutes that CI aims at, by 0.4 to 4.7 minutes, and the cal runs take longer than the 490 to 720 s of the revision before (larger bank, lower ff output level). The spread bench takes 72 s on one core.
- **Clean-clone run of the comparator and logic second cut.** `.ci/run` on a clean clone (shared/ beside it, empty HOME, 8 cores, nothing beside it) took 2367 s. Its 13 cal runs took 686 to 823 s of analysis time each: tt 704 s, ss 686 s, ff 823 s, ss_cold 718 s, ff_hot 776 s, and 709 to 809 s for the 8 mismatch samples. The cal transient is 84 ns against 74.4 ns before (the offset phase and its settle cycle), 13 % longer, and the tt run took 15 to 29 % longer than in the three clean-clone runs before, so the offset phase costs more than the 15 % aimed at against two of those runs. The signoff run of the working tree, with three more cal runs and the model tests beside it, took 41.5 minutes.
