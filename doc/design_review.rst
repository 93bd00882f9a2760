Design review
=============

The plan was reviewed before any circuit was designed, against the specification only. Each row is a fault that the review showed with a concrete case, the fix taken into the plan, and the test or run that now covers it. Rows marked open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With 3 cycles a code, the edge that registers a decision also applies the next code, so the best hold tracks code k+1 while k is recorded. The search runs away or skips codes. A stale hold after power-up, a second cal_start or a reset in mid-search does the same.
     - high
     - 4 cycles a code, best hold tracking from 3.0 to 3.5 ns with code k still applied, first code taken unconditionally, best code cleared by rst_n and cal_start.
     - ``make logic-test`` (peaks at 0, 8, 15, offsets and pedestals of both signs, second cal_start, reset in mid-search, trk_best never high on a foreign code), and the cal bench at every corner and over 8 mismatch samples.
   * - R2
     - StrongARM kickback of about 16 fC a side lands on a resistive vdet and a floating hold, giving 20 to 25 mV of one-sided error against 2 mV between codes near the peak.
     - high
     - Both comparator inputs are samples on identical holds, so kickback and pedestal are common mode.
     - comparator bench (real detector and both holds, the threshold plus and minus 3 mV in both orders), met at tt, ff and ff_hot. Open: the latch does not resolve at ss and ss_cold.
   * - R3
     - One 200 ps detector pole leaves 2 to 12 mV of 62.5 GHz ripple, so settling to 1 mV is never reached, and the largest steps need 1.1 to 1.4 ns.
     - high
     - Two output poles of at most 100 ps each, ripple at most 0.3 mV, settling judged with the holds and comparator as load.
     - settle bench (code_settle, ripple printed) and detector bench. Open: settling is met at tt and ff but takes up to 1.49 ns at ss_cold, and ripple is 0.32 mV at ff.
   * - R4
     - sg13_lv switches have Ron times Coff of about 0.5 ps, so with on-state Q of 15 the bank reaches only about 3 GHz each way.
     - high
     - Range set from the collector spread with two spare codes, LSB about 0.5 GHz, on-state Q at least 8 at code 15 at ss_cold.
     - trim bench (Q and steps at every corner). Open: the bank moves the band by about 1.3 GHz over 16 codes, so ss calibrates to code 0 and ff to code 15.
   * - R5
     - At ss the chain loses 7 to 8 dB against tt, so 20 dB at tt leaves 12 to 13 dB at ss.
     - high
     - Aim at 23 dB at tt and 16 dB at ss.
     - cell bench (available gain at tt and ss) and s21_center at ss.
   * - R6
     - A single-tone search pulls every collector tank to 62.5 GHz, so the stagger collapses and the band edges fall at ss.
     - high
     - Every collector line resonates at 62.5 GHz at code 8 and the stagger is carried by the base lines.
     - Line sizing (``make model``) and sparam at every corner, with the band judged at the calibrated code. The sparam search picks code 6 at tt.
   * - R7
     - A 180:1 mirror from 100 uA also feeds three bases, so the stage current runs from -34 % to -10 % with beta, and the reference does not track self-heating.
     - high
     - A pre-mirror makes a reference at the RF device's density, with ballast rppd on both sides.
     - bias bench at the five corners.
   * - R8
     - The paper's cell is a unilateral FET. The Miller Cbc of a CE npn13G2 puts lines sized from Cbe alone about 12 % low.
     - high
     - The model cascades two-ports with Cbc, and Eqs. (14) and (15) take the input capacitance from the simulated Y-parameters with the stage load.
     - Line sizing in ``make model``. Open: the model's peak row and the test that Cbc moves the peak.
   * - R9
     - A 1 ps transient step warps a 62.5 GHz tank by 1.3 %, and gear damps every L and C.
     - high
     - trap with a maximum step of 0.5 ps in the cal and settle decks.
     - forced bench at tt (transient against AC at the same code, row transient_against_sp), recorded in the design notes.
   * - R10
     - Comparisons against the best so far drift down the far slope when offset and pedestal favour "better".
     - medium
     - A designed comparator threshold of about 6 mV above the residual error, detector slope of at least 20 mV/dB at ss.
     - ``make logic-test`` (offsets of 4 mV and pedestals of 2 mV, both signs), detector bench at ss and ff. Open: the slope at -19 dBm is 8.6 to 13.8 mV/dB.
   * - R11
     - L-first ladder sections leave a capacitor on the shorted end, so the ladder resonates 3 to 4 % high.
     - medium
     - vband_line uses symmetric pi sections.
     - ``tests/test_wave.py`` (ladder against the continuous line within 0.2 GHz).
   * - R12
     - RF rows are judged at the best code, while the search may stop up to 0.55 dB short of it, where the band edge and S11 can be worse. A search stuck at a code still passes the gain rows.
     - high
     - The sparam bench judges band and S11 at the worst code within 0.55 dB of the best. The cal bench reports no gain unless cal_done is high.
     - sparam and cal benches. Open: cal does not yet check that its code lies in that set.
   * - R13
     - Rollett K at the ports cannot reveal an oscillation inside the chain, and a gain taken from the output amplitude can be raised by one.
     - high
     - The cal gain is the 62.5 GHz Fourier component of the output. The net admittance at every base and collector, with the real terminations, must have positive conductance at each parallel resonance.
     - cal bench, and the nodes bench at every corner and all 16 codes (row node_conductance, lowest 8.2 mS at ff, code 9).

Review of the first cut and of the drawing plan
-----------------------------------------------

The first cut was read block by block and run once from a clean clone at every corner on the schematic, and one further review read the plan for the corners and the drawn core. Figures below come from the clean-clone ``.ci/run`` of the revision that drew the core, on the extracted gain cells and trim banks, unless a bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R14
     - The 12 um by 0.5 um PMOS pair kicks the 30 fF holds up by about 0.3 V and starves itself, so the latch never decides at ss and ss_cold. Larger holds would need 0.2 to 0.25 mA more follower current than the detector's budget.
     - high
     - Still open. Three mends inside the latch and holds (switched dummy pair, neutralising capacitors with smaller holds, the same with the strobe delay) decided at ss_cold but moved the threshold by about 20 mV between corners, negative at tt. An isolating follower stage decided with a positive threshold at tt and ss_cold in a scratch deck but is not built, because it changes the sensing path and must be reviewed first.
     - comparator bench at all five corners (comparator_decisions, comparator_speed, listed) and the 30-sample threshold run (comparator_offset, comparator_offset_sign, listed). Hold tracking at ss_cold and ff_hot from a scratch deck, listed.
   * - R15
     - code_settle 1.10, 1.49 and 1.17 ns at ss, ss_cold and ff_hot on the schematic. The output node with its filter has a 0.72 GHz pole at ss_cold, and the bank's floating nodes recharge through 10 kohm.
     - high
     - Still open. The ripple filter at half the capacitance is kept (settling 1.45 ns at ss_cold, ripple at ff from 0.32 to 0.24 mV, which meets its row). A smaller filter capacitance again and a stronger follower pull-down did not help.
     - settle bench at every corner (code_settle, listed: 1.00 to 1.45 ns, met at tt and ff).
   * - R16
     - The bank moves the gain peak 1.3 GHz over 16 codes, ss already calibrates to code 0, and the drawn bank adds capacitance.
     - medium
     - Judged on the extracted core. The bank adds about 19 fF at code 0, and the lines were sized again for it with the extracted cells in the model. ss still calibrated to code 0, where the centre and band rows were met (16.6 and 14.4 dB). Fixed in the RF chain's second cut: the bank's units are 1.5 times larger and the line targets were chosen on the model, so the five corners calibrate to codes 2 to 12 (R27).
     - sparam and cal benches on the extracted core (calibrated_code_low and calibrated_code_high, met at five corners).
   * - R17
     - S11 was -7.7 dB at ff on the schematic against -7 dB, and the drawn input adds capacitance.
     - medium
     - Fixed. With the lines sized for the extracted core S11 at ff was -5.7 dB. Stage 1's base target moved from 58.0 to 59.8 GHz and the input coupler from 7 to 9 um.
     - s11_band on the extracted core: -8.5 dB at ff, -9.2 to -13.8 dB elsewhere.
   * - R18
     - A netlist change that printed the same figures took the ff cal run from 5.5 to over 19 minutes.
     - medium
     - Cause found for the rejected time points, the jump itself not reproduced. The cal bench now prints its time points and rejected points. On the extracted core only the ff run rejects time points (13253, 721 s), every other corner and sample rejects one (467 to 625 s), and the rejections are spread evenly over the run, about 15 a nanosecond. In 30 ns scratch runs of the ff cal deck, 6153 points were rejected (273 s), one with the detector fed from a 50 ohm dummy instead of rf_out (226 s), and one with the tone 6 dB lower (225 s). The time step is therefore cut by the detector at the ff output level (0.2 V of 62.5 GHz at rf_out), where its response is steepest.
     - every cal run's analysis time, in ``doc/design_notes.md`` (listed as cal_run_time). Since the RF chain's second cut, with rf_out at ff about 4 dB lower, every cal run rejects one time point (533 to 805 s over two clean-clone runs).
   * - R19
     - The search ends at codes 15, 15, 0, 0 and 11 at ss, ss_cold, tt, ff_hot and ff where the best codes differ, and the 16 codes move the 62.5 GHz gain only 0.3 to 1.0 dB, about the dead band.
     - high
     - Partly fixed. The cal bench takes each code's gain from the search transient (d_cosim cannot run a second analysis) and prints the loss of the code left against the best. The search lands within 0.19 dB at tt, ff and ff_hot and within 0.45 dB over 8 mismatch samples. At ss and ss_cold it takes every code and loses 1.15 and 1.01 dB, because the comparator never decides (R14).
     - cal bench, rows search_loss (listed at ss) and search_loss_mismatch (listed since the RF chain's second cut, 0.63 dB at sample 1, when the larger bank made the 16 codes move the gain by 0.4 to 1.3 dB).
   * - R20
     - One vband_gain_cell with per-stage parameters cannot take one layout key.
     - high
     - Fixed. The cell has no parameters, since the couplers and devices were the same in all stages, and each stage's collector shunt sits in ``vband_top``. The cell bench runs each stage's cell, shunt and lines and reports the lowest.
     - ``signoff extract`` and LVS of the drawn cell; core_cell_gain met at every corner (lowest 4.81 dB at ss). The per-stage budget rows, missed by stage 1 until the RF chain's second cut, are now met (8.20 dB at tt and 5.99 dB at ss with a 39 ohm shunt).
   * - R21
     - The planted fault patched the trim bank's schematic, which the benches no longer simulate once the bank is drawn.
     - high
     - Fixed. The slip is now in the layout script (bit 1's bias resistor drawn end for end), rebuilt by ``make -B gds``.
     - faults check of ``signoff/vband_core.toml``, caught by LVS.
   * - R22
     - A bank drawn as 2^k units extracts every switch and resistor again and slows the cal runs.
     - high
     - Fixed. One multi-finger switch and one resistor a bit, in the schematic and the layout. Magic still extracts each finger as a device (120 a bank), and an ff cal run on that netlist was stopped unfinished after 32 CPU minutes. The benches take Magic's netlist with each switch's fingers merged back, which signoff matches against the schematic.
     - cal runs of 467 to 884 s on the extracted core over two clean-clone ``.ci/run`` passes, which took 23.5 and 28.5 minutes on 8 cores.

Review of the built specification and of the second-cut plan
------------------------------------------------------------

The whole circuit was run from a clean clone at five corners and eight mismatch samples on the extracted core, and the saved search transients were read code by code. One further review read the second-cut plan against the specification, the circuits, the logic and the kit's mismatch data. The failing cases below quote that run (the revision before the RF chain's second cut). The fixes and figures quote the RF chain's second cut or the second cut of the holds, comparator and logic where they cover the row, and the rows marked open wait for the detector and the search.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23
     - vdet falls as the output rises. At ff it sits at 14 to 16 mV at every code, at the bottom of its range, and the ff search ends at code 7 where the best slot is 14. The detector bench judges its slope only at -19 dBm, while rf_out at the cal tone runs from -20 to -4 dBm.
     - high
     - Open. The detector must cover the corners' level spread without clipping.
     - detector bench (detector_slope, listed). Still to come: the slope at the corner's own level and the sensing bench.
   * - R24
     - With the code stepping, vdet rises through the search by 24 mV at tt and 10 mV at ff_hot. At ff_hot and in tt sample 2 the slot gains peak at code 8 while vdet rises at every code, so the reading drifts by as much as the code-to-code signal (0.5 to 3 mV).
     - high
     - Fixed. Most of the rise was the signal: past the peak code the 62.5 GHz gain falls by about 0.7 dB over the search, and vdet follows it at about 40 mV/dB. With the code held, vdet rose by 1.9 mV at tt with a time constant of about 8 ns after the tone started, because the last stage's mean base current shifts under the large swing and its base feed (1.5 kohm) charges the cell's 5.7 pF of base decoupling, which took 1.5 % off that stage's current. The offset phase, now 22 cycles, doubles as the wait, and the held reading moves by 0.10 mV over the search at tt, against e / 2 of 0.75 mV.
     - ``make drift`` (held-code transient of the search's length at the corner's best code, read at the search's now samples), recorded in ``doc/design_notes.md``.
   * - R25
     - A square-law reading changes by 23 % per dB. With a 6 mV threshold and a 4 mV offset budget the error is 10 mV, so a decision at a 0.3 dB dead band needs 145 mV above the detector's zero at ss and 2.3 V at the top of even a 12 dB spread. A PTAT share removes only the temperature part of the 16.0 dB spread, since process alone gives about 10 dB.
     - high
     - Spread part fixed, error part open. The stage currents follow 6 mA * T / 300.15 K, and stages 2 and 3 have lower collector shunts (49 and 55 ohm), so S21 at 62.5 GHz at the calibrated code spans 11.7 dB over the five corners on the extracted core (16.7 dB at ss to 28.4 dB at ff), against 16.0 dB before.
     - spread bench (row gain_spread). Still to come: the offset cancellation and the sensing bench at the corner's level plus and minus the dead band.
   * - R26
     - The now hold reads 2 to 3 mV below vdet at ss and ss_cold, every strobe kicks both holds to about 0.5 V, and a held sample drifts 18.9 mV over 70 ns at ff_hot under repeated strobes.
     - high
     - Partly fixed. Each hold drives its own PMOS follower with its own resistor load, and a static preamplifier sits between the followers and the StrongARM, so no node is shared between the two sides and the latch's charge lands on the preamplifier's outputs. The hold switch is a 1 um NMOS with a half-size dummy, which removed a 57 mV dip that the late PMOS edge left on the now hold as the latch fired. Held values move by 0.09 mV or less over 60 ns under a strobe every 4 ns at four corners, but by 1.21 mV at ff_hot through the off switch's subthreshold leakage. Tracking leaves 1.43 to 2.08 mV after 0.8 ns, about 0.9 mV of it vdet's own recovery.
     - hold_tracking and hold_droop benches with rows (both listed), comparator bench (0 wrong decisions at five corners and three crossings).
   * - R27
     - The comment in ``vband_top`` says that the line lengths come from the wave sizing, but they came from the first model and a scan (stage 1's collector 179.9 um written against 108.8 um sized), and the two tests that compare them were listed misses.
     - high
     - Fixed. The sizing's targets (each node's centre at code 8) and the three collector shunts were chosen on the model, so that every corner calibrates inside codes 2 to 13 and the chain peaks within 0.5 GHz of 62.5 GHz at code 8 at tt. The bank's units grew 1.5 times, because with the first bank no set of targets kept ss and ff inside its codes. The lengths in ``vband_top`` are the sizing's to 0.1 um.
     - ``test_top_lines_are_the_sizing`` and ``test_written_lines_pass_full_wave_check`` (now passing), the model bench at five corners (model_peak), and calibrated_code_low and calibrated_code_high at five corners on the extracted core.
   * - R28
     - The strobe is high from 2.0 to 2.5 ns and the decision is registered at 3.0 ns. At the slow Liberty cmp reaches best_code at about 3.4 ns even with a 200 ps comparator, and at ss_cold the latch needs 600 to 700 ps but is reset at 2.5 ns. A fifth cycle a code would take the clean-clone run to about 33 minutes.
     - high
     - Fixed for the slack, open for the comparator's speed. Four cycles a code are kept, with the now hold from 0.5 to 1.5 ns, the strobe from 1.5 to 2.5 ns, the decision at 3.0 ns and the best hold from 3.0 to 4.0 ns. Every logic output comes straight from a flop or from a latch open while the clock is low, cmp passes one gate of its own and one more, and the full-cycle logic is at most two gates deep. The flow gives 0.011 ns at the slow Liberty and 0.086 ns at the fast one with no routing violation. The comparator decides within the strobe at every corner and crossing (516 ps at ss_cold) but not within 200 ps.
     - flow bench (slack_slow met), comparator bench at five corners and at the three crossings (comparator_speed, listed).
   * - R29
     - The clean-clone run took 27.8 minutes on 8 cores (191 CPU minutes), with 13 cal runs of 490 to 720 s each, close to the 30-minute aim before any new figure.
     - medium
     - New figures come from short decks, and the number of cal runs does not grow. The RF chain's second cut adds only the spread bench, 72 s on one core. Its clean-clone ``.ci/run`` took 30.4 and 34.7 minutes on 8 cores in two runs of the same circuits, with cal runs of 533 to 897 s each, and 30.9 minutes with a one-core crossings run beside it, so the 30-minute aim is missed. The second cut of the holds, comparator and logic lengthens the cal transient from 74.4 to 84 ns (13 %) for the offset phase and adds the hold_tracking and hold_droop benches, a few seconds each. Its clean-clone ``.ci/run`` took 39.5 minutes on 8 cores, with cal runs of 686 to 823 s of analysis time, so the aim is missed further.
     - clean-clone ``.ci/run`` time recorded at every landing.
   * - R30
     - A search-decisions row that compares each verdict with the code that the logic holds passes at ss, because every code wins, so the best is always the previous code. Near code 0 each step is under the dead band, while the search loses 1.15 dB.
     - high
     - Fixed. After each slot the cal bench reads the logic's best code from trk_best, which is high in the slot's last cycle exactly when its code is taken, and counts the slots after which that code's gain is more than 0.3 dB below the best slot gain so far. A search that ends on another code than the last one taken counts as wrong.
     - search_decisions (five corners) and search_decisions_mismatch (8 samples at tt) in the cal bench. The readout's model test runs a synthetic search with an ideal comparator, with one stuck on each verdict and with one verdict flipped each way, on profiles with steps of 0.4 dB, 0.12 dB and a valley, and with a garbled or missing trk_best, which must give no count.
   * - R31
     - A follower per hold the size of the detector's (8 by 0.13 um) mismatches by about 16 mV (3 sigma). Bringing the pair to 1 mV needs about 87 um2 a PMOS, 100 to 200 fF on the hold after bootstrapping, which a 20 uA pull-down cannot slew in a 0.5 ns window.
     - high
     - Fixed. The followers, the preamplifier and the latch sit inside the start-up offset cancellation, a binary search on a 5-bit current trim with an LSB of 1.2 to 1.5 mV, whose range covers -19 to +17 mV or more at every corner. Over 30 samples at tt the threshold after cancellation spreads by 3.11 mV (3 sigma) and every sample is at least 0.10 mV against better, with the trim between 9 and 23.
     - comparator_offset and comparator_offset_sign (30 samples at tt, both met), logic bench (offset phase).
   * - R32
     - A sensing case that judges a best sample taken 6.5 ns earlier sees about 1 mV of droop, while a real search holds it for up to 60 ns under 14 strobes (about 16 mV at ff_hot, 0.8 dB at 20 mV/dB).
     - medium
     - Partly fixed. The droop deck runs both holds, their followers and the comparator without the tone under a strobe every 4 ns for 60 ns, and the held value moves by 0.09 mV or less at four corners and by 1.21 mV at ff_hot. The sensing case with a 60 ns old best sample comes with the sensing bench.
     - hold_droop bench and row (listed at ff_hot). Still to come: the sensing bench.
   * - R33
     - Documents gave noiseless search figures unqualified, ibias as 100 uA (benches add 100 kohm), a search-loss miss at ff_hot that this logic lacks, and every corner calibrating inside the bank.
     - medium
     - Fixed: each statement says what holds.
     - README, datasheet.
