# rampart-quad datasheet

rampart-quad is the quadrature clock generator of a wide stacked-memory PHY. It takes a 4.8 to 6.4 GHz clock from the chip's PLL and delivers four phases (I, Q, Ib, Qb) at half that rate, each into 20 fF, to the DQ serialisers. It is built from ASAP7 LVT FinFETs at 0.7 V ±5 % over -40 to 125 °C. The analog blocks are a pre-layout design on the kit's predictive models, and the control logic is synthesised and routed with the kit's standard cells.

A divide-by-2 makes the four phases, and flops clocked on both edges of the input retime them, so the divider's delay and jitter drop out and the input's high time sets the I-to-Q spacing. A duty-cycle corrector (DCC) ahead of the divider sets that high time, and a quadrature-error corrector (QEC) after the flops trims what is left. Each loop has an RC detector, a StrongARM comparator with an offset trim and a search in the control logic, and both keep tracking inside a dead band once calibrated.

```
 ck_in ─ ibuf ─┬─ dcc_cell(rise) ─ dcc_cell(fall) ─ split ─┬─ ckt ──┬─ div2 ─ rflop x4 ─ qec_cell x4 ─ obuf x4 ─ out_i/q/ib/qb
               │                                          └─ ckc ──┘
               │                          dcc_det ─ sacomp ─┐        qec_det (Q/Qb exchanged) ─ sacomp ─┐
               └─ tspc_div2 x3 (÷8) ─ clk_div8 ► quadclk_ctl (÷8 to ctl_clk) ─ coderet ─ bitdrv ─ codes, trims, cmp_clk, chop
```

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| `ck_in` | in | 1 | input clock, 4.8 to 6.4 GHz, 45 to 55 % duty, 12 ps edges (0 to 100 %) from 100 Ω, as the figures assume |
| `out_i`, `out_q`, `out_ib`, `out_qb` | out | 1 each | the four phases at half the input rate, 20 fF each |
| `rst_n` | in | 1 | reset, asserted low asynchronously, released synchronously inside |
| `ctl_clk` | out | 1 | control clock, the input divided by 64 (75 to 100 MHz), the register port's clock |
| `reg_addr` | in | 4 | register address |
| `reg_wdata` | in | 8 | write data |
| `reg_we` | in | 1 | write enable, sampled on rising `ctl_clk` |
| `reg_rdata` | out | 8 | read data of the addressed register |
| `locked` | out | 1 | both loops have held their codes for 16 control cycles of tracking outside a refresh |
| `lol` | out | 1 | loss of lock, sticky until cleared |
| `cal_fail` | out | 1 | calibration reached a code or trim limit |
| `vdd`, `vss` | supply | | 0.665 to 0.735 V |

The logic and the analog blocks meet at `clk_div8` (the TSPC prescaler's fin/8), the two comparator decisions, the comparator clock `cmp_clk` (inverted `ctl_clk`), the exchange state `chop`, the two auto-zero lines, the comparator trims, the four 6-bit code words in sign and magnitude, and `load`, which writes the code words into the code latches. These stay inside the IP. The logic (`quadclk_ctl`) drives the code words, `chop` and the two auto-zero lines active high, and each of them reaches its active-low pin of `quadclk` (`dr*_n`, `df*_n`, `qi*_n`, `qq*_n`, `chop_n`, `dcc_az_n` and `qec_az_n`) through one inverter. The trims, `cmp_clk` and `load` connect directly.

## Operation

After reset is released the logic waits 8 control cycles for the detectors, auto-zeroes both comparators, lets one pair of decisions pass while the detectors recover, and then runs the DCC search and the QEC search. Each search is followed by a weighing of one code's signal in comparator trim steps, and the QEC search by a measurement of the QEC detector's offset. Tracking follows, and `locked` rises after 16 control cycles with no code step on either loop. From reset to lock takes at most 373, 385 and 383 control cycles at tt, ss_hot and ff_cold in the model (bench `model`, the worst of 48 cases over input duty, both rates and mismatch seeds at each corner, CI run of 1096dc7), which is 5.1 µs at 4.8 GHz.

The DCC corrects input duty cycles from 45 to 55 %. At code 0 ckt and ckc sit within 0.7 ps of half the period at every corner (a deck from ck_in run by hand on the split of c89729c, schematic), so its 63 codes each way are centred on 50 % input. The hardest case is 4.8 GHz, where the input's error in ps is largest. There, with 45 or 55 % input, the DCC detector reads past its null at the end code toward it by 6.3 mV on the worst of eight mismatch seeds at ss_cold and by 13.5 to 31.0 mV at the other corners (row `dcc_reach`, CI run of 1096dc7, schematic). At ss_cold the seeds spread by 9.9 mV sigma against 24 mV of margin without mismatch, so we estimate from those figures that about one part in a hundred would reach a code limit there with such an input and end calibration in `cal_fail`.

Every code reaches its delay cells through a latch held on the input of its `bitdrv` inverter (`cells/bitlatch.sp`), so a code never changes while a cell's loaded node is switching. The logic changes a code bus on rising `ctl_clk` and raises `load` on the same edge for that control cycle, and it changes the buses at most every third cycle. The latches see `load` through a delay of about 65, 90 and 125 ps at ff_cold, tt and ss_hot, longer than the ±25 ps of skew between the bits, so they never take a bus that is still moving. Two clock gates (`cells/loadgate.sp`) sample the delayed `load` while ckt or ckc is low and open their latches for the whole high phase that follows. The DCC rise cell and the Q pair take their codes while ckt is high, and the DCC fall cell and the I pair while ckc is high. Each of those phases starts just after the group's own moving edges. In a glitch deck at tt and 6.4 GHz (schematic, run by hand during design, before the latches and gates took their final sizes) ckt rose 21 ps after the rise cell's output edge and ckc 16 ps after the fall cell's, and the I and Q pairs switched 12 to 30 ps after ckt and ckc rose, so a group's bit lines move and settle between its cells' edges (`cells/coderet.sp`). A code update therefore reaches its cells at most one input period after the delayed `load`, well ahead of the decision that reads it 1.5 control cycles after the change, and moves no edge beyond its two codes (bench `glitch`).

Both loops work on pairs of decisions that take four control cycles, two with the QEC detector's Q and Qb inputs direct and two with them exchanged. Codes, trims and the exchange change on rising `ctl_clk`, the comparators fire on its falling edge, and only the firing 1.5 cycles after a change is read, so every decision sees a settled detector. A QEC pair that agrees steps the code, and a DCC pair, taken at the trim plus and minus the dead band, steps the code only when both decisions agree. The dead band is half a code's signal plus an allowance for the trims' rounding. Every 4 × 64 control cycles of tracking the QEC detector's offset is measured again with both codes held (a refresh). `locked` keeps its value through a refresh.

The dead bands are weighed once, at calibration, but temperature, supply and rate can move a code's signal by up to a factor of two afterwards. So a tracking loop that steps its code against its last step, with no held pair between, widens its band by one trim step (for example a DCC band of 2 steps becomes 3). At each refresh the QEC's offset probes, and a widened DCC's own probe, check the present code against the band as weighed, and the band narrows back when the code lies inside it with one trim step to spare. A DCC band weighed at one step has no such room and stays widened until calibration runs again. `BAND` reads the bands as applied and register 14 shows which are widened. In tracking a code never moves by more than one step at a time.

`locked` rises once both loops have tracked for 16 control cycles with no code change. The cycles of a refresh are not counted, and a code change starts the count again. Once up, `locked` stays through single steps and falls only on a `lol` event or when tracking ends (a restart). A `lol` event is any of these in tracking: 8 code steps one way on one loop, a code at ±63, a probe trim at its limit in a refresh, or a widened loop that reverses its step twice in a row with no held pair between (it hunts). `lol` stays up until status bit 1 is written with 1 or calibration restarts, and it rises again if the condition persists. `cal_fail` rises when a code or trim reaches its limit during calibration, and both loops then hold their codes. A stopped input clock stops `ctl_clk` too, so the host should watch `ctl_clk` for that case.

## Modes

| Mode | Set by | Effect |
|---|---|---|
| freeze | `CONTROL` bits 0 and 1 | the loop holds its code and ignores its decisions, and a QEC freeze also holds off the offset refresh |
| force | `CONTROL` bits 2 and 3, with the code in `DCC_FORCE` or `QEC_FORCE` | the loop takes the written code at once and holds it (a written -64 is taken as -63), and a pair that a force falls in is dropped |
| restart | `COMMAND` bit 0 | calibration starts again from the detector wait, and `lol` is cleared |

A frozen or forced loop evaluates no pair, so during calibration its search never ends and the sequencer waits in that search. In a weighing pass the probe stops and the pass waits too. A frozen code stays at its weighing offset and returns with the pass once released. A forced code stays where the force put it, and that weighing is dropped, so the loop keeps its previous weight (two trim steps a code after reset). A QEC freeze or either force also holds off the refresh or cuts a running one short, and a DCC freeze stops the DCC's refresh probe.

Clearing a force or freeze bit lets the loop go on from its present code, in whichever state it was, with its next step at most one code (or the weighing pass's own move of four codes during calibration). Freeze and force leave the stored comparator trims as calibrated.

## Registers

Every register is 8 bits wide and is written on rising `ctl_clk` while `reg_we` is high. Reads are combinational from `reg_addr`. Codes and trims read as signed two's-complement values.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | `CONTROL` | read/write | 0x00 | [0] DCC freeze, [1] QEC freeze, [2] DCC force, [3] QEC force |
| 1 | `STATUS` | read, write 1 to clear | | [0] `locked`, [1] `lol` (write 1 clears it), [2] `cal_fail`, [7:4] sequencer state |
| 2 | `DCC_FORCE` | read/write | 0x00 | [6:0] DCC code applied in force mode |
| 3 | `QEC_FORCE` | read/write | 0x00 | [6:0] QEC code applied in force mode |
| 4 | `DCC_CODE` | read | | DCC code now applied |
| 5 | `QEC_CODE` | read | | QEC code now applied |
| 6 | `DCC_TRIM` | read | | DCC comparator trim from auto-zero |
| 7 | `QEC_TRIM` | read | | QEC comparator trim stored by the offset measurement |
| 8 | `DELTA` | read/write | 0x44 | [3:0] DCC and [7:4] QEC dead band, in eighths of a code's signal |
| 9 | `COMMAND` | write | | [0] restart calibration |
| 10 | `REFRESH` | read/write | 0x04 | QEC offset refresh period in units of 64 control cycles, 0 turns it off |
| 11 | `QEC_WEIGHT` | read | | one QEC code's signal in eighths of a trim step, from calibration |
| 12 | `BAND` | read | | [3:0] DCC and [7:4] QEC dead band in trim steps, as applied |
| 13 | `DCC_WEIGHT` | read | | one DCC code's signal in eighths of a trim step, from calibration |
| 14 | `WIDENED` | read | 0x00 | [0] DCC band widened, [1] QEC band widened, each by one trim step |

The sequencer states in `STATUS` are 0 wait, 1 auto-zero, 2 settle, 3 DCC search, 4 QEC search, 5 tracking, 6 failed, 7 QEC offset measurement, 8 QEC weighing, 9 DCC weighing and 10 DCC probe at the search's code.

## Register port timing

The register port is synchronous to `ctl_clk`, which the IP drives out. The host launches `reg_addr`, `reg_wdata` and `reg_we` on rising `ctl_clk` and captures `reg_rdata` and the status outputs on the next rising edge. `reg_rdata` is combinational from `reg_addr`, so a read returns in the same cycle as its address. The flow times the port against these budgets, counted from `ctl_clk` at the input of its port buffer, a few tens of ps ahead of the pin (`flow/constraint.sdc`).

| Ports | Direction | Budget at the host, max / min | Meaning |
|---|---|---|---|
| `reg_addr`, `reg_wdata`, `reg_we` | in | 4,000 / 0 ps after rising `ctl_clk` | the host may take 40 % of the period to launch, and may change the inputs right at its edge |
| `reg_rdata`, `locked`, `lol`, `cal_fail` | out | 4,000 / 0 ps before the next rising `ctl_clk` | the host needs 4 ns of setup and no hold time |

The period is 10 ns at 6.4 GHz in and 13.3 ns at 4.8 GHz. Inside the IP the comparators' decisions are budgeted at 1 ns after falling `ctl_clk`, and the codes, trims, auto-zero and exchange lines must settle within 2.5 ns of rising `ctl_clk`. `rst_n` is bounded at 1 ns to the synchronisers and has no hold check.

## Results

Every figure below comes from one run of the project's CI (`bash .ci/run` on a fresh clone of commit 1096dc7, `signoff run signoff/quadclk.toml`, verdict SIGNOFF OPEN, 23 of 24 rows passed, four planted faults caught). The open row, `flow_code_skew`, is not built yet and stands in `signoff/pending`. A row's least margin is the distance from its limit of the worst corner, and a stretch row is printed but gates nothing.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | Least margin | From |
|---|---|---|---|---|---|---|---|
| `lock_typical`, `lock`: control cycles to settle after the skew step | ≤ 16 | 9 (met) | 9 (met) | 9 (met) |  | 7 | schematic, loop |
| `spacing_loop`: worst adjacent spacing from a quarter period after trim | ≤ 3 ps | 0.23 ps (met) | 0.44 ps (met) | 0.15 ps (met) | | 2.56 ps | schematic, loop |
| `iq_residue_loop`: I-to-Q residue after trim | ≤ 1 ps | 0.14 ps (met) | 0.43 ps (met) | 0.03 ps (met) | | 0.57 ps | schematic, loop |
| `spacing_trim`: worst adjacent spacing after trim, 8 mismatch seeds, 4.8 and 6.4 GHz | ≤ 3 ps | 0.79 ps (met) | 1.01 ps (met) | 0.71 ps (met) | 0.87 ps (met) | 1.99 ps | schematic, trim |
| `iq_residue`: rising-edge I-to-Q residue after trim, 8 seeds, both rates | ≤ 1 ps | 0.54 ps (met) | 0.58 ps (met) | 0.38 ps (met) | 0.86 ps (met) | 0.14 ps | schematic, trim |
| `offset_before_trim` (stretch): I-to-Q offset before trim, 8 seeds, both rates | reported | -0.54 to 2.06 ps | -0.97 to 2.54 ps | -0.34 to 1.60 ps | -0.58 to 2.97 ps | | schematic, trim |
| `high_time`: untrimmed high time from half its period, 8 seeds, codes 0 and ±15 ps, both rates | ≤ 2 ps | 1.20 ps (met) | 1.84 ps (met) | 1.59 ps (met) | 1.70 ps (met) | 0.16 ps | schematic, path |
| `retime_margin` (stretch): least setup or hold margin of the retiming flops | ≥ 20 ps | 62.6 ps (met) | 57.8 ps (met) | 65.6 ps (met) | 60.3 ps (met) | 37.8 ps | schematic, path |
| `update_glitch`: largest edge excursion beyond a code update's two codes, through the code latches, swept over an input period with up to 25 ps of bit skew | ≤ 1 LSB | 0.188 LSB (met) | 0.118 LSB (met) | 0.194 LSB (met) |  | 0.806 LSB | schematic, glitch |
| `qec_range`: I-to-Q skew the QEC covers in each direction | ≥ 15 ps | | | 17.1 ps (met) | | 2.1 ps | schematic, range |
| `dcc_range`: high-time error the DCC covers in each direction | ≥ 11 ps | | | 14.3 ps (met) | | 3.3 ps | schematic, range |
| `dcc_reach`: dcc_det's reading at the DCC's end code toward its null, past the null counted positive, 45 and 55 % input at 4.8 GHz, 8 seeds from ck_in | ≥ 0 mV | 18.2 mV (met) | 31.0 mV (met) | 13.5 mV (met) | 6.3 mV (met) | 6.3 mV | schematic, reach |
| `supply_jitter`: output jitter for 10 mV p-p at 100 MHz, codes frozen | ≤ 4 ps p-p | 1.30 ps (met) | 1.83 ps (met) | 0.90 ps (met) | | 2.17 ps | schematic, supply |
| `random_jitter` (stretch): added random jitter of the I path, 1 MHz to 1.6 GHz, an estimate | ≤ 0.3 ps rms | 0.159 ps (met) | 0.252 ps (met) | 0.103 ps (met) | 0.179 ps (met) | 0.048 ps | schematic, jitter |
| `power`: supply power at 6.4 GHz | ≤ 4 mW | 0.540 mW (met) | 0.462 mW (printed only) | 0.663 mW (printed only) | | 3.460 mW | schematic, loop |
| `model_agreement`: model against transistors on the settling | ≤ 20 % | 4.9 % (met) | 7.4 % (met) | 3.9 % (met) | | 12.6 % | model and schematic |
| `reset_convergence`: cycles from reset, worst of 48 cases | ≤ 2,000 | 373 (met) | 385 (met) | 383 (met) | | 1615 | model |
| `logic_bench`: failed checks around the model | 0 | 0 (met) | | | | 0 | RTL and model |
| `logic_reset`: outputs unknown after reset | 0 | 0 (met) | | | | 0 | RTL |
| `flow_violations`: routing violations of the logic | 0 | 0 (met) | | | | 0 | layout, flow |
| `flow_setup`: worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ps | 990.7 ps (met) | | | | 990.7 ps | layout, flow |
| `flow_hold`: worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ps | 13.1 ps (met) | | | | 13.1 ps | layout, flow |
| `flow_code_skew`: spread of the code bits and load at the routed logic's outputs | ≤ 25 ps | not measured (pending) | | | | | layout, flow |
| `flow_ctl_period`: period the flow times ctl_clk at | ≤ 10,000 ps | 10000 ps (met) | | | | 0 ps | layout, flow |
| `flow_div8_period`: period the flow times clk_div8 at | ≤ 1,250 ps | 1250 ps (met) | | | | 0 ps | layout, flow |
| `flow_derate`: derate early and late | ≥ 5 % | 5 % (met) | | | | 0 % | layout, flow |
| `loop_cpu` (stretch): CPU minutes of the transistor loop | ≤ 30 | 18.2 (met) | 16.9 (met) | 19.3 (met) | | 10.7 | schematic, loop |

The analog figures are from the schematic: the whole generator on transistors (495 devices with the code latches and bit drivers) at 6.4 GHz with the logic co-simulated, and the mismatch, range, supply, glitch and jitter benches on the transistor paths. The model figures come from the real-number model with parameters from block simulations at the same corner, and the flow figures from the routed logic (layout). Nothing of the analog blocks is drawn yet. The random jitter is an estimate from simulated sensitivities and device noise, because ngspice's devices are silent in transient, and it covers the I path from ck_in to out_i. The corner ss_cold holds the rows of the mismatch benches and the jitter estimate only.

These items are the project's own aims beyond the rows, open and listed in `signoff/pending` with their figures, and `doc/design_notes.md` records the attempts made on each:

| Item | Where it stands |
|---|---|
| systematic high time | 0.82 ps at ff_cold at the codes that correct 15 ps (`benches/high_time.sp`), against the 0.3 ps budget; the whole loop holds 0.14 ps |
| QEC detector ripple | 0.56 mV sampled at ff_cold and 4.8 GHz against 0.3 mV |
| edge spread after the clocks | 0.25 to 0.39 ps sigma against the 0.15 ps aim of review C-3 |
| crossing corners | comparator decision 239 ps at ss_cold, DCC trim range 43 mV at ff_hot, QEC step 0.269 ps at ss_cold |
| doubled wire load | I-to-Q residue 1.25 ps at ss_hot with every local net at 0.30 fF |
| 64 mismatch seeds | one seed of 64 gives 1.11 ps of I-to-Q residue at ss_hot |
| CPU of the proof | the two-core CI run of 1096dc7 took 113 minutes and 226.6 CPU minutes against 90 minutes, and bench `reach` took every bench together at tt to 1.065 times the CPU of the tree before it (README, "Cost of the proof") |
| code bits' spread at the routed logic | row `flow_code_skew` of the locked limits, which bench `flow` neither constrains nor prints yet (review F-2) |

## Plots

Delay added by each cell against its code magnitude at the three corners, rising and falling edges, from the block measurements of bench `model` at 6.4 GHz (schematic, CI run of 1096dc7, drawn by `doc/plot_codes.py`):

![Delay against code](delay_codes.png)

The lock transient at tt, codes and I-to-Q error of the transistor loop and of the model against control cycles (schematic and model, CI run of 1096dc7, drawn by `doc/plot_lock.py`):

![Lock transient](lock_transient.png)

Added random jitter by stage, an estimate on the schematic at tt and 6.4 GHz (bench `jitter` in the CI run of 1096dc7, drawn by `doc/plot_jitter.py`):

![Jitter by source](jitter_sources.png)

The routed control logic on ASAP7, 357 µm² of cells at 39 % utilisation (layout, the GDS of a `flow/run.sh` run of 4d09103, the flow of the CI run below, drawn by `doc/plot_layout.py` with KLayout's Python module):

![Routed logic](logic_layout.png)
