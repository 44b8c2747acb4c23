Design review
=============

The plan of the generator was reviewed before design by reviewers who had only the requirements and the plan, and who worked concrete cases through it by hand. A second review of the plan added cases C-1 to C-5, and a review of the first closed loop added L-1 to L-7. The tables keep each finding with its failing case, its severity, the fix that went into the design, and the test or run that covers it. "Not yet run" means that the test is written into the plan but does not exist in the repository yet. "The CI run" is the run of `bash .ci/run` quoted in the README's results.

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
     - Bench ``logic`` (model around the real logic, run in CI): cases ``dr1_fast0`` to ``dr1_fast7`` and ``dr1_slow0`` to ``dr1_slow7`` place the target at eight points across one LSB, and the codes must stop and ``locked`` rise within 40 cycles of tracking; all pass. Bench ``loop`` (whole loop on transistors, CI) ends once the codes have held 3 cycles and fails unless they do by cycle 19: in the CI run the codes last changed in cycle 5 at tt, 5 at ss_hot and 7 at ff_cold, and held 3 cycles after.
   * - DR-2
     - The comparators sample the detector ripple at one phase of fin, and the Q/Qb exchange inverts the ripple together with the signal, so two RC sections leave 15 mV of ripple that the loop nulls as 2.1 ps of skew.
     - serious
     - Three RC sections in each detector, sized by sampled ripple (0.3 mV in ``qec_det``, 1 mV in ``dcc_det`` at ff_cold and 4.8 GHz), with a chop reversal at most 20 % unsettled at the decision.
     - Block benches ``qec_det`` and ``dcc_det`` print the sampled ripple and the part of a chop reversal left at the decision (``chop_left``: 0.094 at tt, 0.248 at ss_hot and 0.022 at ff_cold after the comparator was enlarged for DR-3, against the 0.2 aim, so the item ``qec_det_ripple`` stays open). The model takes the measured time constants and sampled ripple at each corner (bench ``model``, CI). The trim bench with the comparator clock stepped over one input period is not yet run.
   * - DR-3
     - An untrimmed DCC comparator offset of 15 to 21 mV sigma moves the DCC target by 2 to 3 ps sigma and one seed in ten hits a code limit at 45 % input duty.
     - serious
     - Both comparators are auto-zeroed with their inputs tied, the input pair is 28 fins at 80 nm (37 times the 3-fin 20 nm unit) behind longer regeneration devices and 4 fF on the integrating nodes, and both trims cover ±73 to ±87 mV in steps of 1.14 to 1.35 mV behind their detectors, wide enough for the dead band's rule at ss_hot.
     - The block measurements of bench ``model`` found the first comparator at 46 to 54 mV sigma with every device mismatched (34 to 37 mV on the final detectors in the CI run of cbe5545), and 6 to 12 of 48 reset cases a corner ended in ``cal_fail``. After the resizing, and the wider trim ladder that keeps the QEC from hunting at ss_hot (see the design notes), bench ``model`` (CI) measures 6.3 / 6.8 / 6.1 mV sigma at tt / ss_hot / ff_cold (8 seeds) with trim steps of 1.14 to 1.35 mV behind the detectors, and all 48 reset cases converge at every corner (worst 168 / 161 / 169 cycles in the CI run). Bench ``logic`` case ``cal_fail`` (a comparator offset beyond the trim range) raises ``cal_fail`` and holds the codes. The 64-seed run and the range bench at ±3 sigma are not yet run.
   * - DR-4
     - Terms the detector cannot see (half the Q/Qb path mismatch, rise/fall asymmetry, the spread of the load step) took the I-to-Q residue to 1.5 to 2 ps.
     - serious
     - MOS gate capacitors as switched loads, a QEC LSB of 0.28 ps at ff_cold, the DR-1 dead band, and every device after ckt and ckc sized for 0.3 ps sigma an edge.
     - The trim mismatch bench reporting rising-edge I-to-Q spacing with each term is not yet run.
   * - DR-5
     - Splitting devices for matching took the loop deck to about 1,300 transistors and 100 CPU minutes a corner.
     - serious
     - Mismatch scaled by Pelgrom's law for each instance, the loop deck held under 360 transistors, and the two-run form above 30 CPU minutes.
     - Bench ``loop`` prints ``transistors`` and ``cpu_minutes`` at every corner: 355 transistors, and in the CI run the transistor loop took 12.1, 11.1 and 15.3 CPU minutes at tt, ss_hot and ff_cold (the whole bench 21.9, 21.1 and 24.8 with its block measurements, open-loop runs and the model), within 30, so the two-run form is not needed. The 10 ns timing slice at ss_hot is not yet run.
   * - DR-6
     - Bits leaving separate flops with tens of ps of skew pass a 31-to-32 step through 63 or 0, which moves an edge by 31 LSB.
     - moderate
     - The code bits are retimed beside each cell so that they change together in a quiet phase of that cell.
     - ``benches/bit_step.sp`` (outside CI, every corner) steps ``dcc_cell`` and ``qec_cell`` 15 to 16 and 31 to 32 through ``bitdrv`` with the update swept over one input period: with no bit skew an update on a cell's edge moves it by up to 2.1 to 2.9 LSB over the corners, with ±5 ps by up to 8.8 to 15.4 LSB and with ±25 ps by up to 21 to 27 LSB, against 1 LSB (run on the cells widened for C-3). The retiming is not built, because flops beside the cells would take the loop deck to about 543 transistors, so ``bit_retiming`` stands in ``signoff/pending``.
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
     - The output paths are widened for mismatch: the flop's devices that time its output at about four times their first fins, ``qec_cell`` at three times with its loads three times as long and the QEC bit drivers three fins a load unit, ``obuf`` at three and one and a half times, and the split's devices doubled for a faster clock edge at the flops. The trim mismatch bench, which must define the residue on rising edges, is not built yet.
     - Bench ``path`` (``signoff sim`` at each corner and both rates, schematic, 8 seeds): one edge after ckt or ckc is 0.24, 0.34 and 0.17 ps sigma at tt, ss_hot and ff_cold, worst edge (0.16, 0.25 and 0.12 ps on rising edges), against 0.62, 0.89 and 0.44 ps before the resizing, so the 0.15 ps aim is not met. The trim bench is not yet run. Listed in ``signoff/pending`` under ``review_c3_residue`` and the rows ``iq_residue`` and ``spacing_trim``.
   * - C-4
     - ``high_time`` signed off at QEC code 0 misses the loaded codes: at code 54 a 5 % difference between the rise and fall shift of ``qec_cell`` moves the high time by 0.75 ps.
     - moderate
     - Bench ``path`` measures every phase's high time with one mismatch copy a transistor instance (8 seeds) at code 0 and at the codes that correct ±15 ps, found on a nominal deck at each corner and rate, and prints the worst of each seed. ``benches/qec_cell.sp`` prints the rise/fall shift difference at code 63 (+1.1 % at tt, +3.7 % at ff_cold).
     - Bench ``path`` (``signoff sim`` at each corner and both rates, schematic): worst 1.20 ps at tt, 1.80 ps at ss_hot and 1.60 ps at ff_cold at codes ±49, ±41 and ±53, within the 2 ps row in every seed. Before the output paths were widened for C-3 the same bench gave 2.40, 3.27 and 2.56 ps.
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
     - Open-loop decks at 9 code pairs each found their operating point at ff_cold, tt, ss_hot and ss at -40 C (where 5, 0, 0 and 9 had failed). Bench ``loop`` at ff_cold (CI): the loop locks at ff_cold in the CI run (7 cycles, spacing 0.17 ps, residue 0.04 ps).
   * - L-2
     - The loop ran 20 control cycles although the codes settled by cycle 5: 50 to 56 CPU minutes a corner and 63 minutes of CI.
     - serious
     - The d_cosim wrapper raises ``settled`` at the falling ``ctl_clk`` after the codes have held 3 rows, or after row 19, and the deck ends on it with ``stop when``; a loop that has not settled by then fails ``settle_cycles``. Each bench prints its CPU minutes, and ``.ci/run`` prints the wall and CPU minutes of the whole run.
     - ``tests/test_rtl.py::test_settled_after_three_held_rows``. Bench ``loop`` (CI): 9, 9 and 11 control cycles run at tt, ss_hot and ff_cold, 11.1 to 15.3 CPU minutes a corner, and the whole CI run took 26 minutes of wall time and 97.5 CPU minutes.
   * - L-3
     - Code bits, ``cmp_clk``, ``chop`` and the auto-zero lines came from ideal bridges, while a 3 kOhm bit driver turns a carry step of ``dcc_cell`` into -34 LSB.
     - serious
     - ``cells/bitdrv.sp``: an inverter a code bit with one PMOS fin a load unit and an NMOS half that size, a two-stage buffer for ``cmp_clk`` into both StrongARM tails, and an inverter each for ``chop`` and the auto-zero lines. The logic drives them active low. The deck has 355 transistors with the prescaler's own buffer of L-4.
     - ``benches/bit_step.sp`` (outside CI, every corner): every step within 0.09 LSB of an ideal driver. The excursion with bit skew is DR-6, still open.
   * - L-4
     - With no mismatch, every phase's high time was 0.8 to 1.1 ps above half its period at tt.
     - serious
     - The rise and fall delays of the rflop, ``qec_cell`` and ``obuf`` were balanced together over the corners (the flop's long output PMOS, a strong second pull-down in ``qec_cell``, a wider first NMOS in ``obuf``). The whole loop still sat 0.41 to 0.60 ps high, for two reasons found in open-loop runs of the whole deck: the prescaler's first TSPC stage loaded ckb differently in its two states, which alternated the periods of ckt and ckc by up to ±0.17 ps and now has its own buffer, and the QEC code lines move with their loads' edge charge behind ``bitdrv``. Decoupling on the lines fixed the second but slowed them against DR-6, so it is not in the design.
     - ``benches/high_time.sp`` (outside CI, codes 0 and ±15 ps, 4.8 and 6.4 GHz), now driven through ``bitdrv``: worst 0.56 ps at tt, 0.39 ps at ss_hot and 1.01 ps at ff_cold, all on the loaded phases at the ±15 ps codes; 0.25 to 0.36 ps at code 0. With the output paths widened for C-3, and ``qec_cell``'s rise and fall shifts set to cancel the lines' movement at tt: 0.34, 0.17 and 0.83 ps, and 0.12 to 0.16 ps at code 0. Bench ``loop`` prints each phase's high-time error (CI): the worst phase is Qb at 0.41 ps (tt), 0.44 ps (ss_hot) and 0.27 ps (ff_cold) in the CI run, against the 0.3 ps aim, so ``high_time_systematic`` stays open and the row ``high_time`` waits for the path bench.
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
     - Bench ``loop`` at tt (CI): 0.375 mW, the analog blocks with ``bitdrv`` and the 20 fF loads, and not the logic, which runs in Icarus.
