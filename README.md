# rampart-quad

rampart-quad is the quadrature clock generator of a wide stacked-memory PHY. It takes the 4.8 to 6.4 GHz clock of the chip's PLL and delivers four phases (I, Q, Ib, Qb) at half that rate to the DQ serialisers, each phase driving 20 fF. It is built from ASAP7 LVT FinFETs at 0.7 V ±5 % over -40 to 125 °C, as a pre-layout design on the kit's predictive models.

A divide-by-2 makes the four phases, and flops clocked on both edges of the input clock retime them, so the divider's own delay drops out and the input's high time sets the I-to-Q spacing. Two loops hold that spacing. A duty-cycle corrector (DCC) ahead of the divider moves one input edge against the other with switched MOS loads, read by an RC-averaging detector and a StrongARM comparator. A quadrature-error corrector (QEC) after the retimers trims the rest with switched-load delay cells, read by an XOR/XNOR detector whose Q/Qb inputs are exchanged on alternate decisions so that detector offset cancels. The control logic is SystemVerilog clocked at the input divided by 64, and every code bit, the comparator clock, the exchange and the auto-zero lines reach the analog blocks through transistor drivers (`bitdrv`). The code bits pass through latches beside the cells (`coderet`), which a `load` strobe from the logic writes in each cell group's quiet phase, so a code update never lands on a moving edge.

```
 ck_in ─ ibuf ─┬─ dcc_cell(rise) ─ dcc_cell(fall) ─ split ─┬─ ckt ──┬─ div2 ─ rflop x4 ─ qec_cell x4 ─ obuf x4 ─ out_i/q/ib/qb
               │                                          └─ ckc ──┘          (I,Ib on ckt↑; Q,Qb on ckc↑)       │
               │                          dcc_det (RC average of ckt, ckc at the rflop pins) ─ sacomp ─┐          │
               │                          qec_det (XOR/XNOR of the output pins, Q/Qb chop) ── sacomp ──┤          │
               └─ tspc_div2 x3 (÷8) ─ clk_div8 ► quadclk_ctl (÷8 to ctl_clk, searches, sequencer, registers)
                                                  └─ coderet (code latches) ─ bitdrv (code bits sized by weight, cmp_clk, chop, auto-zero) ─┘
```

## Results

The figures below come from one run of `bash .ci/run` with an empty HOME on a fresh clone of commit 1096dc7, the tree as it stands but for documents and plots, on two cores (`taskset -c 0,1`) with nothing else on the host (2026-12-23, `signoff run signoff/quadclk.toml`, verdict SIGNOFF OPEN, exit 0, 23 of 24 rows passed, faults 4 of 4 caught). The one row open is `flow_code_skew`, which the locked limits carry and bench `flow` does not print yet, and it stands in `signoff/pending`. The run took 113 minutes of wall time and 226.58 CPU minutes, against the 90 minutes that a two-core host is allowed and the project's budget of 160 CPU minutes (listed in `signoff/pending`). CPU figures move with the host's load, so they compare only within one run. The analog figures are from the schematic: the whole generator on transistors (495 MOS devices, the code latches and bit drivers included) at 6.4 GHz with the control logic co-simulated in Icarus through ngspice's `d_cosim`, and the mismatch, range, supply, glitch and jitter benches on the transistor paths (the trim, path, QEC-range and jitter decks start at both `dcc_cell`s at code 0, or at `ibuf` for the jitter, driven from an ideal source, and drive the code bits through inverters sized as `bitdrv` sizes them; the DCC-range, reach and supply decks start at ck_in, the reach decks draw mismatch on every transistor from ck_in to `dcc_det`, and the supply deck is the whole generator; the glitch deck is the top netlist less its detectors, comparators and prescaler). The model figures are from the real-number model, with parameters from block simulations at the same corner, and the flow figures from the control logic routed by the kit's stock OpenROAD flow (layout). The corner ss_cold (SS, 0.665 V, -40 °C, passives +20 %) holds the rows of benches `trim`, `path`, `reach` and `jitter` only. The analog blocks are not drawn yet. `doc/datasheet.md` gives the ports, registers, modes and register timing with these results.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | From |
|---|---|---|---|---|---|---|
| `lock_typical`, `lock`: control cycles to settle after the skew step | ≤ 16 | 9 (met) | 9 (met) | 9 (met) |  | schematic, loop |
| `spacing_loop`: worst adjacent spacing from a quarter period after trim | ≤ 3 ps | 0.23 ps (met) | 0.44 ps (met) | 0.15 ps (met) | | schematic, loop |
| `iq_residue_loop`: I-to-Q residue after trim | ≤ 1 ps | 0.14 ps (met) | 0.43 ps (met) | 0.03 ps (met) | | schematic, loop |
| `spacing_trim`: worst adjacent spacing after trim, 8 mismatch seeds, 4.8 and 6.4 GHz | ≤ 3 ps | 0.79 ps (met) | 1.01 ps (met) | 0.71 ps (met) | 0.87 ps (met) | schematic, trim |
| `iq_residue`: rising-edge I-to-Q residue after trim, 8 seeds, both rates | ≤ 1 ps | 0.54 ps (met) | 0.58 ps (met) | 0.38 ps (met) | 0.86 ps (met) | schematic, trim |
| `offset_before_trim` (stretch): I-to-Q offset before trim, 8 seeds, both rates | reported | -0.54 to 2.06 ps | -0.97 to 2.54 ps | -0.34 to 1.60 ps | -0.58 to 2.97 ps | schematic, trim |
| `high_time`: untrimmed high time from half its period, 8 seeds, codes 0 and ±15 ps, both rates | ≤ 2 ps | 1.20 ps (met) | 1.84 ps (met) | 1.59 ps (met) | 1.70 ps (met) | schematic, path |
| `retime_margin` (stretch): least setup or hold margin of the retiming flops | ≥ 20 ps | 62.6 ps (met) | 57.8 ps (met) | 65.6 ps (met) | 60.3 ps (met) | schematic, path |
| `update_glitch`: largest edge excursion beyond a code update's two codes, through the code latches, swept over an input period with up to 25 ps of bit skew | ≤ 1 LSB | 0.188 LSB (met) | 0.118 LSB (met) | 0.194 LSB (met) |  | schematic, glitch |
| `qec_range`: I-to-Q skew the QEC covers in each direction | ≥ 15 ps | | | 17.1 ps (met) | | schematic, range |
| `dcc_range`: high-time error the DCC covers in each direction | ≥ 11 ps | | | 14.3 ps (met) | | schematic, range |
| `dcc_reach`: dcc_det's reading at the DCC's end code toward its null, past the null counted positive, 45 and 55 % input at 4.8 GHz, 8 seeds from ck_in | ≥ 0 mV | 18.2 mV (met) | 31.0 mV (met) | 13.5 mV (met) | 6.3 mV (met) | schematic, reach |
| `supply_jitter`: output jitter for 10 mV p-p at 100 MHz, codes frozen | ≤ 4 ps p-p | 1.30 ps (met) | 1.83 ps (met) | 0.90 ps (met) | | schematic, supply |
| `random_jitter` (stretch): added random jitter of the I path, 1 MHz to 1.6 GHz, an estimate | ≤ 0.3 ps rms | 0.159 ps (met) | 0.252 ps (met) | 0.103 ps (met) | 0.179 ps (met) | schematic, jitter |
| `power`: supply power at 6.4 GHz | ≤ 4 mW | 0.540 mW (met) | 0.462 mW (printed only) | 0.663 mW (printed only) | | schematic, loop |
| `model_agreement`: model against transistors on the settling | ≤ 20 % | 4.9 % (met) | 7.4 % (met) | 3.9 % (met) | | model and schematic |
| `reset_convergence`: cycles from reset, worst of 48 cases | ≤ 2,000 | 373 (met) | 385 (met) | 383 (met) | | model |
| `logic_bench`: failed checks around the model | 0 | 0 (met) | | | | RTL and model |
| `logic_reset`: outputs unknown after reset | 0 | 0 (met) | | | | RTL |
| `flow_violations`: routing violations of the logic | 0 | 0 (met) | | | | layout, flow |
| `flow_setup`: worst setup slack, slow and fast corners, 5 % derate | ≥ 0 ps | 990.7 ps (met) | | | | layout, flow |
| `flow_hold`: worst hold slack, slow and fast corners, 5 % derate | ≥ 0 ps | 13.1 ps (met) | | | | layout, flow |
| `flow_code_skew`: spread of the code bits and load at the routed logic's outputs | ≤ 25 ps | not measured (pending) | | | | layout, flow |
| `flow_ctl_period`: period the flow times ctl_clk at | ≤ 10,000 ps | 10000 ps (met) | | | | layout, flow |
| `flow_div8_period`: period the flow times clk_div8 at | ≤ 1,250 ps | 1250 ps (met) | | | | layout, flow |
| `flow_derate`: derate early and late | ≥ 5 % | 5 % (met) | | | | layout, flow |
| `loop_cpu` (stretch): CPU minutes of the transistor loop | ≤ 30 | 18.2 (met) | 16.9 (met) | 19.3 (met) | | schematic, loop |

The logic works on pairs of decisions that take four control cycles, two in each exchange state of the QEC detector, and it reads only the comparator firing in the second cycle of each state, 1.5 control cycles (15 ns at 6.4 GHz) after any change of code, trim or exchange, so every decision reads a settled detector. Each loop's dead band follows one code's signal as weighed in trim steps during calibration: after each search the logic moves the code by four and finds one comparator probe's reversal there and at the search's code, and the band is the least count of trim steps above half a code plus an allowance for the rounding of its trims (`rtl/quadclk_band.sv`). A trim step weighs 1.1 to 3.2 mV over corner and common mode, and a code's signal moves with corner and rate, so a fixed count of trim steps would not hold a fixed fraction of a code.

The loop run starts from preset codes two codes above the lock point on each loop (the skew step), with both trims and both code weights where the logic's own calibration would leave them on the transistor comparator and detector, and with the detector ladders at their open-loop levels. The lock point comes from the model at the run's own block figures and one open-loop run of the whole deck near it. For `model_agreement` the model takes its static terms from the same run: its detectors' levels from the open-loop run, and its comparators' thresholds from the transistor comparator's trip points at the trims the loop run used, at the detector's level. The wrapper ends the run once the codes have held for a whole pair (4 control cycles) after their last change, the preset's release counting as a change, or after cycle 20. `settle_cycles` counts from the first control cycle of the run, the preset cycle included, to the last code change. The power figure covers the transistor blocks with the code latches, the bit drivers and the 20 fF loads, not the logic, which runs in Icarus and has no power figure yet.

The mismatch benches draw `delvtrand` on every transistor instance (15 mV sigma for the 3-fin 20 nm unit, scaled by Pelgrom's law) over seeds 1 to 8. Bench `trim` runs the seeded paths at a few QEC codes, the seeded detectors in both exchange states and the seeded comparator in short decks, and then applies the real logic (`benches/landing_tb.sv` around `quadclk_ctl`, in Icarus) to those tables to find where the codes and trims land, with the detector's sampled ripple at the worst of eight comparator phases. Bench `path` gives each phase's untrimmed high time at QEC code 0 and at the codes that correct ±15 ps, and the spread of each edge after ckt and ckc: 0.23, 0.34, 0.17 and 0.28 ps sigma for the worst edge at tt, ss_hot, ff_cold and ss_cold, against the 0.15 ps aim of the output paths' sizing. Bench `trim` takes the QEC detector's settling from its own run with the comparator firing on the loop's schedule, and also lands the cells as drawn through the same rule (`nominal_qec_code`): at 6.4 GHz that is -4 at tt and ss_hot and -3 at ff_cold, where the whole loop ends too, and -6 at ss_cold, which has no loop row. `make mismatch` runs both over 64 seeds (`doc/mismatch.md`, on the old two-cycle pairs), and `make wires` shows how every row moves with the wire loads doubled (`doc/wire_loads.md`, likewise).

In the whole loop the transistors and the model take the same codes in every control cycle at every corner, and `model_agreement` is 4.9, 7.4 and 3.9 % at tt, ss_hot and ff_cold. Every decision the loop reads comes after its detector has settled: with the comparator firing on the loop's schedule, 0.04, 0.36 and 0.002 % of a chop reversal and 0.06, 0.45 and 0.002 % of a code step are left at the firing that counts at tt, ss_hot and ff_cold (`chop_left`, `step_left` of bench `loop`), and bench `trim` finds at most 0.45 % at any corner and rate, ss_cold included. `doc/lock_transient.png` (drawn by `doc/plot_lock.py` from the tt run of the same CI run) shows the codes and the I-to-Q spacing error of the transistor run and of the model against control cycles.

Bench `jitter` estimates the added random jitter of the I path from ck_in to out_i at 6.4 GHz, integrated from 1 MHz to 1.6 GHz. Charge kicks in groups of three in the path deck give each node's impulse sensitivity, `.noise` over a grid of gate and drain voltages gives each device's drain noise at its bias through the edge, and `model/budget.py` sums them by stage. It is an estimate, because ngspice's devices are silent in transient. The dcc_cell pair carries about 59 % of it and the split about 19 % (`doc/jitter_sources.png`, from the tt run of the same CI run). Bench `flow` runs `flow/run.sh`, which takes `rtl/` through the kit's stock OpenROAD flow on ASAP7 (synthesis at the slow corner, repair at the slow and fast corners), and times the routed logic with one corner's libraries loaded at a time. The logic routes with no violation in 357 µm² of cells at 39 % utilisation, with a site of space beside every cell and most of M2 held back from global routing, in three router passes, its worst setup slack is the reset's 1 ns bound and its worst hold slack is on the register port's write data at the fast corner (`doc/logic_layout.png`, drawn from the GDS of a `flow/run.sh` run of 4d09103, whose flow is the CI run's). The fourth planted slip constrains `clk_div8` at the bottom of the input range (1,667 ps), and bench `flow` catches it on `flow_div8_period`.

Block figures (schematic), each from the named block bench run outside CI on the cells of commit aeaf1b2 (`harness/run_block.sh benches/NAME.sp CORNER`, run by hand after the CI run):

| Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|
| worst high-time error, codes 0 and ±15 ps, 4.8 and 6.4 GHz, code bits through `bitdrv` | 0.33 ps | 0.12 ps | 0.82 ps | `high_time` |
| the same at code 0 | 0.10 ps | 0.08 ps | 0.16 ps | `high_time` |
| QEC step and range | 0.301 ps, 18.9 ps | 0.358 ps, 22.6 ps | 0.278 ps, 17.5 ps | `qec_cell` |
| QEC rise against fall shift at code 63, ideal lines | -3.8 % | -6.3 % | -1.6 % | `qec_cell` |
| retiming margin at 6.4 GHz | 63.6 ps | 58.6 ps | 66.9 ps | `retime` |
| obuf edge, 20 to 80 % into 20 fF | 6.2 ps | 8.6 ps | 4.5 ps | `qec_cell` |
| comparator decision time | 165 ps | 190 ps | 141 ps | `sacomp` |

The QEC code lines move with their loads' edge charge behind `bitdrv`, which shortens the loaded phases' high time, and `qec_cell`'s rise and fall shifts are set against that at tt, so the cell's own shifts differ with ideal lines. They track the lines only partly over the corners, so the `high_time` figure at the ±15 ps codes misses the 0.3 ps budget for the systematic part at ff_cold (the whole loop, near code 0, stays within it). `benches/bit_step.sp` was last run on the widened paths before the split's first stage went back to 3 fins, with a few more fins of load on dcc_cell B than now: every step through `bitdrv` lies within 0.079, 0.090 and 0.066 LSB of an ideal driver at tt, ss_hot and ff_cold. Through `bitdrv` alone an update that lands on a cell's edge moves it by up to 2.1 to 2.9 LSB with no bit skew and 21 to 27 LSB with ±25 ps, which is why the code bits now reach `bitdrv` through the latches of `coderet`, written in each cell group's quiet phase (bench `glitch`, row `update_glitch`).

## Cost of the proof

The benches were cut in the previous round without moving their figures: every deck solves with KLU (noise runs with Sparse 1.3), the seeded path decks read one output period a window, bench `supply` simulates one ripple period and repeats it, bench `range` reads each code sooner, bench `jitter` kicks fewer cycles, the open-loop deck saves only what it reads, and the logic flow routes in three passes on one thread and makes no GDS in the bench (`doc/design_notes.md`, "Cost of the proof"). `make cost BEFORE=REV` (`harness/cost.sh`) runs every bench at tt on two trees side by side, trim and path at 6.4 GHz, and lists the row figures that differ. Its run against ab233b0 on this host (six cores, three bench pairs at once, with the two-core CI run below on the other two cores) gave:

| Bench | Before (CPU min) | After (CPU min) | After / before |
|---|---|---|---|
| loop | 27.86 | 26.34 | 0.945 |
| model | 4.79 | 4.62 | 0.964 |
| trim | 5.29 | 4.88 | 0.923 |
| path | 1.55 | 0.99 | 0.638 |
| jitter | 4.02 | 3.57 | 0.888 |
| supply | 3.76 | 1.84 | 0.488 |
| range | 2.17 | 1.80 | 0.827 |
| logic and reset | 0.09 | 0.09 | 1.0 |
| flow | 10.19 | 7.15 | 0.701 |
| sum | 59.72 | 51.28 | 0.859 |

The tree before stopped its bench `loop` on an empty `.spiceinit` in that run (review T-4), so both loop benches were run again side by side on their own. Every row figure is the same on both trees but the last digit of `spacing_trim` (0.716 against 0.717 ps), `offset_before_trim`, `random_jitter` (0.158 against 0.157 ps), `dcc_range` (13.028 against 13.027 ps), the flow's slacks (990.45 and 12.85 ps against 989.82 and 11.27 ps, from the new placement and routing) and `loop_cpu`. The sum falls short of two thirds of the tree before: the whole-loop run, 70 % of bench loop, is 149,783 time points at the kit's 1 ps step over 355 devices, with no simulated time to spare before the first decision that counts or after the hold, and the block measurements that benches model, loop and trim each run for themselves were tried shorter and moved figures. `ci_cpu_budget` in `signoff/pending` keeps the figures.

In the previous round, on all 8 cores, `.ci/run` on a fresh clone of dc8322a took 27 minutes of wall time and 154.2 CPU minutes (the run of 5b7e4e7 took 67 and 447.6 on a busier host, and a rerun of ab233b0 took 35 and 201 on an idle one). That run ended SIGNOFF FAIL: bench `trim` at ff_cold and 4.8 GHz stopped on its settling deck, which that commit ran at a 2 ps step, and the deck went back to 1 ps (ffbd4ae). On two cores (`taskset -c 0,1`), `.ci/run` on a fresh clone of ffbd4ae, the tree as it stands but for documents, had run 72 minutes when this was written, with the unit tests, benches loop, trim, path, supply and range done at every point and none failed, and benches jitter, model, flow, logic and reset and the four faults still to run. It cannot finish within 75 minutes, and at 154.2 CPU minutes a run (the 8-core figure) two cores cannot either. It shared the host with the side-by-side cost runs on the other six cores for its first 52 minutes, and it did not end within this session, so it has no verdict or total here. The whole CI on the final tree therefore ran only in parts this session: the 8-core run of dc8322a, whose one failure the settling deck's revert mends, and bench `trim` at ff_cold and 4.8 GHz on the reverted deck by hand (0.795 ps spacing and 0.498 ps residue, as in the results table).

### The code latches

The code latches add 140 devices to the whole deck (495 against 355). Bench `loop` at tt ran side by side on one host on the tree before them (eb9700d) and on 1d79186, whose loop deck was the CI run of 3337fb4's: the whole-loop run took 14.66 against 20.23 CPU minutes, 1.38 times the tree before, within the 1.6 allowed, and the whole bench 21.13 against 27.42 (1.30). Both settled in 9 cycles, from DCC presets one code apart (the DCC lock estimate moved from -9.42 to -9.56). Bench `glitch` runs five decks a corner, one for each bit skew, on the top netlist less its detectors, comparators and prescaler (382 devices), and took 6.1 to 6.7 CPU minutes a corner by hand on 1d79186 with three corners at once. In the CI run of 3337fb4, with every bench sharing the 8 cores, bench `glitch` took 7.2 to 8.0 CPU minutes a corner, within the 10 of one bench point, and the whole-loop runs 20.1 to 23.2 (the `loop_cpu` row), within their 30. That run took 40 minutes of wall time and 250.41 CPU minutes in all, against 154.2 for the run of dc8322a in the previous round. At that total two cores cannot finish `.ci/run` within 90 minutes, and `ci_cpu_budget` in `signoff/pending` stays open.

### This round: the DCC's reach

Bench `reach` is new, and the split changed two device widths with its device count unchanged. `make cost BEFORE=e7b330e` ran every bench at tt on e7b330e and 4436983, whose cells and benches are those of the CI run, side by side on this host (8 cores, three bench pairs at once):

| Bench | Before (CPU min) | After (CPU min) | After / before |
|---|---|---|---|
| loop | 22.95 | 22.96 | 1.001 |
| model | 4.02 | 4.01 | 0.998 |
| trim | 4.17 | 4.19 | 1.005 |
| glitch | 5.57 | 5.62 | 1.008 |
| path | 0.76 | 0.75 | 0.989 |
| jitter | 2.82 | 2.82 | 0.998 |
| supply | 1.87 | 1.88 | 1.006 |
| range | 1.35 | 1.36 | 1.001 |
| reach | | 3.25 | new |
| logic and reset | 0.12 | 0.12 | 1.0 |
| flow | 7.26 | 7.23 | 0.995 |
| sum | 50.89 | 54.18 | 1.065 |

Bench `flow` on 4436983 exits non-zero under `signoff sim` because it prints no `code_skew_ps` for the locked row `flow_code_skew`, and its CPU comes from its time record. The row figures at tt that differ between the two trees all follow from the split, and the results table gives this tree's. In the two-core CI run bench `reach` took 3.4, 5.0, 2.2 and 4.8 CPU minutes at tt, ss_hot, ff_cold and ss_cold, 15.4 of the run's 226.58, and the run took 113 minutes of wall time, over the 90 that a two-core host is allowed, so `ci_cpu_budget` in `signoff/pending` stays open.

## Set-up and use

The project needs ngspice 45 with its Icarus Verilog co-simulation library (`ivlng`), Icarus Verilog, Verilator, Yosys with `read_slang`, OpenROAD with the stock flow under `$FLOW_HOME`, KLayout with its Python module in `$PYTHON_EXE`, Python 3.11 with the packages in `requirements.txt`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. A configuration is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part not built yet. signoff judges the specification's rows and the planted faults. The other items of `signoff/pending` are the project's own: aims of the design review that no row holds, the crossing corners, runs outside CI and the cost of the proof. signoff does not judge them, so they stay open under a SIGNOFF PASS, and CI prints them.

Two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make loop` | measures the blocks and runs the whole loop on transistors at tt, then the model from the same preset (`signoff sim signoff/quadclk.toml loop --corner tt`), 24.1 to 25.4 CPU minutes a corner in the two-core CI run of 1096dc7 |
| `bash .ci/run` | installs the Python packages, checks the tools, runs the unit tests and then `signoff run signoff/quadclk.toml`, fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN, and prints its wall and CPU minutes at the end |

`make model` runs the block measurements and the model from reset at one corner (`CORNER=tt` by default), and `make logic` the logic bench and the reset test. The benches of the mismatch, range and supply rows run one at a time while designing:

| Command | Bench | CPU minutes a point (two-core CI run of 1096dc7) |
|---|---|---|
| `make trim CORNER=tt FIN=6.4e9` | detector and trim with 8 mismatch seeds and the cells as drawn | 4.2 to 6.8 |
| `make path CORNER=tt FIN=6.4e9` | untrimmed high time and retiming margin with 8 seeds | 1.0 to 1.4 |
| `make range CORNER=ff_cold` | QEC and DCC cover at both code ends | 1.2 |
| `make reach CORNER=ss_cold` | the DCC detector's reading at its end code toward the null, 45 and 55 % input at 4.8 GHz, 8 seeds from ck_in | 2.2 to 5.0 |
| `make supply CORNER=tt` | output jitter for supply ripple | 2.1 to 2.4 |
| `make glitch CORNER=tt` | edge excursions of code updates through the code latches and `bitdrv` | 6.8 to 7.5 |
| `make jitter CORNER=tt` | added random jitter of the I path, an estimate | 2.8 to 3.2 |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow` (bench `flow` runs the same script and times the result) | 7.3 |

Longer runs stay outside CI and write their results into `doc/`, each generated file naming its generator and its runs: `make mismatch` runs benches `trim` and `path` over 64 seeds at every corner and rate (`doc/mismatch.md`), `make wires` runs every bench with the wire load of every local net doubled to 0.30 fF (`doc/wire_loads.md`), and `make crossings` runs each block's shortest bench at the four crossing corners (`doc/crossings.md`). `make cost BEFORE=REV` runs every bench at tt on that tree and this one side by side, `make benches CORNER=tt` runs the block benches at one corner, of which `bit_step` and `high_time` take 3 to 10 CPU minutes, and `make plot`, `make plot-codes`, `make plot-jitter` and `make plot-layout` redraw `doc/lock_transient.png`, `doc/delay_codes.png`, `doc/jitter_sources.png` and `doc/logic_layout.png` from the last whole sign-off run, the last `make jitter` and the last `make flow`. The three recorded attempts at the code-bit retiming of DR-6 that came before the code latches are described in `doc/design_notes.md` and held in commit ab233b0 (the decks `bit_retime*.sp` with `cells/bitflop.sp`, `cells/bitclk.sp` and `cells/bitload.sp`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top netlist `quadclk.sp` |
| `benches/` | plain ngspice decks: the block benches, the behavioural models used for bring-up only and their check; and the SystemVerilog testbenches: the logic bench `logic_tb.sv`, the reset test `reset_test.sv`, the d_cosim wrapper of the logic `loop_cosim.sv` and the landing testbench of bench trim `landing_tb.sv` |
| `harness/` | the Python package that builds, runs and measures the benches, one module a bench on shared modules: `ngspice.py` runs every deck (run folder, `.spiceinit`, CPU time, failure on a missing marker or an ngspice error), `measure.py` holds the waveform measurements, `blocks.py` the block decks and measurements behind the model's parameters, `generator.py` the whole-generator deck, `model_run.py` the model runs in Icarus and `seeded.py` the seeded output paths; the bench commands are `loop.py` (benches model and loop), `trim.py`, `path.py`, `code_range.py` (bench range), `reach.py`, `supply.py`, `glitch.py`, `jitter.py`, `logic.py` (benches logic and reset) and `flow.py`, each run as `python3 -m harness.NAME` from the root; `crossings.py` writes `doc/crossings.md`, and `run_block.sh` runs one block deck at one corner |
| `model/` | the real-number SystemVerilog model of the analog blocks, wrapped around the real logic, and `budget.py`, the sum of the random-jitter estimate |
| `rtl/` | the control logic |
| `flow/` | the logic's flow script, its configuration for the stock OpenROAD flow, the constraints and the timing script of bench `flow` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement functions, the model and the logic, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the design review table, the generated reports on mismatch, wire loads and crossings with their generators, and the plots with their generators |
