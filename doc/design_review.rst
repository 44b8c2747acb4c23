Design review
=============

The plan of the generator was reviewed before design by reviewers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second review of the plan added cases C-1 to C-5, a review of the first closed loop added L-1 to L-7, and a review of the corners and mismatch benches added M-1 to M-7. The tables keep each finding with its failing case, its severity, the fix that went into the design, and the test or run that covers it. "Not yet run" means that the test is written into the plan but does not exist in the repository yet. "The CI run" is the run of `bash .ci/run` quoted in the README's results.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - DR-1
     - With "step after two agreeing decisions" and a deterministic comparator, the target lies between two codes, so each loop steps back and forth forever and ``locked`` never rises.
     - serious
     - The two decisions of a DCC pair are taken at trim +Δ and -Δ, and a code steps only when both agree. The QEC holds its trim at the calibrated value plus Δ, which the Q/Qb exchange turns into a ±Δ band. The DCC steps only between QEC pairs.
     - Bench ``logic`` (model around the real logic, run in CI): cases ``dr1_fast0`` to ``dr1_fast7`` and ``dr1_slow0`` to ``dr1_slow7`` place the target at eight points across one LSB, and the codes must stop and ``locked`` rise within 40 cycles of tracking; all pass. Bench ``loop`` (whole loop on transistors, CI) ends once the codes have held for a whole pair, four control cycles, and fails unless they do by cycle 20: in the CI run the codes last changed in cycle 9 at tt, ss_hot and ff_cold, and held a whole pair after.
   * - DR-2
     - The comparators sample the detector ripple at one phase of fin, and the Q/Qb exchange inverts the ripple together with the signal, so two RC sections leave 15 mV of ripple that the loop nulls as 2.1 ps of skew.
     - serious
     - Three RC sections in each detector, sized by sampled ripple (0.3 mV in ``qec_det``, 1 mV in ``dcc_det`` at ff_cold and 4.8 GHz), with a chop reversal at most 20 % unsettled at the decision.
     - Block benches ``qec_det`` and ``dcc_det`` print the sampled ripple and the part of a chop reversal left at the decision (``chop_left``: 0.094 at tt, 0.248 at ss_hot and 0.022 at ff_cold, against the 0.2 aim). Three resizings of the ladder held the ripple to 0.28 mV but left 33 to 39 % of a reversal (design notes), so the item ``qec_det_ripple`` stays open. The model takes the measured time constants and sampled ripple at each corner (bench ``model``, CI). Bench ``trim`` (CI) adds the nominal detector's ripple at eight comparator phases over one input period and prints the residue's move and the pair gain: in the CI run of aeaf1b2 the residue moves by 0.33 ps at ff_cold at both rates and 0.31 ps at tt and 4.8 GHz (one code at a band edge), and by 0 at the other points, against 0.2 ps, with pair gains of 0.81 to 1.0. The row figures take the worst phase.
   * - DR-3
     - An untrimmed DCC comparator offset of 15 to 21 mV sigma moves the DCC target by 2 to 3 ps sigma and one seed in ten hits a code limit at 45 % input duty.
     - serious
     - Both comparators are auto-zeroed with their inputs tied, the input pair is 28 fins at 80 nm (37 times the 3-fin 20 nm unit) behind longer regeneration devices and 4 fF on the integrating nodes, and both trims cover ±73 to ±87 mV in steps of 1.14 to 1.35 mV behind their detectors, wide enough for the dead band's rule at ss_hot.
     - The block measurements of bench ``model`` found the first comparator at 46 to 54 mV sigma with every device mismatched, and 6 to 12 of 48 reset cases a corner ended in ``cal_fail``. After the resizing and the wider trim ladder, bench ``model`` (CI) measures 6.3 / 6.8 / 6.1 mV sigma (8 seeds) and all 48 reset cases converge at every corner (worst 176 / 177 / 183 cycles in the CI run of aeaf1b2). Bench ``logic`` case ``cal_fail`` raises ``cal_fail`` and holds the codes. Bench ``range`` (CI, ff_cold) gives 14.3 ps of DCC cover in the shorter direction, counted from a clean input so that ckt's own 0.24 ps at code 0 counts against it, and 13.3 ps once the DCC detector's offset at 3 sigma is taken off, against 11 ps (CI run of 1096dc7). The model's 64-seed run is not yet run.
   * - DR-4
     - Terms the detector cannot see (half the Q/Qb path mismatch, rise/fall asymmetry, the spread of the load step) took the I-to-Q residue to 1.5 to 2 ps.
     - serious
     - MOS gate capacitors as switched loads, a QEC LSB of 0.28 ps at ff_cold, the DR-1 dead band, and every device after ckt and ckc sized for 0.3 ps sigma an edge.
     - Bench ``trim`` (CI, 8 seeds, every corner and both rates) reports the rising-edge I-to-Q residue after the logic's own search on the seeded tables, with the detector's offset, static term and sampled ripple and the comparator's rounding in it: worst 0.49 ps in the CI run of aeaf1b2. The terms are printed a seed at a time.
   * - DR-5
     - Splitting devices for matching took the loop deck to about 1,300 transistors and 100 CPU minutes a corner.
     - serious
     - Mismatch scaled by Pelgrom's law for each instance, the loop deck held under 360 transistors, and the two-run form above 30 CPU minutes.
     - Bench ``loop`` prints ``transistors`` and ``cpu_minutes`` at every corner: 355 transistors, and 12.2, 15.1 and 15.9 CPU minutes at tt, ss_hot and ff_cold in the CI run of aeaf1b2 (20.3 to 23.7 for the whole bench), within 30, so the two-run form is not needed. The mismatch benches are open-loop as planned: bench ``trim`` takes 3.5 to 5.0 and bench ``path`` 1.7 to 2.3 CPU minutes a point. The 10 ns timing slice at ss_hot is not yet run.
   * - DR-6
     - Bits leaving separate flops with tens of ps of skew pass a 31-to-32 step through 63 or 0, which moves an edge by 31 LSB.
     - moderate
     - The code bits are retimed beside each cell so that they change together in a quiet phase of that cell. Each bit is held in a latch on its ``bitdrv`` inverter's input, and a gate per clock phase turns the logic's ``load`` into one whole write pulse in the high phase of ckt (rise cell and Q pair) or ckc (fall cell and I pair), with ``load`` delayed behind the bits' skew, 140 devices in all (``cells/bitlatch.sp``, ``cells/loadgate.sp``, ``cells/coderet.sp``).
     - ``benches/bit_step.sp`` (outside CI, every corner) steps ``dcc_cell`` and ``qec_cell`` 15 to 16 and 31 to 32 through ``bitdrv`` with the update swept over one input period: with no bit skew an update on a cell's edge moves it by up to 2.1 to 2.9 LSB over the corners, with ±5 ps by up to 8.8 to 15.4 LSB and with ±25 ps by up to 21 to 27 LSB, against 1 LSB (run on the cells widened for C-3). Three retiming attempts were run by hand with the sweep cut down (tt, ss_hot and ff_cold, schematic): a plain TSPC flop a bit leaves 30 to 41 LSB where an update straddles its clock, clocking the I bits from cka changes nothing, and flops that take the code on a one-bit ``load`` hold every edge within 0.16 LSB (the decks ``bit_retime_flop.sp``, ``bit_retime_cka.sp`` and ``bit_retime.sp`` with their cells, held in commit ab233b0). That needs a ``load`` output in the logic, a clock for the Q group and 430 more devices in the loop deck (785). Those stay the record of the attempts. Bench ``glitch`` (CI, row ``update_glitch``) steps every group through the latches and ``bitdrv`` 15 to 16 and 31 to 32 and back, at eight update phases and with no skew, ±5 and ±25 ps: the worst edge moves 0.162, 0.196 and 0.226 LSB beyond its two codes at tt, ss_hot and ff_cold in the CI run.
   * - DR-7
     - A pair that starts in the exchanged state takes the offset's sign from the inverted decision, and the trim walks to its limit with ``cal_fail`` low.
     - moderate
     - Pairs start in the direct state, the trim steps by the raw decision, and ``cal_fail`` also rises at a trim limit.
     - Bench ``logic`` (CI): cases ``dr7_pos0``, ``dr7_pos1``, ``dr7_neg0`` and ``dr7_neg1`` start calibration in both chop states with both offset signs, and case ``cal_fail`` puts an 80 mV offset beyond the trim range, which must raise ``cal_fail`` and hold the codes; all pass. The planted slip ``tests/faults/logic_trim_sign.patch`` (the trim stepped by the inverted exchanged decision) makes 154 checks fail.
   * - DR-8
     - A physical swap of the comparator's inputs on top of the Q/Qb exchange restores the signal's sign at the comparator and leaves its offset as a bias.
     - moderate
     - The exchange alone, with the logic inverting the exchanged decision.
     - Block bench ``benches/chop.sp`` (``qec_det`` with ``sacomp``, tt, run on the cells of this commit, not in CI): with the comparator offset forced by +10 trim codes the trip point is -1.36 ps of I-to-Q skew in the direct state and +1.36 ps in the exchanged state, and ±0.05 ps (the search step) with trim 0, so the offset changes sign against the signal.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - C-1
     - Tracking never steps the offset trim, so an offset drift of 5 mV after a cold calibration widens the QEC dead band to about 1.6 ps of residue while ``locked`` stays high.
     - serious
     - In tracking, every ``refresh_period`` x 64 control cycles (register 10, default 256 cycles) both codes are held and the QEC offset is measured again as in C-2, and the stored trim is updated. ``locked`` stays high through it. The DCC auto-zero trim is not refreshed, because tying its comparator's inputs would disturb the detector.
     - Bench ``logic`` (CI): the ``drift`` cases (5 mV drift after calibration, back within one code after the next refresh), and ``tests/test_model.py`` (the first refresh 256 cycles after a preset, codes held). The DCC drift is L-5.
   * - C-2
     - A QEC search that ends with the offset trimmed only to within half a code of signal leaves a tracking band of ±0.4 mV (the code hunts forever) or ±2.8 mV (twice its budget).
     - serious
     - The QEC search ends with both codes held. A probe trim in the direct state and another in the exchanged state each step to where their raw decision reverses, and their midpoint is stored. Tracking then adds Δ.
     - Bench ``logic`` (CI): ``dr1_fast7`` and the ``step`` sweep of the target across one code step.
   * - C-3
     - Rising-edge I-to-Q spacing keeps half of the high-time error of I and of Q, and half the Q-to-Qb path difference, which takes the residue to about 1.4 ps against the 0.9 ps budget.
     - serious
     - Bench ``trim`` defines the residue on rising edges. The output paths are widened for mismatch: the flop's devices that time its output at about four times their first fins, ``qec_cell`` at three times with its loads three times as long and the QEC bit drivers three fins a load unit, ``obuf`` at three and one and a half times, and the split's drivers doubled for a faster clock edge at the flops (its first stage and pass gate kept small for the DCC's range). The transistor count is unchanged.
     - Bench ``path`` (CI run of aeaf1b2, 8 seeds): one edge after ckt or ckc is 0.25, 0.36 and 0.18 ps sigma at tt, ss_hot and ff_cold (worst edge), against 0.62, 0.89 and 0.44 ps before the widening, so the 0.15 ps aim is not met and ``review_c3_residue`` stays in ``signoff/pending``. Three more attempts with bench ``path`` at ss_hot and 6.4 GHz by ``signoff sim`` (the split's complement as the flop's ck_bar, longer clock-gated flop devices, 20-fin split drivers) gave 0.593, 0.372 and 0.393 ps against 0.391 ps as drawn. Bench ``trim`` gives a worst residue of 0.49 ps and a worst spacing of 1.03 ps (1.27 and 2.08 ps before the widening, when ``iq_residue`` missed at ss_hot). Over 64 seeds (``doc/mismatch.md``) one seed misses, with 1.11 ps of residue at ss_hot and 6.4 GHz, and is listed as ``mismatch_iq_residue``.
   * - C-4
     - ``high_time`` signed off at QEC code 0 misses the loaded codes: at code 54 a 5 % difference between the rise and fall shift of ``qec_cell`` moves the high time by 0.75 ps.
     - moderate
     - Bench ``path`` measures every phase's high time with one mismatch copy a transistor instance (8 seeds) at code 0 and at the codes that correct ±15 ps, found on a nominal deck at each corner and rate, and prints the worst of each seed. ``benches/qec_cell.sp`` prints the rise/fall shift difference at code 63 (+1.1 % at tt, +3.7 % at ff_cold).
     - Bench ``path`` (CI run of aeaf1b2, every corner and both rates, schematic): worst 1.16 ps at tt, 1.88 ps at ss_hot and 1.57 ps at ff_cold at codes ±49, ±41 and ±53, within the 2 ps row in every seed. Before the output paths were widened for C-3 the same bench gave 2.40, 3.27 and 2.56 ps. Over 64 seeds (``make mismatch``, ``doc/mismatch.md``) the worst is 1.32, 1.88 and 1.66 ps, and no seed misses.
   * - C-5
     - ``lol`` counts 8 steps in one direction with no time window, so a slow input duty drift of 19 steps, each a hold apart, raises ``lol`` on a working link.
     - moderate
     - An evaluated pair that holds the code clears the count, so ``lol`` needs 8 steps in one direction with no hold between them.
     - Bench ``logic`` (CI): ``run_qec_slow`` and ``run_dcc_slow`` (19 steps each a hold apart, no ``lol``), ``run_qec_run7`` and ``run_qec_run8_lol``.

Cases of the review of the first closed loop
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - L-1
     - At ff_cold the whole deck fails gmin and source stepping, so the loop never starts there.
     - serious
     - Two causes. The start values fought the state at time zero (the divider's open slave and the third TSPC stage's floating nodes), and now follow it. The compiled BSIM-CMG keeps 1 mOhm to each device's internal source and drain with no gmin on its junctions, so the switched MOS loads are nearly singular when cold; the decks carry ``.option rshunt=1e9``, which moves no edge by more than 0.005 ps at tt.
     - Open-loop decks at 9 code pairs each found their operating point at ff_cold, tt, ss_hot and ss at -40 C (where 5, 0, 0 and 9 had failed). Bench ``loop`` at ff_cold (CI): the loop locks at ff_cold in the CI run (7 cycles, spacing 0.09 ps, residue 0.05 ps).
   * - L-2
     - The loop ran 20 control cycles although the codes settled by cycle 5: 50 to 56 CPU minutes a corner and 63 minutes of CI.
     - serious
     - The d_cosim wrapper raises ``settled`` at the falling ``ctl_clk`` after the codes have held for one pair of four rows, the preset's release counting as a change, or after row 20, and the deck ends on it with ``stop when``; a loop that has not settled by then fails ``settle_cycles``. Each bench prints its CPU minutes, and ``.ci/run`` prints the wall and CPU minutes of the whole run.
     - ``tests/test_rtl.py::test_settled_after_a_held_pair``. Bench ``loop`` (CI): 7 to 9 control cycles run, 12.2 to 15.9 CPU minutes a corner in the CI run of aeaf1b2, and ``.ci/run`` prints the wall and CPU minutes of the whole run (README).
   * - L-3
     - Code bits, ``cmp_clk``, ``chop`` and the auto-zero lines came from ideal bridges, while a 3 kOhm bit driver turns a carry step of ``dcc_cell`` into -34 LSB.
     - serious
     - ``cells/bitdrv.sp``: an inverter a code bit with one PMOS fin a load unit (three on the QEC lines since the widening of C-3, whose loads are three times as long) and an NMOS half that size, a two-stage buffer for ``cmp_clk`` into both StrongARM tails, and an inverter each for ``chop`` and the auto-zero lines. The logic drives the code words, ``chop`` and the auto-zero lines active high, and each reaches its active-low pin of ``quadclk`` through one inverter, while the trims, ``cmp_clk`` and ``load`` connect directly. The deck has 355 transistors with the prescaler's own buffer of L-4.
     - ``benches/bit_step.sp`` (outside CI, every corner): every step within 0.09 LSB of an ideal driver. The excursion of an update on a moving edge is DR-6, closed by the code latches.
   * - L-4
     - With no mismatch, every phase's high time was 0.8 to 1.1 ps above half its period at tt.
     - serious
     - The rise and fall delays of the rflop, ``qec_cell`` and ``obuf`` were balanced together over the corners (the flop's long output PMOS, a strong second pull-down in ``qec_cell``, a wider first NMOS in ``obuf``). The whole loop still sat 0.41 to 0.60 ps high, for two reasons found in open-loop runs of the whole deck: the prescaler's first TSPC stage loaded ckb differently in its two states, which alternated the periods of ckt and ckc by up to ±0.17 ps and now has its own buffer, and the QEC code lines move with their loads' edge charge behind ``bitdrv``. Decoupling on the lines fixed the second but slowed them against DR-6, so it is not in the design.
     - Bench ``loop`` prints each phase's high-time error (CI): in the CI run of aeaf1b2 every phase lies within 0.11, 0.11 and 0.18 ps of half its period at tt, ss_hot and ff_cold, inside the 0.3 ps aim (0.41, 0.44 and 0.27 ps before the output paths were widened). ``benches/high_time.sp`` (outside CI, through ``bitdrv``) still gives up to 0.83 ps at ff_cold at the ±15 ps codes, and the crossings 0.40 to 0.82 ps, so ``high_time_systematic`` stays open. Of three attempts run with ``benches/high_time.sp`` by hand, a ``qec_cell`` with 40- and 100-fin pull-downs and 284 nm loads gives 0.085, 0.166 and 0.246 ps at tt, ss_hot and ff_cold but raised the QEC bit-step excursions with no skew to 2.5 to 3.9 LSB before the code latches of DR-6; behind them bench ``glitch`` holds with it (run by hand), and it waits for a whole CI run of its own.
   * - L-5
     - The pending row for a DCC auto-zero refresh asked for something the design does not need.
     - moderate
     - None in the design: the QEC restores all four spacings whatever ckt's duty. The row is gone from ``signoff/pending``.
     - Bench ``logic`` (CI), case ``dcc_drift``: 5 mV of DCC comparator drift after calibration, the QEC takes it up, residue within the band, no ``lol``; passes.
   * - L-6
     - The QEC trim was preset from the comparator alone, and the ``.ic`` of the detectors' last nodes was ignored.
     - serious
     - Bench ``loop`` presets the DCC trim at the comparator's reversal with its inputs tied at the detector's level, and the QEC trim at the midpoint of the reversals in both exchange states, as ``quadclk_search`` rounds it, both on the transistor comparator behind the detector's last section at the detector levels of an open-loop run at the lock codes. The ``.ic`` names the port nets, and the bench fails on "IC on non-existent node".
     - Bench ``loop`` (CI) prints ``dcc_autozero_trim``, ``qec_reversal_direct``, ``qec_reversal_exchanged`` and ``qec_calibrated_trim`` at every corner. This work also found the QEC detector's static term (0.3 ps), now nulled.
   * - L-7
     - The power row left out the drivers and the logic without saying so.
     - moderate
     - ``bitdrv`` is in the deck, and the README states what the figure holds.
     - Bench ``loop`` at tt (CI): 0.540 mW, the analog blocks with ``bitdrv`` and the 20 fF loads, and not the logic, which runs in Icarus.

Cases of the review of the corners and mismatch benches
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - M-1
     - The loop decided on a detector that had not settled. The comparators fired half a control cycle after each exchange and code step, when 0.248 of a chop reversal was left at ss_hot, so the loop took an extra QEC step the way it was moving (ss_hot -1 to -2, ff_cold 0 to -1) and the block measurements fitted the ladder with the comparator idle.
     - serious
     - A pair takes four control cycles, two in each exchange state, and the logic reads only the firing in the second cycle of each state, 1.5 cycles (96 input periods) after any change of code, trim or chop (``rtl/quadclk_seq.sv``). The block measurements take each detector's settling with a real comparator firing on that schedule (``measure_settling`` in ``harness/blocks.py``) and write the time constants that leave as much, which the model, bench ``trim`` (from its own run) and bench ``logic`` (whose pair gain takes the same schedule) use.
     - Bench ``loop`` (CI) prints ``chop_left`` and ``step_left`` from its own block measurement: 0.04, 0.36 and 0.002 % and 0.06, 0.45 and 0.002 % at tt, ss_hot and ff_cold, within 5 %. Bench ``trim`` (CI) prints them at every corner and rate, worst 0.36 and 0.45 % at ss_hot and 6.4 GHz. In the CI run the whole loop takes the model's codes in every cycle at tt, ss_hot and ff_cold. Bench ``trim`` with no mismatch lands the QEC at -4 at tt and ss_hot and -3 at ff_cold (6.4 GHz), the codes the whole loop ends at in the same CI run, and at -6 at ss_cold, which has no loop row. Its path decks now start at both ``dcc_cell``s, and the ``dcc_det`` block deck carries the real divider and flops, which brought the block detector's zero to the whole deck's (design notes).
   * - M-2
     - The dead band was two trim steps, and a trim step weighs 1.14 to 3.17 mV over corner and common mode, so the band in picoseconds moved with them (0.805 ps of residue at ss_cold on 8 seeds).
     - serious
     - After each search the logic weighs one code in trim steps: one probe with the code four codes away, then the same probe at the search's code (twice its move is the code's weight in eighths of a step). The QEC's delta is the least count above a register fraction of a code (half by default) plus 0.625 steps, and the DCC's, whose dither is centred by its auto-zero null, above the same fraction plus 0.125 steps (``rtl/quadclk_band.sv``). The probe that the code's move takes toward trim 0 is used, because an offset may already use most of the trim range.
     - Bench ``logic`` (CI): cases ``band_half0`` to ``band_half3`` and ``band_double0`` to ``band_double3`` halve and double both trim steps with goals across one code, and check ``_band_width`` of every converging case holds a code in each band and keeps it within its fraction plus the allowance and the weighing's rounding; all pass. Bench ``loop`` (CI) prints the weights and bands it presets: DCC 15, 18 and 16 and QEC 17, 21 and 18 eighths of a trim step, both bands two trim steps, at tt, ss_hot and ff_cold. Bench ``trim`` at ss_cold (CI): worst residue 0.80 ps on 8 seeds at 6.4 GHz, where the band is still two trim steps because a trim step there is about 0.7 of a code.
   * - M-3
     - ``model_agreement`` missed at ss_hot and ff_cold (38.8 and 37.8 %) with its cause not found.
     - serious
     - The model takes M-1's settling. At ff_cold a second cause remained: the block fit of the QEC detector's gain used a 1.5 ns guess that left six output periods to fit and read 8.41 mV/ps where the whole deck gives about 9.4. The fit now takes the 3 ns guess of bench ``trim``. The figure's definition and its tests are unchanged.
     - Bench ``loop`` (CI): ``model_error_pct`` 4.9, 7.4 and 3.9 % at tt, ss_hot and ff_cold in the CI run (9.3, 38.8 and 37.8 % before the fix). The three attempts at ff_cold are in the design notes (settled decisions, the comparators' thresholds, the detector's gain).
   * - M-4
     - The CPU budget's pending reason proposed that bench ``loop`` reuse bench ``model``'s block measurement, which benches may not do, and the block measurement took 7.5 to 9.3 CPU minutes a corner, nine times in CI.
     - moderate
     - The pending reason is corrected. In a first cut the block decks lost 27 to 29 % with the same figures within their resolution, and bench ``loop`` takes its first lock estimate from the model at its own block figures and runs one open-loop deck of the whole generator instead of two. The settling deck of M-1 adds 2.2 to 3.9 CPU minutes to each block measurement. A second cut shortened every path deck's windows (about 27 % fewer time steps) and the detector decks' idle comparator, and runs every bench but the whole loop at a lower priority.
     - The CI run took 75 minutes of wall time and 427.6 CPU minutes against 60 and 160, on a host that ran the unchanged supply bench 1.5 times slower than the run of 389b34d the same morning (357.9 CPU minutes), with block measurements of 9.7 to 13.0 CPU minutes a run and whole-loop runs of 38.9 to 47.2, so ``ci_cpu_budget`` stands in ``signoff/pending`` with the breakdown, and the three cuts are in the design notes.
   * - M-5
     - With every wire load doubled the I-to-Q residue misses at ss_hot (1.25 ps in the loop, 1.54 ps in bench ``trim``), because ``qec_det`` takes its I edges through an inverter and its Q edges through pass gates.
     - serious
     - Open: both detector inputs through the same kind of stage.
     - Not yet run. ``wires_iq_residue`` stands in ``signoff/pending`` (``make wires``, ``doc/wire_loads.md``).
   * - M-6
     - Over 64 seeds one seed gives 1.11 ps of residue at ss_hot, one edge after ckt or ckc is 0.25 to 0.36 ps sigma against the 0.15 ps aim, and the generator uses 0.52 mW of its 4 mW.
     - serious
     - Open: power spent on the clock edges into the flops and on the output paths' devices.
     - Not yet run. ``mismatch_iq_residue`` and ``review_c3_residue`` stand in ``signoff/pending`` (``make mismatch``, ``doc/mismatch.md``).
   * - M-7
     - The pending reason for DR-6 rested on the 360-transistor limit of the loop deck, which no longer binds, and a code update that lands on a cell's edge still moves it by up to 27 LSB at a carry.
     - moderate
     - The code latches of DR-6, written by the logic's ``load`` through one pulse gate per clock phase, at 140 devices against the 430 of the recorded flops. The whole deck has 495 devices.
     - Bench ``glitch`` (CI): 0.188, 0.118 and 0.194 LSB at tt, ss_hot and ff_cold in the CI run. Bench ``loop`` at tt side by side with the tree before the latches (eb9700d), by hand on 1d79186: 1.38 times its whole-loop CPU minutes (README, "Cost of the proof").


Findings of the review in mission mode
--------------------------------------

A review of the signed-off generator asked what happens after calibration, while the chip tracks for hours, and what mismatch seeds that CI does not draw do to the rows. Each item is entered with the test or run that covers it. T-5 and T-6 are open and stand in ``signoff/pending``, as does T-1 with comparator noise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - T-1
     - The dead bands are weighed once, at calibration, so a part calibrated cold hunts when hot and a part calibrated at 4.8 GHz keeps little band margin at 6.4 GHz.
     - serious
     - A tracking loop that reverses its last step with no held pair between widens its band by one trim step, and a refresh narrows it again when a probe shows a trim step to spare (``rtl/quadclk_search.sv``, ``rtl/quadclk_seq.sv``).
     - Bench ``logic`` cases ``rescale0`` to ``rescale7``, ``narrow``, ``rate0``, ``rate1``, ``supply_up`` and ``supply_down``, with noiseless comparators: failures = 0 on 3626f65 (RTL and model, run outside CI) and in the CI run of 3337fb4 (``logic_bench``). Case ``narrow`` with the comparator's 0.3 mV of noise misses, run by hand, and ``review_t1_noise`` stands in ``signoff/pending``.
   * - T-2
     - ``locked`` rises at the end of a refresh whatever the loops did before it, and stays high through a loop that hunts every pair.
     - serious
     - The lock count stops while a refresh holds the codes, and a loop whose band has widened and that still reverses twice in a row drops ``locked`` and raises ``lol``.
     - ``tests/test_rtl.py`` with ``tests/cases/refresh_lock_tb.sv`` (547 passed on 3626f65, and in the CI run of 3337fb4), and bench ``logic`` case ``hunt`` (failures = 0 on 3626f65 outside CI and in the CI run of 3337fb4).
   * - T-3
     - A force or freeze set during calibration corrupts the code weighing, and on release the code jumps.
     - moderate
     - Only evaluated pairs count towards a search's end, so a forced or frozen search never ends. The weighing pass waits while its loop is held, and the code returns from it only if no force moved it.
     - Bench ``logic`` cases ``force_dcc``, ``force_qec``, ``freeze_qec``, ``force_dcc_weigh`` and ``freeze_qec_weigh`` (failures = 0 on 3626f65 outside CI and in the CI run of 3337fb4).
   * - T-4
     - A bench can fail at random, and CI with it. ``.spiceinit`` was rewritten in place (truncated, then written) in a run folder while other ngspice runs started there, and a run that read it empty loaded no BSIM-CMG ("Unknown model type bsimcmg_va"). It stopped bench ``loop`` at ff_cold twice in the review's runs, once inside a whole ``.ci/run`` on two cores, which ended SIGNOFF FAIL.
     - serious
     - ``harness/ngspice.py`` writes ``.spiceinit`` once per folder, into a temporary file that is then renamed, and every run writes it before ngspice starts. A folder that has the file keeps it, and one whose file holds other settings fails the bench.
     - ``tests/test_ngspice_run.py`` (unit tests, CI): a second call leaves the file untouched (same inode, time and size), the file takes its name by rename only once it is complete, readers never see it empty while eight writers race, a file with other settings fails, and a run writes the file first.
   * - T-5
     - The QEC band at ss_cold is 1.4 codes each way, not half a code. The comparator's trim step there is 1.79 mV against 2.6 mV of signal a code, so the band rule gives two steps. On 16 seeds that CI does not draw the I-to-Q residue came to 0.905 ps at ss_hot and 0.869 ps at ss_cold (6.4 GHz), and one seed missed with 1.046 ps at ss_hot and 4.8 GHz. At 4.8 GHz the cells as drawn land 0.396 ps from quadrature with no mismatch.
     - serious
     - Open: a trim ladder whose range matches the comparator's offset, in steps well under a third of a code, and output paths widened for the high-time mismatch that the XOR detector reads.
     - Not built. The figures are the review's runs and were not rerun here. ``review_t5_band`` stands in ``signoff/pending``.
   * - T-6
     - Bench ``jitter`` estimates the I path at DCC and QEC code 0, while a 45 to 55 % input puts the DCC at 27 to 35 codes, and the ``dcc_cell`` pair carries 60 % of the estimate.
     - moderate
     - Open: the estimate at the codes that correct 45 and 55 % input duty and +-15 ps of skew, reporting the worst.
     - Not built. ``review_t6_jitter_codes`` stands in ``signoff/pending``.


Findings of the project's own benches
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R-1
     - At ss_cold, 4.8 GHz and 55 % input, 3 of 8 seeds needed DCC codes past -63, so calibration ended in ``cal_fail``.
     - serious
     - Wider split PMOS centres code 0 on 50 %.
     - Bench ``reach``, ``dcc_reach``, CI run of 1096dc7.
