# Design notes

Each failure we met while building the generator, with its cause and the fix. Figures come from the block benches at tt unless a corner is named, all on the schematic.

## Clock path

**dcc_cell B lost its last step.** In the first cut, cell B's step collapsed and reversed at codes 62 to 63. Cell B has only the clock's high time, less cell A's delay, to reset its delay line, and the reset device was too weak, so the delay node was still high at the next edge. A 10-fin reset device fixed it, and `benches/dcc_cell.sp` now checks the full range at 45 % and 55 % input duty.

**DCC steps were uneven with the loads on the delay line's middle node.** Low codes stepped 1.45 to 1.5 LSB and the top code 0.84 LSB, because the input edge was still ramping while that node discharged. The loads moved to the delay line's output, whose charging PMOS is already fully on, and the worst step error fell to 0.08 to 0.14 LSB.

**DCC range was short at ss_hot.** The output node did not fully reset through a 6-fin NMOS with every load engaged (last step 0.79 LSB). The device went to 10 fins.

**Split skew was 1.9 to 2.7 ps.** The pass-gate path of ckc was faster than the 2-fin first inverter of ckt. A 3-fin first inverter brought the skew to 0.4 to 0.54 ps.

**obuf edge was 20 ps at tt.** A 16-fin last stage was too weak for 20 fF and its wire. The last stage is now 30 n / 40 p fins behind an 8 n / 10 p first stage, which gives 13.35 ps at ss_hot.

**The first qec_cell had a 0.49 ps LSB and 43 ps of delay.** It used 40 nm loads behind 3-fin inverters. 80 nm loads behind 9 to 10-fin inverters fixed both, with the output PMOS at 10 fins to even the rise and fall shift.

**Two other switched-load styles were dropped.** A switch in series with a capacitor on the clock side was monotonic until the 0.15 fF wire load went on its switched node. That fixed load is about one unit load, and it made the 15 to 16 and 31 to 32 steps negative. A switch on the ground side did not care about the bit driver, but its floating node gave +2.4 LSB errors at the carries and 12 % rise and fall mismatch in qec_cell. We kept MOS gate capacitors with their source and drain on the bit line.

**Switched loads need stiff bit drivers.** Each bit line supplies its loads' charge at every clock edge. With 3 kOhm on every bit the dcc_cell's 31 to 32 step went to -34 LSB, and with 1 kOhm to -8 LSB. Drivers whose conductance follows the bit weight (8 kOhm / 2^k) keep the step error at 0.08 LSB. The bit drivers of DR-6, retimed beside each cell, must be sized that way. The block benches and the loop run drive the bits from the logic boundary with 15 to 20 ps edges and no output resistance, so they do not show this yet.

**Every phase's high time sat 0.8 to 1.1 ps above half its period.** Each phase rises and falls on the same ckt or ckc edge one input period apart, so its high-time error is the difference between the rising and the falling delay of the rflop, qec_cell and obuf path. On the old sizes `benches/high_time.sp` split it by stage (6.4 GHz, tt / ss_hot / ff_cold): rflop +0.36 / +0.85 / -0.03 ps, qec_cell at the codes that correct 15 ps -0.13 / -0.18 / -0.09 ps, obuf +0.70 / +0.89 / +0.53 ps. The rflop's slave rises only after the local `ck_bar`, one inverter late, and falls straight off `ck`, and that lag grows at ss_hot. The qec_cell's `out` loads engage late in a falling edge, at vdd less the PMOS threshold, which moves with the corner. Resizing any one stage left 0.7 to 1.1 ps of spread between ss_hot and ff_cold, so we balanced all three: a strong second-inverter pull-down in qec_cell (18 fins) cuts its corner spread from 0.73 to about 0.1 ps, a long output PMOS in rflop (l = 32 nm) slows q's rise most at ss_hot and cancels the flop's drift, and a 12-fin first-stage NMOS in obuf takes up the early fall that the N-heavy qec_cell now gives. The worst high-time error on `benches/high_time.sp` (no mismatch, codes 0 and +-15 ps, 4.8 and 6.4 GHz) is now 0.22 ps at tt, 0.15 ps at ss_hot and 0.21 ps at ff_cold. The rflop's result moves about 0.13 ps per nm of that PMOS length at tt. In the whole loop the worst phase was still Qb, 0.56 ps above half its period at tt, 0.60 ps at ss_hot and 0.41 ps at ff_cold (CI run of commit cbe5545, no mismatch); the next two notes give the two causes.

**The prescaler split each pair of phases.** Short open-loop runs of the whole deck at the lock codes (5 ns, run by hand at each corner) showed the periods of ckt and ckc alternating from one input cycle to the next, by +-0.09 to +-0.14 ps on ckt and +-0.14 to +-0.17 ps on ckc. I and Ib rise on alternate ckt edges, so I's high time gained what Ib's lost (0.44 against 0.17 ps at tt), and likewise Qb against Q. The first TSPC stage of the prescaler hung on ckb, and its input load differs in its two states. A second `ibuf` between ckb and the prescaler (4 transistors, 355 in the deck) keeps that load off the clock path, and the alternation is gone (below 0.001 ps). The loop's worst phase is then Qb at 0.41, 0.44 and 0.27 ps above half its period at tt, ss_hot and ff_cold (`signoff sim` of bench `loop` at each corner, no mismatch), with I and Ib, and Q and Qb, within 0.06 ps of each other.

**The QEC code lines add high time.** `benches/high_time.sp` drove the QEC cells' code bits from ideal sources, and the whole deck drives them through `bitdrv`. Each line takes the channel charge of four loaded nodes, in two cells that switch opposite ways on the same clock edge, and with the driver alone that charge moves the line: in the same open-loop runs with ideal lines every phase sat 0.10 to 0.21 ps lower at code 0. At the codes that correct 15 ps it is worse, because there the loaded cells' own charge moves the lines: the bench, now driven through `bitdrv` as the deck is, gives the loaded phases -0.51 to -0.56 ps at tt and -0.95 to -1.01 ps at ff_cold (6.4 GHz, run by hand), against about -0.1 ps with ideal lines. Decoupling on each line in proportion to its weight holds it: at 4 fF a load unit the loaded phases came to -0.07 to -0.12 ps (tt) and -0.48 to -0.54 ps (ff_cold), and at 8 fF to 0.02 to -0.04 and -0.34 to -0.39 ps, and the whole loop's worst phase at 4 fF was 0.26, 0.23 and 0.15 ps at tt, ss_hot and ff_cold (`signoff sim` of bench `loop`). It is not in the design, because it slows the lines: `benches/bit_step.sp` at 4 fF gave QEC excursions of 6.2 and 12.8 LSB with no bit skew at tt (against 1.1 to 2.9 LSB without), and at ss_hot the lines had not settled within its window (3.7 LSB between the end positions and the static codes). A slow line also cannot settle in a cell's quiet phase, where the retiming of DR-6 would put each update. A stiffer driver is the other way to hold the lines, and it is not tried yet. The bench also carries the shunt of the whole deck now: at ff_cold with `bitdrv` it had no operating point without it.

**Bit drivers sized by weight keep the step, but an update on an edge still moves it.** `cells/bitdrv.sp` gives each code bit one inverter with one PMOS fin per load unit and an NMOS half that size, which holds every step within 0.09 LSB of an ideal driver at all three corners (`benches/bit_step.sp`). An update that lands while a cell's loaded node is switching still moves that edge by 1.5 to 2.9 LSB with no bit skew, and by 21 to 27 LSB at a carry with the +-25 ps of skew that bits have as they leave the logic. A bit line caught between the rails engages its MOS-capacitor loads over part of the swing only, and its swing couples through the loads into the loaded node. The driver ratio only tunes this: NMOS equal to the PMOS gave 4.3 / 6.6 LSB, a quarter 3.7 / 4.9 LSB and the half we kept 2.3 / 1.1 LSB (dcc / qec, tt, exploratory runs). Excursions above 1 LSB come only from updates between about 25 ps before and 15 ps after the rising input edge. The cure is the retiming of DR-6 into the cells' quiet phase. A dynamic flop beside each bit adds 8 devices a bit (about 543 in the whole deck) and a static one about 16 (about 735), against the deck's budget of 360, so it is not built and the item stays open. Timing the update inside the logic costs no transistors, with the rise-cell and I bits updated away from the rising input edge and the fall-cell and Q bits half a period later. Note also that the weight sets each driver's input gate, so the logic's bit-5 outputs see 48 fins and need about x4 output cells on bits 3 to 5.

**Stiffer QEC bit drivers do not close the high time, and a tracking qec_cell does so at a cost in bit_step.** A set QEC bit line sits at vdd and feeds four PMOS-capacitor loads in two cells that switch opposite ways at each clock edge. A rising node gives back its channel charge early in its swing and a falling node takes it late, so the line bumps in the middle of every edge, by as much as the driver's PMOS lets it, and that shortens the loaded phases. We made three attempts, each run with `benches/high_time.sp` through `bitdrv` at tt, ss_hot and ff_cold (schematic, no mismatch, 4.8 and 6.4 GHz together, against 0.328, 0.233 and 0.821 ps on the cells as drawn). Twice the driver conductance (six PMOS fins a unit) raised the loaded phases by 0.32 to 0.42 ps at every corner and gave 0.117, 0.559 and 0.411 ps, because the spread over corners comes from qec_cell itself: with ideal lines its fall shift exceeds its rise shift by more at ss_hot than at ff_cold, and stiffer lines only bare that 0.7 ps spread. Four times the conductance could not be measured, because the ff_cold transient's step fell to 0.02 to 0.09 ps. Stronger pull-downs in qec_cell shorten the loaded part of each falling edge, so its rise and fall shifts keep their ratio over corners. With 40- and 100-fin pull-downs, a 36-fin second PMOS and loads at 284 nm, and `bitdrv` as drawn, the worst error is 0.085, 0.166 and 0.246 ps, the QEC step 0.305, 0.355 and 0.286 ps, and bench `range` gives 16.0 ps of QEC cover at ff_cold. A wider qec_cell input slowed the rflop most at ss_hot and moved every phase there 0.4 ps lower, and pull-downs alone cut the step so far that 63 codes covered 12.9 ps at ff_cold, which the longer loads restore. The same sizes raise the QEC bit-step excursions with no skew from 1.8 to 2.7 LSB to 2.5 to 3.9 LSB (`benches/bit_step.sp` with its skews cut to 0), while twice-stiff drivers cut them to 1.2 and 1.3 LSB at tt. So the tracking qec_cell is not in the design. With the retiming of the next notes the excursions no longer depend on these sizes: behind the code latches bench `glitch` holds with that cell at 0.161, 0.196 and 0.226 LSB at tt, ss_hot and ff_cold, its QEC cells at 0.054, 0.050 and 0.168 LSB (`signoff sim` by hand on 5b0da73 with the cell of eed8678). It is still not in the design, because it moves every row of the output paths, the `high_time` row has only 0.007 ps to spare at ss_hot (CI run of 3337fb4), and fault `qec_msb_fins` follows its load length, so it waits for a whole CI run of its own. The attempts are the commits of the merged branch h-hightime (the last, eed8678, and its revert).

**A flop on each code bit only moves the carry glitch, and a one-bit load removes it (DR-6).** We put a TSPC flop in front of each `bitdrv` input (`cells/bitflop.sp`), clocked through a local buffer (`cells/bitclk.sp`), with each cell's bits on the clock that follows its own loaded edge: the rise cell on ckt, the fall cell and the I pair on ckc. With no update near a flop's clock the DCC edges moved by 0.20 LSB at most. But bits that straddle the flop's clock edge are caught half changed, and that mixed code then holds for a whole period. This happens with ±25 ps of skew, and with none too, because the flop can sample a bit's own 15 ps edge. It moved edges by 30.4, 32.2 and 41.2 LSB (rise, fall and QEC cells) at tt and 31.2, 34.3 and 33.9 LSB at ss_hot, and half of all runs went over 1 LSB (`benches/bit_retime_flop.sp`). Clocking the I bits from cka, about 30 ps earlier, changed nothing (`benches/bit_retime_cka.sp`, tt). The logic must therefore never change a bit while a flop samples it. In the third attempt the logic moves the code and at least 60 ps later raises one `load` bit for two periods, each clock group retimes `load` in its own flop, and each bit flop takes its code through a mux only while the retimed `load` is high (`cells/bitload.sp`). A one-bit signal can only be a period early or late, never half changed. `benches/bit_retime.sp` then held every edge within 0.095, 0.163 and 0.051 LSB at tt, ss_hot and ff_cold (31 to 32 upward, ±25 ps of skew, eight load phases, schematic, run by hand with the sweep cut down). It costs 430 devices in the whole deck (785 in all), which would take the three whole-loop runs from about 128 to about 283 CPU minutes, and it needs a `load` output in the logic and a clock for the Q group, neither of which is built. The 15 to 16 and downward steps and skews of 0 and ±5 ps were not run. These cells and decks are the record of the attempts and were never in `cells/quadclk.sp`. They left the tree with the move of the bench harness, and commit ab233b0 holds them (`benches/bit_retime_flop.sp`, `benches/bit_retime_cka.sp`, `benches/bit_retime.sp`, `cells/bitflop.sp`, `cells/bitclk.sp` and `cells/bitload.sp`).

**The retiming bench's first edges carried the flops' start-up state.** The dynamic flops and the load loop come up from the operating point in no known state, and the first I-pair fall was 9.5 ps late, which read as about 2.2 LSB of QEC excursion at every update phase. The bench loads the starting code with a first `load` pulse and measures only edges after about 400 ps. With the load flops in, the operating point also fails from code 0 at ss_hot, so the LSB run goes from 63 to 0.

**Code latches with one write pulse a clock group close DR-6 (review M-7).** The flops of the third attempt cost 430 devices, so we looked for fewer. Each code bit now sits in a latch whose forward half is its own `bitdrv` inverter: a pass gate sized with that inverter's gate writes the inverter's input, and a weak long-channel keeper closes the loop from the bit line (`cells/bitlatch.sp`, 4 devices a bit). Per clock phase one gate samples `load` while its clock is low and opens its latches for the whole following high phase (`cells/loadgate.sp`, 18 devices), so a pulse is always whole and `load` can only be a period early or late. The logic raises `load` with every bus change for that control cycle, the latches see it through four long-channel inverters (about 65 to 125 ps over the corners, in a deck of the chain and its load run by hand), longer than the bits' skew, and the buses change at most every third cycle, so the latches never see a bit move. The rise cell and the Q pair are written while ckt is high, the fall cell and the I pair while ckc is high. The 24 latches, the delay and the two gates add 140 devices to the whole deck (495 in all) and take no extra clock. Bench `glitch` steps every group 15 to 16 and 31 to 32 and back, through the latches and `bitdrv`, at eight update phases and five skews, and the worst edge moved 0.162, 0.196 and 0.226 LSB beyond its two codes at tt, ss_hot and ff_cold (schematic, `signoff sim` by hand on 1d79186). The bench runs at 6.4 GHz, where the quiet phases are shortest. The same bench at 4.8 GHz, run by hand on the same cells, gave 0.198 and 0.144 LSB at ss_hot and ff_cold.

**A load a cycle after the bus change would have starved the detectors.** The logic first raised `load` for the whole control cycle after each bus change, so the latches took a new code a cycle after the logic's code register moved. The pair reads the comparator firing 1.5 cycles after a change, so the detectors would have had half a cycle to settle instead of 1.5: with time constants of 1.6 and 2.0 ns (DCC and QEC detectors at tt, bench `loop`), about 8 % of a code step would still be left at the firing that counts, against 0.06 %, and the model, which applies a code on its bus edge, would no longer match the transistors. `load` now rises with the bus change, and the delay in front of the gates keeps it behind the bits. `tests/test_rtl.py` checks that `load` is high in the cycle of each change.

**The first write pulses served the DCC cells on the wrong clocks.** We first wrote the rise cell with the I pair on ckc and the fall cell with the Q pair on ckt. But ckc is high from about 16 ps after the fall cell's edge to about 21 ps after the rise cell's (tt, 6.4 GHz), so a write on ckc lands on the rise cell's next edge. In a glitch deck at tt that edge read 18.94 ps after a 15 to 16 update, against 18.18 and 18.45 ps at the two codes (1.9 LSB). The DCC cells swapped clocks, and each group is now written in the phase that starts just after its own cells' edges.

**Bench glitch moved the bits under a late write pulse.** The first schedule changed the bus a period after `load` fell. A gate that samples `load` just before it falls still fires a whole high phase, up to half a period after the fall, and the next bits went straight through the open latches with their skew. With the wrong clocks above, that first run read 13 to 24 LSB at tt with ±25 ps. The bench now holds every bit until any such pulse has ended, and `tests/test_glitch.py` checks that for every update. In the chip the buses wait a whole control cycle after `load`.

**The QEC lines did not settle in ckc's high phase at ss_hot.** With 8 pass fins on QEC bit 5 and one NMOS fin on the QEC LSB drivers, an I-pair edge after a 15 to 16 update moved by 1.64 LSB at ss_hot. The LSB line fell from 90 to 10 % between 853 and 886 ps while the I cells began to switch at about 875 ps, and ckc was high for only 70 ps, because the bench's DCC codes of 15 and 31 tilt ckt's duty by 16 codes. One QEC pass fin for each 9 fins of `bitdrv` gate (two at least) and two NMOS fins on the QEC LSB drivers end that line at 852 ps, and the I pair then moves by 0.06 LSB. We kept the tilted DCC codes in the bench, since a DCC search writes its codes while the input duty is still uncorrected.

**A weak load latch fired a late second pulse.** With the pulse gate widened to 10 fins, the 1-fin latch in front of it took so long to follow `load` down at ss_hot that the next high phase of ckc still fired, while the bench had already moved the bits: 20 LSB at ±25 ps of skew. The latch devices went to 3 fins, which follow `load` within about 20 ps.

**Bench supply's code search read a step still on its way.** With the code latches in, the search deck of bench `supply` failed at tt: the high time at DCC code 8 read 4.551 and 4.494 ps in the two halves of its window, and with a longer wait the I-to-Q spacing read 4.564 and 4.463 ps. The latches take a code up to a period and their load delay after the change, and the I-to-Q reading pairs each Q rise in the window with the I rise ahead of it, so the two periods of settling that the whole deck had before were no longer enough. The search now waits four periods after each change and holds `load` in its source decks for 1.25 periods, and it passed at tt with 1.323 ps of jitter (`signoff sim` by hand on 499aa1b, and in the CI run of 3337fb4).

**Bench glitch within its budget.** The first bench ran five 17 ns decks of the whole deck and took 11.7 CPU minutes at tt. It now holds each update for 3 input periods, reads each code's settled edges once, sweeps the second code pair at two phases only, and leaves out the detectors, comparators and prescaler, which only load the clock nets (382 devices), for 6.1 to 6.7 CPU minutes a corner (the runs on 1d79186 above, three corners at once). A 2 ps maximum step halves the time points but spread the settled edges enough to read 0.44 LSB at tt against 0.135 at 1 ps on the same deck, so the bench keeps the kit's 1 ps step.

## Detectors and comparators

**A MOS-capacitor trim on the StrongARM's integrating nodes was not monotonic.** During integration the capacitor current bounced the lines that drive the capacitors, so trim -1 tripped at -6.8 mV. The offset follows the ratio of the two node capacitances, so a scheme whose total capacitance changes at a carry steps the wrong way there (15 to 16 moved the trip by 10 mV). The trim is now a 4-fin auxiliary pair on its own tail, whose gates take an offset-binary R-2R level against a fixed reference, so nothing switches on the integrating nodes.

**The auxiliary pair on the shared tail gave 3 to 5 mV steps.** Its current lifted the tail node and cut the input pair's gm. At mid-rail instead, the gate swing in weak inversion gave a lopsided range (-32/+104 mV). Its own tail fixed both.

**The comparator's SR latch had 3.6 mV of hysteresis.** xp and xn drove the top of the NAND stacks, whose channel state follows the stored decision. The X inputs moved to the bottom of the stacks as 1-fin devices, which leaves 0.02 mV.

**The trim step depends on the source impedance.** The comparator's kickback pulls its inputs' common mode down during a decision, which lowers the input pair's gm. The step is 0.85 mV from a stiff source and about 1.15 mV behind the detector's last RC section, so `benches/sacomp.sp` measures it behind each detector's section. Note that the auto-zero search of `harness/loop.py` drives the comparator from a stiff source, so its null code can differ by a code from the one found in the circuit.

**The first dcc_det ran in current mode.** Its first resistor (1.7 kOhm) was below the inverter's on-resistance, so the gain was 14 instead of 9.5 mV/ps and 37 % of a step was left at ss_hot. A first resistor of about three times the on-resistance fixed it.

**Ripple and settling in qec_det cannot both be met.** Even three ideal isolated RC poles leave 17 % of a chop reversal at the decision when the sampled ripple is 0.3 mV. The ladder is sized for the 20 % settling. In the detector bench runs of the last sizing tried during design (not yet committed), that left 0.65 mV of sampled ripple at ff_cold and 4.8 GHz (about 0.07 ps) against the 0.3 mV budget. This stays open.

**Three resizings of qec_det met its ripple but not its settling.** We tried three ladders, each the best that a linear model of the bench found in its direction, and each run with `benches/qec_det.sp` at ff_cold, ss_hot and tt (schematic, by hand). The static term comes from `measure_qec_det` of `harness/blocks.py` at 6.4 GHz, run on its own. Ripple is the sampled ripple at ff_cold and 4.8 GHz, and "left" is the part of a chop reversal still there at the firing at ss_hot and 6.4 GHz.

| Ladder (R1, R2, R3 / C1, C2, C3) | Ripple | Left | Static term, tt / ss_hot / ff_cold |
|---|---|---|---|
| 25.7k, 94k, 337k / 18.1, 5.1, 1.6 fF (the design) | 0.56 mV | 24.8 % | +0.08 / +0.05 / +0.01 mV |
| 31.8k, 126k, 469k / 20.3, 5.3, 1.0 fF | 0.28 mV | 33.4 % | +0.77 / +0.86 / +0.76 mV |
| 60k, 177k, 466k / 12.2, 3.4, 1.0 fF | 0.29 mV | 35.6 % | +2.14 / +2.86 / +1.47 mV |
| 20.4k, 66.9k, 186k / 28.8, 10.4, 4.0 fF | 0.29 mV | 39.1 % | -0.68 / -1.05 / -0.22 mV |

The model (gate resistance, ladder, and the comparator's input switching between about 0.6 fF in precharge and 3.4 to 5.7 fF in evaluation) predicted each attempt within 1 % of settling and 0.01 mV of ripple. Three things pin the ladder. The comparator takes charge at the firing and returns it at the precharge edge, where the chop changes, and that charge follows the detector's voltage rather than the decision, so it lifts the last node against a reversal. The gate adds about 9 kOhm to the first resistor at ss_hot, just where the settling is measured. And the first resistor sets the static term, which crosses zero only near 25.7 kOhm. Three isolated ideal poles leave 18.5 % at 0.3 mV, the best loaded ideal ladder about 25.6 %, and with the gate and the comparator 32 to 34 %. The detector stays as it was. Two changes of architecture would get there and neither is built: a fourth section leaves 23.5 % at 0.27 mV and 19.7 % at 0.38 mV in the model, and a comparator clock retimed from an output phase, so that the firing lands where the ripple crosses its mean, leaves 18.2 % with a ladder sized for settling but must land within about 14 ps of that crossing at ff_cold and 4.8 GHz.

**The detector decks held their comparator in evaluation.** `_idle_comparator` of `harness/blocks.py` was meant to hold the comparator in precharge, but its clock sat high through two inverters, so each detector's last node saw about 4.3 fF at tt instead of about 0.6 fF. In the loop the chop changes at the start of precharge, so the ladder settles against the smaller load, and the fitted time constants of the block measurements were too slow. The clock now sits low.

**A firing comparator shifts the detector's level.** The settling deck of `measure_settling` (`harness/blocks.py`) reads each detector just before a firing, with a `sacomp` on its outputs clocked on the loop's schedule. Each firing scales the last node's difference by about 0.58 and the precharge edge roughly doubles it back, on top of a 0.5 to 1.7 mV kick that follows the decision, so the level before a firing sits about 6 % above the level with the comparator idle. The first version took its "before" reading at the deck's first firing, which put 3 to 7 % of error on each step. The deck now fires once a cycle before that reading. With the comparator firing, 18 to 23 % of a reversal is left half a cycle after the change at ss_hot, which is the old schedule's 0.248, and at most 0.45 % at the firing that counts (ss_hot, 6.4 GHz, skew step, `measure_settling` run by hand on 6ddce2f's blocks).

**The settling deck is a large share of the block measurement.** Two `qec_det` (a chop reversal at 5 ps of skew and a 6 to 1 ps skew step), one `dcc_det` and three comparators, 141 transistors for about 40 ns, cost 2.2 to 3.9 CPU minutes a run on a loaded host. The other decks were cut by 27 to 29 %: DCC tables in one-period windows with each cell's code changed in its own quiet phase (the rise cell 60 ps before the window, the fall cell 20 ps into it), QEC tables in two-period windows with the code changed 90 ps in, and nine halvings instead of eleven for the comparator trips. Every figure stayed within its own resolution (tables within 0.008 ps, comparator figures within 0.073 mV and 0.56 %). The block measurement still costs 6.9 to 11.3 CPU minutes a corner on that host, against the 4 minutes aimed at.

**One-period DCC windows first read the wrong edges.** With both cells' codes changed at the window's start, the previous falling edge was still inside the fall cell and the table moved by up to 1.25 ps at ss_hot. Stepping both cells in one window moved it by up to 0.35 ps, because each cell's code moves the other edge slightly. The cells keep separate windows, and each code changes in its cell's quiet phase. The first ckt pulse after the input step is 0.06 ps short, so `duty_gain` read 0.9935 instead of 1.0046 at tt until the duty window moved one period later, and the drift check now reads each cell right after its own change back to code 0.

**The comparator's mismatch offset was 46 to 54 mV sigma.** The block measurements for the model (`harness/blocks.py`, 8 seeds with `delvtrand` on every device) gave 48 mV at tt, 46 mV at ss_hot and 54 mV at ff_cold on the detectors of that time, against the 8 mV budget and about +-86 mV of trim, and in the model from reset 12 of 48 cases at tt ended in `cal_fail`. On the final detectors, whose output common mode is 50 to 60 mV higher, the CI run of commit cbe5545 measured 34, 37 and 33 mV. With mismatch on the input pair alone it was 15.9 mV, and on the trim pair alone 18.4 mV (tt). Shifting one device at a time showed that the regeneration NMOS referred about 1.05 mV per mV of its own threshold and the trim pair 15.9 mV per sigma. The trim pair drew about twice the input pair's current, so the common mode of dp and dn fell through the NMOS threshold before much difference built up, and the input pair's gain over the later devices was only about 1.3. We resized it: the input pair at 28 fins and 80 nm, the regeneration NMOS at 10 fins and 100 nm and the PMOS at 60 nm, a long trim pair (20 fins at 200 nm) on a weaker tail with a wider ladder swing, and 4 fF on dp and dn, which takes the precharge, PMOS and latch devices out of the offset. It gave 7.45, 7.93 and 7.52 mV sigma at tt, ss_hot and ff_cold (8 seeds), decisions in 138 to 188 ps, and a model that converged from reset in every case (worst 187 cycles at tt). It is in the design, with the trim ladder widened as the next note tells.

**The resized comparator's trim step was too small for the QEC dead band.** With the resizing, the QEC hunted between two codes every pair at ss_hot in the whole loop (a CI attempt that we stopped), where it had settled on the old comparator. We first put it down to the trim step's dependence on the source (0.24 mV from a stiff source, 0.63 mV behind the DCC detector's section and 1.03 mV behind the QEC detector's at tt in `benches/sacomp.sp`) and to the slower detectors (the larger input capacitance took the QEC detector's time constant from 1.5 to 3.0 ns at tt and 3.5 ns at ss_hot, where 24 % of a chop reversal is left at the decision). The measurement of `harness/blocks.py`, behind each detector's section at that detector's own common mode, showed a plainer cause: there the step was 0.66 to 0.78 mV on both comparators, so with a dead band of 2 steps each side the QEC band was 2.6 mV wide at ss_hot against a code step of 3.3 mV at the comparator (the open-loop slope that bench `loop` prints), and no code lay inside it. On the old comparator the step was 0.93 to 1.15 mV and the band at least 3.7 mV wide. The ladder now reaches the trim pair with 0.375 of its swing instead of 0.25, which gives 0.98 to 1.16 mV a step at all three corners (DCC / QEC: 1.09 / 1.14 mV at tt, 1.10 / 0.99 at ss_hot, 0.98 / 1.16 at ff_cold), bands 3.9 to 4.6 mV wide against code steps of 2.3 to 3.3 mV, and about +-64 mV of range. The offset is 6.4, 6.8 and 6.2 mV sigma and the noise estimate 0.41, 0.53 and 0.32 mV at tt, ss_hot and ff_cold. The whole loop settles in 5 cycles at every corner without hunting (`signoff sim` of bench `loop` at each corner, schematic), and the model converges from reset in every one of the 48 cases at every corner within 169, 165 and 171 cycles (bench `model` at each corner). The model now takes each comparator's own step (`cmp_trim_step_mv` has a DCC and a QEC column). We also tried firing the comparators late in the control cycle instead of at its middle, to give the detectors 8.75 ns instead of 5 ns. One case of bench `logic` (the slow QEC drift, whose count sits on the edge of the dead band) then counted 18 steps for 19 LSB, so that change is not in the design either.

**The dead band still missed its rule at ss_hot.** The rule at the head of `rtl/quadclk_search.sv` asks that delta trim steps exceed half a code step of signal by half a trim step, so that a code always lies inside the band whichever way the calibrated trim rounds. At ss_hot the QEC code step at the comparator is 3.26 mV, so with delta 2 the trim step must exceed 1.09 mV, and with the ladder at 0.375 it was 0.99 mV. The loop at ss_hot had settled in our runs so far, but after the high-time fixes above it took one QEC step past its band (to code -2, 0.65 ps of I-to-Q residue, `signoff sim` of bench `loop`). The ladder now reaches the trim pair with 0.44 of its swing, with nothing to ground, which gives QEC steps of 1.33, 1.15 and 1.35 mV and DCC steps of 1.28, 1.29 and 1.14 mV at tt, ss_hot and ff_cold (bench `model`), +-73 to +-87 mV of range, and a 6 % margin on the rule at ss_hot. The offset stays 6.3, 6.8 and 6.1 mV sigma, and the model converges from reset in all 48 cases at every corner within 168, 161 and 169 cycles (bench `model` at each corner).

**qec_det read zero about 0.3 ps from quadrature.** Besides the offset that the exchange cancels, the detector had a static term of 2.5 to 3.2 mV that changes sign with the exchange like the signal, so the loop locked there. In the tt whole-loop run the QEC settled 2 codes past the detector's open-loop zero, with 0.61 ps of I-to-Q residue (`signoff sim` of bench `loop`, schematic). The I path was effectively faster than the Q path. Resizing the I inverter or the pass gates moved ss_hot 1.2 to 1.4 times as much as tt and ff_cold 0.7 to 0.85 times, so nulling tt left the other corners 1 to 1.5 mV out. A 1-fin NMOS on each exchanged input with a 5-fin PMOS made the term flat over the corners, and wider I and Ib devices then zeroed it: +0.03, +0.05 and -0.03 mV at tt, ss_hot and ff_cold at 6.4 GHz (`measure_qec_det` of `harness/blocks.py`). Its fit is not reliable at 4.8 GHz, where it reads -0.86 mV at tt. The output common mode rose by 50 to 60 mV, to about 0.4 V. The model carries the term in `qec_det_ripple_mv`, beside the sampled ripple.

**The open-loop lock estimate read the detector before it had settled.** The first lock estimate read each exchange state 4 to 5 ns after the ladders started at mid-rail, 14 mV from their level, and was about 1 mV off, which is two QEC codes. Each state now lasts 9 ns, and the second run starts the ladders at the first run's levels.

**A decision kicks the detector by about 3 mV.** Its sign follows the outcome, and it decays with the ladder (about 1 % is left after 10 ns at ss_hot). The model does not include it.

## Divider and flops

**A clocked-inverter retiming flop was lopsided.** Its rising output waited for the local inverted clock, one inverter late, while the falling output went straight off the clock, which gave -6.3 ps of high-time error. A transmission-gate flop with a tuned master inverter (2p/2n) and output inverter (3p/4n) brings the error to -0.1 to +0.7 ps over the corners.

**The divider could stay stuck.** The four clocked inverters form an even ring, so a state with d0 = d180 and d90 = d270 holds forever. A weak cross-coupled PMOS pair on each latch (1 fin, l = 40 nm) forces each pair apart. The divider starts from all-low, all-high and both stuck states within 200 ps at ss_hot and ff_cold.

**The operating point failed at ff_cold.** The closed latch of each flop and the TSPC output while the clock is low float at DC, and cold leakage (about 10 pA a fin) does not hold them. The benches and the loop deck set these nodes with `.ic`.

**The qec_cell input grew while the flop was sized.** Its 18-fin input raised the flop's clock-to-output from 11 to 14.5 ps and moved the high-time error to -0.4 ps. The flop was sized again against the final qec_cell.

**One edge after ckt or ckc was 0.45 to 0.89 ps sigma.** Bench `path` (8 seeds, every corner and rate, schematic) first gave 0.62, 0.89 and 0.44 ps at tt, ss_hot and ff_cold on the worst edge, and the untrimmed high time of seed 4 at ss_hot reached 3.27 ps against the 2 ps row. Runs with one device at a time at +1 sigma put the 1- to 4-fin flop devices first (Nno, Npo, Nsn and the ck_bar inverter), and Nsn and Nni are held by the clock's slope, because their gate is the clock. We widened the flop's devices that time its output to about four times their fins, qec_cell's inverters to three times with loads three times as long (the LSB stays put), obuf by three and one and a half times, and the split's devices by two for a faster clock edge at the flops, with the transistor count unchanged. The worst edge came to 0.24, 0.34 and 0.17 ps, and the worst seed's high time to 1.20, 1.80 and 1.60 ps (bench `path` by `signoff sim`, before the split's first stage went back to 3 fins), and to 0.25, 0.36 and 0.18 ps and 1.16, 1.88 and 1.57 ps in the CI run of aeaf1b2. Going further gained little, because the wider flops slow ckt and ckc, so the 0.15 ps aim is not met.

**Three more attempts left the edge spread of review C-3 where it was.** With every draw but one zeroed (the `path` deck of seed 1 at ss_hot and 6.4 GHz, by hand), Qb's fall moves by 0.16, 0.16 and 0.14 ps a sigma of the flop's Nno, Nsn and Nni. The flop holds about 72 % of the path's variance, and qec_cell, obuf and split alone give about 0.18 ps, already above the 0.15 ps aim. On a fall Nsn carries the slave's rise as a source follower before ck_bar opens Nsp, and neither that term nor the output inverter's shrinks with a faster clock, so every stage would have to widen, not the flop alone. Bench `path` at ss_hot and 6.4 GHz (8 seeds, schematic, on the merged branch h-c3) gives 0.391 ps for the worst edge on the cells as drawn. Taking the flop's ck_bar from the split's other output in place of its local inverter gave 0.593 ps, because q's fall then follows the ckt-to-ckc skew under mismatch. The clock-gated flop devices at twice the length and the same drive gave 0.372 ps, but the flops' gate on each clock rose from 46 to 178 fin units, ckt's rise slowed from 8.0 to 13.6 ps and the worst seed's high time reached 2.52 ps against the 2 ps row. 20-fin split drivers sped ckt's rise to 6.1 ps and gave 0.393 ps, while ckt's high time at code 0 grew from 3.1 to 5.7 ps over half the period, which the DCC's range would have to take. None of the three is in the design.

**At the +-15 ps codes, mismatch moves the high time more.** An offset in a qec_cell inverter scales the whole 15 ps shift: seed 2 at ss_hot went from +0.56 ps at code 0 to +1.63 ps at code -41 (bench `path`). Only wider qec_cell inverters, with their loads, reduce it.

**qec_cell's rise and fall balance tracks the bit lines only partly.** With the output PMOS set so that the cell's own rise/fall difference cancels the movement of the loaded bit lines at tt (-3.8, -6.3 and -1.6 % at code 63 with ideal lines, `benches/qec_cell.sp`), the loaded phases sit at -0.3, +0.17 and -0.8 ps at tt, ss_hot and ff_cold (`benches/high_time.sp`). Each extra fin on that PMOS moves ss_hot by +0.27 ps and ff_cold by +0.23 ps. A stronger NMOS flattens the tracking but gave a worse high-time row. Stiffer QEC bit drivers are the other cure: 4 PMOS fins a load unit took tt's loaded phases from -0.80 to -0.45 ps and 8 fins to -0.25 ps, at the price of more gate on the logic's outputs (the bit-5 line already puts 144 fins on the logic with 3 fins a unit).

**The flop's high-time balance does not hold at the crossings.** The long output PMOS of `rflop` was tuned at tt, ss_hot and ff_cold, where slow goes with hot and fast with cold. The flop's term is -0.45, -0.65 and -0.45 ps there, but +0.57 ps at ss_cold and -0.97 ps at ff_hot (`benches/retime.sp` in `make crossings`, on the cells before the C-3 widening), which put every phase 1.33 ps over half its period at ss_cold and the loaded phases 1.28 ps under at ff_hot. A length only balances process and temperature together, so the flop needs matched clock paths for q's rise and fall.

## Logic

**d_cosim delays every logic output by 1 ns by default.** The first probe deck had every output 1 ns late. The decks set `delay=1p` on the d_cosim model.

**Icarus's shim carries at most 32 bits a port.** A 40-bit output vector hung ngspice and a 33-bit one lost its LSB. The wrapper has one input vector and two output vectors (18 and 28 bits), and the deck lists the 46 output nodes in one bracket.

**The wrapper aborted inside ngspice.** Icarus's `$fstrobe` takes only plain signals, and a `case` on strings broke vvp at load. The wrapper logs through plain nets with if/else.

**Every decision came half a control cycle after a chop reversal.** The chop changed at every rising `ctl_clk` and the comparators fired at the next falling edge, 5 ns later at 6.4 GHz, when `benches/qec_det.sp` leaves 0.248 of a reversal at ss_hot. That cut a pair's signal to about half and put the lock point on the side the code came from (review M-1). Firing later in the cycle would leave about 9 % at ss_hot, and a faster ladder costs sampled ripple, which is already over its budget. A pair now takes four control cycles, two in each exchange state, and only the firing in the second cycle of each state counts, 1.5 cycles (96 input periods) after any change of code, trim or chop. The comparators still fire every cycle, so their charge on the ladder is the same in every cycle. Convergence from reset in bench `logic` now takes 132 to 361 cycles (619 in case `offset`, whose trims sit near the end of their range), with both weighings included, and the whole-loop run needs one pair, four cycles, of held codes before it stops.

**A first weighing pass ran out of trim range.** The QEC dead band now follows one code's signal in trim steps, which the logic weighs by moving the code 4 codes and probing again (review M-2). The first version ran both probes at the moved code. In bench `logic` case `offset`, whose QEC offset of -58 mV already takes trim 58 of 63, the probe that moved outward needed about 69, and calibration failed. The weighing now runs the one probe that the move takes toward trim 0 (the QEC has two and picks one, the DCC has one and picks the direction of its code).

**The first weighing closed a combinational loop.** The code's move was started from `state_next`, which depends on the loops' limit flags, which depend on the probes, which restart when the code changes. Yosys and Verilator both found the loop. The sequencer now gives the search the start and end of a weighing without the limit term, so a limit in the same cycle ends in FAIL with the codes where they are.

**The wrapper stopped a preset run before its first pair was read.** The d_cosim wrapper raised `settled` once the codes had held for one pair since the last change, and counted from row 0. The preset is released at row 1, so a run that held its codes stopped at row 4, one row before the first pair is read. The release now counts as a change. The preset's applied trims were also taken from the logic's band before its registers were reset, which gave an unknown band, so the wrapper works the bands out from the reset values through the same function as the logic (`rtl/quadclk_band.sv`).

**Some bench `logic` windows were sized for pairs of two cycles.** With pairs of four, 12 DCC steps take 48 cycles, so `lol` could not be cleared 40 cycles after the duty step, a restart written two cycles after a chop change could land in the wrong exchange state, the first refresh came at the first pair boundary after 256 cycles (up to 259), and the refresh after tracking started was still running when the `drift` case moved its offset. The checks are the same, and the windows now follow the pair. The slow QEC drift case counted 18 steps for 19 LSB, because the number of steps depends on where in the band the goal starts, and a band wider than half a code can absorb one LSB. The case now starts its count with the goal at the band's edge, one step just taken. The same count was the reason a later comparator firing was dropped earlier (see the note on the comparator's trim step), so that reason was the bench's and not the logic's.

**A forced or frozen search ended and the weighing undid the force (review T-3).** The search counted every pair end as a quiet pair, including pairs that a freeze or force kept from being evaluated, so a held search ended on its own after four pairs. The weighing then moved the code by four and returned it to the code the search had left, whatever a force had written since. A DCC forced to 2 from reset stalled in the weighing and jumped to 0 on release, and a QEC frozen from reset moved by four codes. Only evaluated pairs now count toward the end of a search, a weighing pass waits while its loop is frozen or forced, and the code returns from the pass only if no force moved it. A force in the pass also spoils the weight, which stays as it was.

**The lock count ran through a refresh (review T-2).** A refresh holds both codes whatever the loops decide, so a loop that hunted every pair showed `locked` high at the end of its first refresh. The count now stops while a refresh runs, and a widened loop that still reverses twice in a row raises `lol`.

**A band weighed at calibration could not hold a code after drift (review T-1).** A code that weighs twice the trim steps it weighed at calibration leaves no code inside a band of half a code, and the loop toggled every pair. The weighing cannot run again in tracking, because it moves the code by four. A tracking loop that reverses its last step with no held pair between now widens its band by one trim step, and a refresh narrows it again.

**Comparator noise widened a narrowed band again at every refresh.** The first narrowing rule took the narrower band as soon as the probe's bracket lay inside it. A code near the narrower band's edge was then stepped by the comparator's noise, which widened the band at the next reversal, and so on at every refresh. The band now narrows only with one trim step to spare beyond the bracket (3626f65). A DCC band weighed at one step has no such room and stays widened until calibration runs again, so bench `logic` shows the narrowing in its own case `narrow`, calibrated where the DCC band is two steps.

**Case `narrow` still misses with comparator noise.** Bench `logic` runs its T-1 cases with noiseless comparators, as it does DR-1. Run by hand with the parameter file's 0.3 mV of noise (seeds 129, 229, 329 and 429 on 3626f65), with both goals halfway between codes and a code weighing twice its calibrated signal, a code still changed 736 to 788 cycles after the move in every seed, past the two refresh periods, and `lol` rose in two of them. Which loop moved and why was not traced. The same runs with the narrowing rule before 3626f65 gave the same result, so the spare step does not cover this case. It is open.

## Logic flow

`flow/run.sh` takes `rtl/` through the kit's stock OpenROAD flow on ASAP7, synthesised at the slow corner and repaired at the slow and fast corners, and bench `flow` times the routed design with one corner's libraries loaded at a time. The constraints time `clk_div8` at 1,250 ps and `ctl_clk` at 10,000 ps with a 5 % derate early and late. The register port is budgeted as a host that launches on rising `ctl_clk` and uses 4 ns of the period (`reg_*` in, status and `reg_rdata` out, no hold time at the host). The comparators' decisions arrive within 1 ns of falling `ctl_clk` and are read on the next rising edge, and the codes, trims, auto-zero and exchange outputs must settle within 2.5 ns of rising `ctl_clk`, half the time left before the comparators fire. These budgets count from `ctl_clk` where it enters its port's buffer, a few tens of ps ahead of the pin.

**The tree builder crashed on the divided clock.** A generated clock on the inverter after the divider stopped `clock_tree_synthesis` with signal 11, because the stock `repair_clock_inverters` clones that inverter away and leaves the clock on a deleted pin. `flow/pre_cts.tcl` now puts a don't-touch buffer (`ctl_clk_root*`) after the inverter, and `ctl_clk` is defined on its output.

**The tree builder then skipped ctl_clk.** With the clock defined, CTS skipped the net (CTS-0105), because the port buffer and the root buffer are cells it counts as its own. CTS_BUF_LIST now holds BUFx10 and BUFx16f only, and the port's buffer becomes a sink of the tree beside the registers.

**Hold was over-repaired.** With slow and fast loaded in one session, the generated clock's latency mixes the corners, so port budgets tied to a separate forwarded clock missed hold by up to 244 ps, and the flow added 628 hold buffers and stopped at RSZ-0060. The budgets now use `-reference_pin` on the input of `ctl_clk`'s port buffer once the tree is built, where clock reconvergence pessimism removal applies. Hold buffers fell to about 110, and the one-corner check holds.

**A reset removal check that cannot happen.** The removal check from `div_rst_n` to the `ctl_clk` domain's synchroniser missed by 309 ps. The divider is held at 3 while in reset, so `ctl_clk` first rises one `clk_div8` period after the release, never on the edge that releases it. That path is a hold false path, and its recovery stays timed.

## Whole loop

We closed the loop on the behavioural models of `benches/behavioural.sp` first and then swapped the blocks for transistors one at a time, in the order ibuf, dcc_cell, split, div2, rflop, qec_cell, obuf, tspc_div2, dcc_det, qec_det and sacomp. Each swap was a bring-up run of 10 to 14 control cycles at tt (`LOOP_CYCLES`), not a sign-off figure.

**Bench trim landed two codes above the whole loop.** With no mismatch, bench `trim` put the QEC at +1 at tt, ss_hot and ff_cold, where the whole loop ends at -1 (CI run of 389b34d, 6.4 GHz). Path decks run by hand at tt, each compared at the same ckt high time, found two causes. First, the path decks drove ckd from an inverter, and the split's skew follows ckd's edges: an inverter gave the I-to-Q spacing 0.14 ps below a deck that starts at `ck_in` and runs through `ibuf` and both `dcc_cell`s, and two `dcc_cell`s at code 0 from an ideal source came within 0.005 ps of that deck, whatever cell A's code (0, -10 or -20). Second, the block measurement of `dcc_det` loaded ckt and ckc with gate loads in place of the divider and flops, which load the two clocks differently, and its zero sat at -0.12 ps of ckt's high time (with the cells in front) where the whole deck's sits at +0.28 to +0.29 ps (its open-loop lock estimate, and the path deck from `ck_in`). With the divider and flops themselves the block zero comes to +0.29 ps. Both are fixed in `harness/blocks.py`: the path decks and the `dcc_det` deck start with two `dcc_cell`s at code 0, and the `dcc_det` deck carries the real divider and flops. The seeded `dcc_det` copies still run on ideal clocks, so bench `trim` now takes each seed's zero as its move from the cell as drawn on those clocks, added to the nominal zero. Bench `trim` at tt and 6.4 GHz then lands at -1 with no mismatch, with -0.19 ps of I-to-Q error (`signoff sim` of bench `trim` by hand, before the path decks were shortened).

**The lock point read from output edges did not match the loop's.** The first preset put the QEC at the code where the rising-edge I-to-Q spacing is a quarter period, but the loop settles where its detector reads zero. The bench now finds the lock codes from the detector outputs of three short open-loop runs, with the QEC detector read in both exchange states so that its own offset cancels as it does in the loop's pairs.

**The detector ladders started at a rail.** From the operating point the RC nodes sat at the level of the clock at time zero and took longer than a 4 ns open-loop run to settle, which put the first lock estimates 80 to 130 codes off. The loop and open-loop decks now start every ladder node at mid-rail, which is also the preset detector voltage of the loop run.

**qec_det read a skew of its own.** With the first qec_det the loop settled about 2.3 ps away from quadrature (bring-up run `swap11`, 2.65 ps of I-to-Q residue). Half the I edges reach the XOR gates through the local I inverter and every Q edge through a pass gate, and the 1-fin inverter was much slower than twice the pass gate, so the detector saw Q early. The exchange does not cancel this, because it is a delay in the I path and not an offset. A 3-fin inverter and 3-fin gates brought the whole-loop residue at tt to 0.36 ps (bring-up run `full1`, 14 cycles).

**The whole deck had no operating point at ff_cold.** In the first CI run the open-loop deck at ff_cold failed gmin and source stepping, then the transient operating point, so the loop bench stopped before the loop ran. There were two causes. First, the deck's start values contradicted the state at time zero: `ck_in` starts low, so ckt is low, the divider's slave is open and drives d90 to not d180 and d270 to not d0, and the third TSPC stage's clock starts high, which leaves `p3b` and its precharge node floating. The old values (d90 = vdd, d270 = 0, and nothing on the third stage) fought that, and at tt they gave a spurious `clk_div8` edge within 5 ps. They now start at d90 = 0, d270 = vdd, `p3b` = 0 and precharge = vdd. Second, the compiled BSIM-CMG keeps 1 mOhm between each device's external and internal source and drain and puts no gmin on its junctions, so the switched MOS loads, with source and drain on the bit line and the well at vdd, leave pivots near 1000 S against fA of real conductance when cold. An inverter driving two such loads fails Newton alone at FF -40 C. No circuit change should fix this, because the loads must sit as in silicon, so the decks carry `.option rshunt=1e9`, which moves no output edge by more than 0.005 ps at tt. With both changes the open-loop deck finds its operating point at 9 code pairs at each of ff_cold, ss_hot, tt and ss at -40 C, where 5, 0, 0 and 9 of them failed before. The `.ic` lines for the detectors' last nodes now name the port nets at the top (`xdut.dcc_avp`), and the bench fails on ngspice's "IC on non-existent node" warning. The block measurements of `harness/blocks.py` first went without the shunt, and in the first CI attempt their path deck failed at ff_cold ("Timestep too small" at the first time point, with a nan operating point), which stopped both the model and the loop bench there. They now carry the same option.

## Mismatch, range and supply benches

**A vector named eq broke the path deck.** In the vector list of `wrdata`, ngspice read `v(eq)` as the `eq` operator. It printed "syntax error" after other output, still echoed the end marker and wrote no data file. The path deck now names the qec_cell outputs `dly_i` and so on, and `run_ngspice` fails on any line with "syntax error".

**The supply bench finds its own lock codes.** The loop bench finds its lock codes from two 18 ns open-loop runs of the whole deck, which would take most of the supply bench's budget at each corner. The supply bench instead steps the codes (0, 0), (8, 0) and (8, 8) in one 4.5 ns run without ripple and solves for the codes that null ckt's high time and the I-to-Q spacing, with the DCC code's own effect on the spacing included. They land within one code of where the loop settles, and the jitter does not depend on the code.

**The generator's delay at ss_hot is over its plan.** The supply bench measured 106 ps from ck_in to the outputs at ss_hot on the paths before their widening (`signoff sim` by hand), and 98.7 ps in the CI run of aeaf1b2, against the plan's 90 ps, which was set to hold supply jitter to 2.3 ps. The jitter is 1.84 ps there in that CI run, inside its 4 ps row, because the delay's supply sensitivity is lower than the plan assumed.

**bit_step had no operating point at ss_cold.** At ss, 0.665 V and -40 C, every run of `benches/bit_step.sp` that started from code 16 failed its transient operating point (40 of 166 runs, `make crossings`). The deck lacked the `.option rshunt=1e9` that the whole deck and `high_time.sp` carry for the switched loads, whose junctions have no gmin. It carries it now.

**The comparator is slowest at ss_cold.** At 0.665 V its decision takes 239 ps at ss_cold against 190 ps at ss_hot, and its trim step behind the QEC section is 3.05 mV against 1.76 mV at tt (`benches/sacomp.sp` at mid-rail, `make crossings`). The logic reads the decision about 5 ns later, so the decision time costs nothing, but the ss_hot budget corner is not this cell's worst.

**The comparator's trim pair decides with its gates pulled down.** When the clock rises, the trim pair's tail falls from about 0.3 V to ground, and the pair's gate charge pulls its gates from 0.52 to 0.33 V within 37 ps (ff_hot, a probe deck by hand) behind the R-2R's 100 to 176 kOhm and 2 fF, so the pair decides in weak inversion. We made three attempts on the comparator's misses at the crossings, each run with `benches/sacomp.sp` at ss_cold, ff_hot and tt (schematic, no mismatch, the merged branch h-cross). Integration capacitors of 3 fF instead of 4 and 2-fin latch set devices brought the decision at ss_cold from 239 to 203 ps, but left the DCC trim range at ff_hot at 42.4 mV and moved the auto-zero null there by a code through kickback. A 28-fin trim pair instead of 20 gave only 44.8 mV at ff_hot, since the pair's gates still fall. 8 fF on each trim gate holds them at about 0.42 V, and the range behind the DCC detector at ff_hot went from 43.1 to 94.9 mV and the decision at ss_cold to 187 ps, as the trim current now helps discharge the integrating nodes. Every trim step doubled with it (3.59 mV a QEC step at tt), which would move the loop's dead bands, the model and the offset rows, and one measurement at ss_cold failed, so it needs a smaller ladder swing and those benches before it can go in. The comparator stays as drawn.

**Longer QEC loads would restore the step at ss_cold.** All twelve qec_cell loads at 268 nm instead of 252 nm gave a step of 0.285 ps at ss_cold and 0.296 ps at ff_cold, with the rise and fall shifts' difference unchanged and 18.5 ps of range at ff_cold (`benches/qec_cell.sp` at each crossing, schematic, h-cross, reverted). Note that the cell as drawn already reads 0.278 ps at ff_cold against the 0.28 ps block budget, while `qec_range` holds with 17.4 ps. The bit lines would carry about 6 % more charge, so `bitdrv`, `high_time` and `bit_step` need running with it, and it is not in the design.

**The seeded path deck set ckd's high time the wrong way.** `seeded.path_lines` took `ckd_high_ps` off the source pulse's width, but ckd is that pulse inverted, so a positive setting shortened ckd's high time. The width now adds it, and a test reads the high time back from the deck.

**The QEC detector's block fit used a stale time constant.** `measure_qec_det` sized its segments from 1.5 ns at tt, from before the detector's gates were resized, while its ladder then settled in about 3 ns (with the idle comparator still held in evaluation, see above). At ff_cold and 4.8 GHz only five output periods were left to fit, and the fit gave 1.68 ns, gains of 3.23 and 5.75 mV/ps in the two states and a 2.29 mV static term, where a 3 ns guess gives 2.84 ns, 7.21 and 7.22 mV/ps and -0.23 mV (run by hand). Bench `trim` takes the 3 ns guess.

**Block decks ended a few fs short of their last fit window.** The stop time was written with 7 digits, so at tt and 4.8 GHz the run ended 3 fs before the window's end and the fit failed. Decks now write 10 digits, and bench `model` prints the same figures at tt as before.

**Seeded detector zeros move with the fit window.** At tt and 6.4 GHz (8 seeds, by hand), fitting each state over 2, 3 and 6 time constants moved the common level by about 1.5 mV from 2 to 3 and 0.45 mV from 3 to 6, but the difference between the states, which sets the landing, by only 0.25 and 0.06 mV. The exchange cancels the common level, so bench `trim` keeps 3 time constants.

**The QEC lands on the detector's zero, not on rising-edge quadrature.** The detector reads the mean lateness of the Q and Qb rises and falls against I's. On seed 2 at ss_hot, before the output paths were widened, I's high time was +1.03 ps and Q's -1.19 ps, because I's qec_cell and obuf delayed the fall 2.2 ps more than the rise. Half of that difference stays in the rising-edge I-to-Q spacing, 1.24 ps at 4.8 GHz and 1.27 ps at 6.4 GHz (bench `trim`), while the detector reads +0.04 to +0.05 ps at the landing. The residue on rising edges therefore follows the paths' high-time mismatch, which is what review case C-3 asks to size for.

**The QEC detector's zero moves with the wire load.** With every local net at 0.30 fF instead of 0.15 fF (`make wires`), the nominal qec_det's static term at 6.4 and 4.8 GHz went from 0.35 to 1.4 mV to 3.0 to 6.0 mV (bench `trim`), so the loop nulls 0.4 to 0.9 ps away from quadrature, and the I-to-Q residue missed its 1 ps row at ss_hot: 1.25 ps in the whole loop and 1.54 ps on one seed of bench `trim`. The detector's I edges reach its gates through an inverter and its Q edges through pass gates, and the static term was nulled by sizing those paths at 0.15 fF, so the balance holds for one wire load only. Every other row keeps its margin, the high-time row with only 0.025 ps (`doc/wire_loads.md`). Giving both paths the same stages, so that a wire load moves them alike, is the mend, and it is not made yet.

**A matched-path qec_det stops its zero following the wire load.** Doubling the wire load on one group of nodes at a time in the nominal qec_det (`measure_qec_det` alone, tt, 6.4 GHz, schematic, base 0.15 fF, diagnostic runs) moved the static term by +5.26 mV for x1 and x2, -3.11 mV for ib, +2.26 mV for the stack nodes and +0.24 mV for sa, sb and chopb, which adds up to the 4.7 mV of doubling every net. The Q pass-gate nodes and the 1-fin x devices are the cause, and the ib inverter cancels only part of it. We made three attempts, each run with `measure_qec_det` at 0.15 and 0.30 fF at ss_hot and tt, 6.4 GHz (schematic, the merged branch h-wires). In the first, I passes an always-on copy of the exchange pass gate, both complements come from equal 3-fin inverters and every XOR input device is 3n/4p (30 devices instead of 28). From 0.15 to 0.30 fF its static term moved by 0.08 to 0.13 mV at ss_hot, tt and ff_cold, against 3.6 to 6.5 mV on the cell as drawn, and stayed at -0.57 to -0.85 mV, with the gain 0.6 to 1.6 % lower and the sampled ripple unchanged. At ss_hot and 0.30 fF the detector's zero moves from 0.86 ps to 0.08 ps off quadrature. The offset that the exchange cancels grows to 1.1 to 1.8 mV and the common mode falls by 25 to 35 mV, to 330 to 371 mV. Tying the copy's off twin to the rails, or driving the I pass gates with chop, left the -0.7 mV as it was, so neither the load on i nor the gates' drive sets it, and its cause is not found. The cell is not in the design, because bench `trim`, the whole loop and `make wires` have not been run with it, nor has the comparator's trim range at the lower common mode.

**The range bench counted its cover from code 0.** Its first cover was the move of each figure from code 0 to each end of the code, which leaves out the figure's own offset at code 0. With the split's drivers and first stage doubled for C-3, ckt's high time at code 0 was 3.0 ps long at ff_cold, so the bench printed 14.2 ps of DCC cover where the DCC could take back only 11.5 ps of a long input high time. The cover is now the figure at each end from a clean input, so the offset counts against one side (`measure.code_cover`).

**The doubled split took the DCC's range.** Doubling the split's first stage and pass gate with its drivers loaded dcc_cell B enough to put 3.0 ps on ckt's high time at code 0 at ff_cold, against 1.0 ps with the old split (bench `range` by `signoff sim`, ff_cold). That left 11.5 ps of DCC cover, and 10.5 ps once the detector's offset at 3 sigma is taken off, against 11 ps. The first stage and pass gate went back to 3 and 2 fins behind the 12-fin drivers, which gives 2.1 ps at code 0 and 12.4 ps of cover (11.4 ps less 3 sigma) and costs about 6 % of edge sigma at ss_hot.

**The DCC's range sat about 12 codes off 50 % input.** With 55 % input at 4.8 GHz and ss_cold, three of eight seeds read +5.5, +6.6 and +11.1 mV on `dcc_det` at DCC code -63, the same sign as at code 0, so their search would have asked for a step past the last code and calibration would have ended in `cal_fail` (bench `reach`, `signoff sim` on 8ebc95a, schematic). The 45 % side kept 41.3 mV at its end code and the 55 % side 8.2 mV, with no mismatch. The cause was the split. A PMOS fin drives less than an NMOS fin, and with equal fins inb rose late, which delayed ckt's fall, while ckc's single inversion rose late, so at code 0 and 50 % input ckt's high time was 2.0 to 3.5 ps long and ckc's 2.2 to 2.8 ps short (a deck from ck_in at 4.8 GHz, run by hand at each corner). The detector compares the two, so its null lay 4.2 to 6.3 ps of that difference from code 0. Runs with one instance's draw at a time at ss_cold and 55 % put the reading's 10.3 mV sigma in the split (6.0 mV), the fall cell (5.5), the rise cell (4.0), `ibuf` (2.9) and `dcc_det` (2.3), and less than 0.1 mV in the divider, flops and write gates. A 5-fin first-stage PMOS alone centred the range (24.9 and 24.3 mV to spare with no mismatch at ss_cold), but ckt then fell 2.1 to 3.0 ps ahead of ckc's rise, past the split's 2 ps skew budget. The split now has a 4-fin first-stage PMOS and a 16-fin ckc PMOS. ckt and ckc stay within 0.7 ps of half the period at code 0 and their crossings within 1.3 ps at every corner and both rates (the same deck by hand, 4.8 and 6.4 GHz), and with no mismatch the two sides keep 36.8 and 36.4 mV at tt, 54.5 and 56.1 at ss_hot, 31.3 and 28.1 at ff_cold and 24.7 and 24.1 at ss_cold. The worst of the eight seeds is then 6.3 mV past its null at ss_cold, and the split's share of the spread falls to 5.5 mV (bench `reach` and the one-instance runs by `signoff sim` on the split of c89729c, schematic, run by hand). The margin at ss_cold is only 2.4 times the spread there (9.9 mV sigma at 55 %), so about one part in a hundred with that input at that corner would still end in `cal_fail`. Wider cells and buffers in front of the split would cut the spread, and they are not tried.

**Bench reach first fitted the wrong curve.** Its deck without mismatch started the ladder at mid-rail and fitted a time constant to avp - avn. That difference first overshoots and then settles on two time constants, and at tt sp - sn moved by only 0.03 mV after 3 ns, so the fit found no single exponential and the bench stopped. The deck now starts avp - avn 80 mV from its end on the far side from the null, fits the time constant to avp - avn from two guessed time constants on, and reads each level from sp - sn with that time constant. Against decks run for 16 ns at ss_cold, the bench's readings of two seeds came within 0.04 mV. One seed at ff_cold lost its operating point under KLU, source stepping included, and found it under Sparse 1.3, so the bench runs such a deck again under Sparse 1.3 and says so.

**The 64-seed runs hit the benches' time-outs.** `make mismatch` first ran benches `trim` and `path` with 64 seeds through the CI configuration, whose time-outs are set for 8 seeds, and signoff stopped every trim point at its 20 minutes with nothing printed. The generator now runs a copy of the configuration with signoff's patience raised, and took its commit when the runs start rather than when they end, so that a commit made meanwhile is not named.

**A planted slip stopped applying after a resizing.** The QEC MSB fault's patch quoted the load lines at 80 nm, and the widening for C-3 drew them at 252 nm, so the patch no longer applied. It was made again against the new lines and checked on a copy with bench `range` at ff_cold (13.1 ps with it, 17.7 ps without).

**Bench trim's rule test assumed the old band.** The known-answer cases of `tests/test_trim.py` put a neighbouring code 4 mV away on a 5 mV-a-code slope, which the band of half a code plus its allowance now takes in, so the case landed one code off. The cases now put each zero on a code, at 8 and 16 mV a code, and a slow case with a pair gain of 0.5 and a ripple worth one code, whose zero must move by two codes. Bench `trim` gives the rule the time constant of its own settling run, since the rule reads the detector at the firing that counts, while the seeded ladders, which have no comparator, keep the idle fit.

**Two DCC zeros for the landing with no mismatch.** The seeds' DCC zeros come from ladders driven by ideal ckt and ckc (`det_levels`), and their mean lies 0.29, 0.73, 0.10 and 0.52 ps of ckt high time above the nominal zero of `measure_dcc_det`, which runs through the real split, at tt, ss_hot, ff_cold and ss_cold. At ss_hot that is about two QEC codes. The landing with no mismatch takes the split's zero, which is what the whole deck's DCC sees.

## Random jitter

Bench `jitter` estimates the added random jitter of the I path at 6.4 GHz from ck_in to out_i, from 1 MHz to half the output rate. Charge kicks in the path deck give each node's impulse sensitivity and `.noise` over a grid of gate and drain voltages gives each device's drain noise at its bias through the edge, and `model/budget.py` sums them by stage. ngspice's devices are silent in transient, so the figure is an estimate. About 60 % of it comes from the dcc_cell pair at every corner run, from cka, ckd and cell A's stack node, whose NAND pull-ups are 4 fins, and the split adds about 19 %. Wider devices there are the lever if ss_hot's margin must grow, at the cost of load on ckb and cka, which moves the DCC step. The ASAP7 BSIM-CMG cards carry no flicker parameters, and the model's defaults put the 1/f corner of one fin near 30 MHz at tt, so flicker adds under 0.1 % of the variance. The divider's nodes add at most 9 fs, because the flops retime its edges.

**Single kicks read as nonlinear.** A kick's PWL corners alone change the solver's steps through the edge: at ckb an empty pulse moved out_i by 17 fs, against 49 fs for a kick of 1 % of the node's charge swing (tt), and Gamma at half charge came out 0.58 to 0.63 of its full-charge value. The bench now reads every kick as a contrast of kicks of both signs, which gives 1.000 at ckb, ri and out_i.

**The first bench took 8 to 10 CPU minutes a corner.** Its CPU goes into the kicked transients, about 1.9 CPU s an output cycle and 0.2 CPU s a kick, since each kick's corners force short steps. The kicks of one output edge now go in groups of three on nodes far apart along the path, filling four output edges with the signs of a Hadamard design, and each kick's Gamma is the contrast of its own column, which also removes the shift that the pulse corners alone cause. Two kicks in one edge add a small product term, so the kicks are 1 % of the node's swing, and nodes with few offsets are grouped only with each other at 2 %. Groups of seven in eight edges cost more than they saved, five offsets instead of seven took 3.5 % off the sum at tt, and one kicked run instead of two left 0.8 fs of reference scatter at ss_hot, so those stay. The tt run went from 0.1591 ps in 598 CPU s to 0.1570 ps in 349 CPU s, and ss_hot from 0.2502 ps in 479 CPU s to 0.2495 ps in 290 CPU s (`signoff sim` of bench `jitter` on d2cff20 and ef43353, schematic, a host at load 8). The divider's share, under 0.1 %, is at the bench's resolution and moved by up to 23 % between them.

## Model

**The model missed a decision at the edge of the DCC band at ff_cold.** In the first CI run with the code latches (1fb23d4) `model_agreement` read 25.2 % at ff_cold against 20 %: at DCC code -8 the transistor loop stepped to -9 at cycle 9 and the model held. The latches move the whole deck's DCC detector by about 0.3 mV at ff_cold (open-loop runs at codes -8 and -9, before and after them, by hand), which put the reading at -8 about 0.13 mV short of the band edge in the model. There the model's comparator, with the block bench's offset and step fitted over the whole trim range at mid-rail, tripped at 2.07 mV at trim 2, while the transistor comparator at the detector's own level trips at 1.82 mV. Bench `loop` now gives the model each comparator's thresholds from the transistor comparator's trip points at the trims the run used, at the detector's level (offset and step from the two end trims of the DCC pair, offset alone for the QEC comparator, which keeps one trim in tracking). On the CI run's own files the model then gives 2.9 % at ff_cold, and the same 13.7 and 9.4 % at tt and ss_hot (run by hand).

**DR-1 cases with comparator noise take one late step.** With 0.3 mV of noise, the QEC search can end 0.75 to 0.83 codes from its goal, inside the +-delta band, and noise then completes one pair at the band edge, so the code takes a single step after `locked` has risen. There is no limit cycle and `locked` holds. The DR-1 cases of bench `logic` run without noise as the review states the problem, and the `noise` case keeps noise on.

**The first model agreement figure turned on one decision.** `model_error_pct` first took the worst single cycle. In a CI attempt at tt the model and the transistors moved both loops by the same codes, but one DCC decision at the edge of its dead band fell the other way in the model, which put that one step a cycle late and the figure at 25 %. The row is about the settling of the whole step, so the figure now sums the code and I-to-Q differences over the settling, each run taken against its own last row, and divides by the transistor run's own sums. The same attempt gives 12.5 % (codes) and 13 % (I-to-Q) that way, and the tests in `tests/test_measure.py` keep a model with twice or half the step (100 and 50 %) and one that steps a cycle late on every step (29 %) beyond 20 %.

**The model's comparators had noise the transistors lack.** With the new comparator the model took one step more than the transistors in the last pair of the run, a DCC step at tt and a QEC step at ss_hot, which put `model_error_pct` at 38.8 and 52.1 % (`signoff sim` of bench `loop`). Each time the first pair after the last code step sat near a band edge, and the model's comparators added the file's input noise (0.41 and 0.53 mV) while a transient run of the transistors has none. The model now runs beside the transistors without that noise, as the DR-1 cases of bench `logic` do.

**The model's lock point lay 0.13 to 0.24 ps of high time away from the transistors'.** The block decks give each path's delay alone. At the same codes the open-loop run of the whole deck reads ckt's high time 0.19, 0.24 and 0.13 ps longer than the model (tt, ss_hot, ff_cold) and the Q path 0.06, 0.03 and 0.10 ps earlier, which moves the model's lock by about half a code on each loop, so each of its runs settled a different distance. The difference is the same kind as the high-time gap of the whole loop against `benches/high_time.sp` (the high-time note under Clock path), and we have not found its cause. The agreement row is about the settling of a step, so bench `loop` now gives the model the input duty and Q-path skew at which its detectors read what the whole deck's did at those codes, and prints both terms (`model_high_time_offset_ps`, `model_q_skew_ps`) and the figure without them (`model_error_uncalibrated_pct`: 34.1, 64.4 and 27.0 % on the runs above). With both changes, the same three transistor runs give 1.9, 6.4 and 1.8 % (read again through `model_agreement` of `harness/loop.py`).

**The model's DCC steps were uneven where the whole deck's are not.** After the fixes above, the ff_cold loop held the DCC one code above where the model took it, and `model_error_pct` was 44.4 % there (`signoff sim` of bench `loop`). The transistors' DCC signal at that code lay 0.07 mV inside the band edge, and the model's 0.3 mV outside it. The block measurement of the DCC tables hung replica gate loads on ckt and ckc, and gave steps of 0.213 and 0.243 ps from code 2 to 3 and 3 to 4 at ff_cold, where the whole deck gives 0.221 and 0.220 ps. With the real divider and retiming flops on the clocks the table gives 0.220 and 0.221 ps (`measure_dcc` of `harness/blocks.py`, run by hand). Reading each code a period later changed nothing, so it was the loads and not the settling. We also made the calibration take the detectors where the comparators take them: the loop bench finds the delay from each input edge to the comparator clock in the loop run (62 to 96 ps) and averages the open-loop detector outputs over the integration from there, instead of over a whole nanosecond. At ff_cold that reads the DCC 0.10 mV lower. With both, the loop bench gives 0.9 % at tt and 4.6 % at ss_hot, and still 44.4 % at ff_cold (`signoff sim` of bench `loop` at each corner): at the code where the transistors hold, the model's DCC comparator reads 1.756 mV against its threshold of 1.753 mV at trim 2, while a trip search on the transistor comparator at that trim and common mode finds 1.768 mV, which is inside the search's 0.02 mV resolution. A decision that close to a band edge falls either way, and the figure sums the one code that follows from it over every later cycle. Three attempts are recorded here and in the two notes above (the settling summed instead of the worst cycle, the comparators noiseless with the whole deck's static terms, the real clock loads with the decision-phase sampling); the row stays in `signoff/pending` with 44.4 % at ff_cold.

**The shared detector settling first read no time constant.** When the settling code of both detector models moved into one module (`model/rc_settle.sv`), its time constant came in through a port from the parameter package. The package is read in an initial block after elaboration, and the port kept the value of time zero, so the detectors settled at once and two cases of bench `logic` failed (`drift_unseen` and `run_qec_slow`). The module now reads its side's time constant from the package when it is used, and all 256 checks pass again.

**The block measurements stopped at their print-out.** With the trim step in two columns, `harness/blocks.py` printed every entry as one number and failed on the list, after the parameter file was written (a `signoff sim` of bench `model`). The steps now print as a line of their own.

**A preset test of the wrapper broke when `settled` was added.** The old preset testbench read fixed bit fields of the wrapper's output vector, so one more bit shifted them. Its check moved onto the model (`tests/test_model.py`), which reads the logic by name.

**After the paths were widened, the transistor loop took one QEC step more than the model.** In `signoff sim` of bench `loop` on the widened paths (schematic, before the split's first stage went back to 3 fins), the loop settled in 7 cycles at tt and ss_hot, but its last QEC step took the code to -3 at tt and -4 at ss_hot, 0.77 and 1.46 codes below the open-loop lock estimate, while the model stopped one code higher (`model_error_pct` 40.3 and 48.0 %, and 5.9 % at ff_cold). At the open-loop lock codes the detector's signal taken at the decision phase was 1.4 mV at tt and 3.6 mV at ss_hot, within one code step of the band, so the open-loop runs do not show the last step. In the CI run of aeaf1b2, with the split as it is now, the same happens at ss_hot (to -2, where the model holds -1) and at ff_cold (to -1, where the model holds 0), and not at tt: 38.8, 37.8 and 9.3 %. Each time the last code sits at the edge of the dead band. The loop's comparator fires and precharges between the pairs and the open-loop runs' comparator does not, which is where we look next. The cause is not found yet, and the row stays in `signoff/pending`.

**Settled decisions brought the model to the transistors at ss_hot (first attempt on M-3).** With pairs of four cycles (see Logic), the ss_hot loop took the same codes as the model in every cycle, and `model_error_pct` fell from 38.8 to 8.5 % (`signoff sim` of bench `loop` at ss_hot on 87d1746, schematic), the rest being a 0.2 ps offset of the I-to-Q error. At ff_cold, where the old schedule already left almost nothing of a reversal, it stayed at 39.4 %: the transistors stepped from QEC code 0 to -1 in cycle 13 and the model held 0.

**The ff_cold step was not the comparator's threshold (second attempt).** The loop bench found where the transistor comparators trip at the trims the loop applies (the DCC's two dithered trims and the QEC's stored trim plus its band) behind each detector's section at its open-loop level, and moved the model's comparators to match. The shifts were 0.020 and -0.015 mV and the figure stayed at 39.4 % (replayed on the same transistor run), so the calibration is not in the bench.

**The model's QEC detector gain was 14 % low at ff_cold (third attempt).** Open-loop runs of the whole deck at ff_cold (run by hand at DCC and QEC codes -9 and -2, -9 and 0, and -8 and 0) gave 2.96 mV a QEC code and 2.22 mV a DCC code at the QEC detector, against 2.66 and 1.98 mV in the model, so the model read 2.75 mV at -8 and 0 where the whole deck read 3.58 mV, above the band's edge of about 3.2 mV. The rising-edge I-to-Q steps agree within 3 %, so it was the detector's gain: 9.36 mV/ps in the whole deck, 8.41 mV/ps from `measure_qec_det` with its 1.5 ns guess, which at ff_cold left six output periods to fit, and 9.76 mV/ps from the same fit with the 3 ns guess that bench `trim` uses. The block measurement now takes the 3 ns guess. Replayed on the same transistor run with the longer fit's gain, the model takes the same codes in every cycle and the figure is 5.2 %.

## Cost of the proof

**A trim point passed its time-out in CI.** In the first CI run on the four-cycle pairs (commit 8faac9e, every bench sharing the 8 cores), the trim points took 12.5 to 18.7 CPU minutes each, against 3.5 to 5.0 before, and the one at ss_hot and 4.8 GHz reached the bench's 20-minute time-out with nothing printed, so the run would have ended SIGNOFF FAIL. The whole-loop benches had taken 50 minutes to reach cycle 9, close to their 75-minute time-out. Each trim point now runs its own settling deck (about 3 CPU minutes) and the landing with no mismatch (a ninth set of path decks), each block measurement runs the settling deck too (7.4 to 10.3 CPU minutes a run in that CI run), and each whole-loop run needs 13 to 18 control cycles, where the old schedule needed 8 to 10. At ff_cold the whole deck takes steps of about 0.12 ps, so a control cycle costs about 3 CPU minutes. The time-outs now allow for a fully shared host (trim 45, path and supply 25, the model bench 40 and the loop bench 110 minutes), and the project's budget of 160 CPU minutes and 60 minutes of wall time is missed, as `ci_cpu_budget` in `signoff/pending` records.

**A second cut of the benches' cost.** Each path deck now holds a code for 3.9 input periods instead of 4.5 and opens its first window 2.5 periods in instead of 5, and bench `path` steps its coarse deck over 0, +-40 and +-56 only, with the end codes in a deck of their own where 56 falls short. That takes about 27 % of the time steps out of every path deck (30,007 against 41,075 over bench `trim`'s decks at tt and 6.4 GHz), and no figure of benches `path` and `trim` moved by more than 0.011 ps (bench `path` at tt and ss_hot, bench `trim` at tt and ff_cold, all at 6.4 GHz, `signoff sim` by hand). Windows were set at ss_hot, the slowest to settle: a rise 0.8 periods after all 63 loads change is within 0.01 ps, and the outputs start within 0.005 ps by 2.5 periods. The block decks gained little: the idle comparator beside each detector is now its input pair, tail, auto-zero tie and precharge devices only, taken from the `sacomp` netlist (the devices that reach its inputs with its clock low), and the QEC detector's fit segments were cut from four time-constant guesses to three (gain within 0.1 %, time constant within 1 % at tt and ff_cold, 6.4 GHz). That cut failed bench `trim` at ff_cold and 4.8 GHz in the CI run of 5d2b3cb: with the guess scaled by rscale squared and output periods of 417 ps, each segment left four period means to fit after its skip, and the fit needs five, so the segments are back at four guesses. The settling deck, the DCC tables, the trip searches and the seeded detector decks were each tried shorter and moved their figures, so they stay. The whole-loop run, 14 control cycles of 355 transistors at a 1 ps step, is the largest single cost and is untouched. Every bench but the whole loop now runs at a lower priority, and each bench runs three simulations at once, so that the whole-loop runs and their block measurements, CI's longest path, are not held up by the others.

**The budget stays out of reach.** The CI run of 268b5fd took 427.6 CPU minutes and 75 minutes of wall time, on a host that ran the unchanged supply bench 1.5 times slower than the run of 389b34d the same morning (357.9 CPU minutes and 66 minutes). By bench it took: loop 176.2 (the three whole-loop runs 128.0 and their block measurements 34.5), trim 125.7 over its eight points, model 32.4, the fault that reruns bench model 31.4, path 29.5, supply 23.5 and range 2.9. Three cuts are recorded: the block decks by 27 to 29 % with one open-loop run in bench loop (the settling-deck note above), the path decks' windows and the idle comparator (the note before this one), and the shorter decks that were tried and dropped because they moved figures or failed (the settling deck without its first firing, the DCC tables in one sweep, shorter seeded detector decks, and the QEC detector's fit segments at ff_cold and 4.8 GHz). The whole-loop runs alone, 14 control cycles of 355 transistors at the kit's 1 ps step, take 80 % of the 160 minutes in that run and 53 % in the run of 389b34d, and each point of bench trim runs its own detector, settling and comparator decks as well as its path decks, so the budget cannot be met while every bench measures what it uses.

**The logic flow takes twice its bench budget.** The control logic takes about 21 CPU minutes through the stock flow, and 13.7 of them are detailed routing (bench `flow` by `signoff sim` on 35067e2, layout), against the project's 10 minutes for one bench point, and the layout fault runs it again. The router needs four passes, at 626, 50, 7 and 0 violations, and each of the first two costs about 5 CPU minutes. Most of the first pass's violations are end-of-line keep-out and spacing on M1 and M2 around the pins. Three cuts are recorded. The flow no longer writes stage metrics or the IR drop report, which nothing reads, and the detailed router takes the pin access that global routing left in the database instead of its own, which gives the same 626 violations and saves about 110 CPU seconds. Utilisation 50 % with a placement density of 0.60 gave 866 first-pass violations at the same cost, a density of 0.40 gave 532 and about 6 % less time in that pass, and one thread instead of two saved about 8 %. Sharing one tie cell among the 276 reset flops gave 554, but a glitch on that net would set every flop at once, so the constant pins keep a tie cell each. The same placement took 687 and 867 CPU seconds to route on two loads of the host, so these figures compare only within one run. The flow stays at about 21 CPU minutes, listed under `flow_cpu` in `signoff/pending`.

**A bench read an empty `.spiceinit` (review T-4).** Each bench and each of its workers called `spiceinit` on entering a run folder, which truncated and rewrote `.spiceinit` there, and the block measurements, comparator searches and open-loop run of one bench start ngspice in the same folder from three threads. An ngspice that started while the file was empty loaded no BSIM-CMG and stopped with "Unknown model type bsimcmg_va", as bench `loop` did twice at ff_cold in the review's runs, once inside a whole `.ci/run` on two cores. `harness/ngspice.py` now writes the file once per folder, into a temporary file that is renamed into place, and every run writes it before ngspice starts. A folder keeps the file it has, and a file with other settings fails the bench (`tests/test_ngspice_run.py`). The race is real on this host too: in the side-by-side cost run of this change (`harness/cost.sh ab233b0`), the tree before stopped bench `loop` at tt on its block measurements' noise deck with "Unknown model type bsimcmg_va", while the tree after ran through.

**The harness outgrew `benches/`.** Forty files stood side by side in `benches/`: decks, testbenches, recorded attempts and about 4,800 lines of Python, in which `blocks.py` and `loop.py` imported each other and `loop.py` both ran ngspice for every bench and was the model and loop bench. The Python is now the package `harness/`, with the runner in `ngspice.py`, the whole-generator deck in `generator.py` and one module a bench, and `tests/test_harness_imports.py` fails on any import circle. `benches/` holds decks and testbenches only. The recorded retiming attempts of DR-6 left the tree (the DR-6 note above names the commit that holds them).

**KLU for every deck but the noise runs.** This ngspice build solves with Sparse 1.3 unless a deck asks for KLU. On the same decks at tt, run side by side by hand, KLU took 13 % less CPU over 8 ns of the whole-loop deck's transient (99.5 against 84.8 CPU s for 12 ns with the operating point), 8 % less on the supply deck, 2 to 6 % less on the block and path decks, and the same on the settling and kicked jitter decks, with the same time points and the same solution to about 1e-6. Bench `loop` with KLU gave every figure of the README at tt and ff_cold (9 cycles, 0.089 and 0.093 ps spacing, 0.084 and 0.049 ps residue, 0.522 and 0.642 mW, 9.2 and 3.4 % agreement). KLU breaks `.noise`, so the noise decks of benches `jitter` and of the block measurements set `.options sparse`, which overrides the `option klu` of `.spiceinit`.

**Path decks read one output period a window.** After a change of all 63 loads, falls settle more slowly than rises: a fall 0.8 input periods after the change is still 0.04 ps off at ss_hot, while from 1.1 periods on the worst edge is within 0.0026 ps at ss_hot, 0.0006 at tt, 0.0005 at ff_cold and 0.0007 at ss_cold (6.4 GHz, seed 1, ten change phases). Each window now reads one output period from 1.1 input periods after its change, 3.2 input periods a code instead of 3.9, and a fall that comes before the rise in that period stands for the next one. Bench `path` also steps the I and Q pairs' loads in the same window, since a change of 63 loads on one pair moves the other pair's edges by 0.003 ps at most (ss_hot), so codes 0 and ±49 take two windows instead of three. Side by side on one host, bench `path` took 0.60, 0.52 and 0.56 of its CPU at tt and ss_hot (6.4 GHz) and ff_cold (4.8 GHz), and bench `trim` 0.94 to 0.96, with every seed's figures within 0.001 ps, the retiming margins within their 0.01 ps print step, and every landing the same.

**The settling deck failed at a 2 ps step.** The block measurements' settling deck reads ratios of one detector's readings, which moved by less than 0.3 % at a 2 ps maximum step at tt, ss_hot and ff_cold (6.4 GHz), and it took 38 % fewer Newton iterations there (130,149 against 81,302 at tt), so for one cut it ran at 2 ps. In the first CI run of the cut (dc8322a), bench `trim` at ff_cold and 4.8 GHz then stopped with "settling readings ... do not settle geometrically (ratio -0.565)": at 2 ps the chop reversal's readings at that point alternate instead of decaying. The kit needs a step of 1 ps or less, and the deck is back at 1 ps. The same step elsewhere had already moved figures (path delays by 0.33 ps, the DCC and QEC tables by up to 0.07 and 0.13 ps, `qec_det`'s static term by 17 %). What stays of that cut is the block measurements' path deck ending after its last launched edge, with the same figures. Note that `reset_cycles` answers to changes far below any parameter's resolution (±0.003 ps of noise on the DCC tables, or `dcc_rise_ps` scaled by 1.001, moves it from 382 to 390 or 398 at tt), so it can only be compared where the parameters are the same.

**Benches supply, range and jitter read less.** A ripple period is exactly 32 output periods, and in the old run the second ripple period's edges sat within 0.04 fs of the first's, so bench `supply` simulates one ripple period and repeats its edges for the second (11.3 ns of the whole generator instead of 23.2), failing unless the output period ahead of its window repeats within 2 fs. The first version repeated the edges from the window's start, and `launch_delays` then failed at tt with "no clock rise within a period before the flop edge", because a flop edge at the window's start had lost the clock rise before it; `repeat_ripple` now keeps the run's own edges before and after the repeated period. Bench `range` reads each code two input periods after it changes instead of four. Bench `jitter` starts its kicked cycles 3 output cycles in instead of 6, and the clock nodes with an odd count of offsets take turns on the falling edge, so each edge carries 96 kick rows and a kicked run needs 62 output cycles instead of 71. Side by side at tt, supply took 0.55 of its CPU, range 0.85 and jitter 0.91. Every supply and range figure is the same to its last digit (ss_hot and ff_cold checked as well), and `random_rms_ps` moved from 0.157 to 0.158 ps at tt and from 0.2495 to 0.2505 ps at ss_hot, with the stage shares within 0.003.

**A reference cycle every 16th failed bench jitter at ss_hot.** With the kicked cycles starting 3 cycles in and a reference cycle every 16th instead of every 8th, the bench stopped with "kicks on xdcc_rise.stack move out_i by at most 24.68 fs, under 20 times the reference scatter": one of only three reference edges a run lay 3.7 fs off, moved by same-sign kicks on `xrf_i.master` and `xrf_i.slave` in the cycle before. Kicks on the flop's data and latch nodes move the next output edge as well as their own at ss_hot (0.9 fs after a same-sign kick on d90 in the old tree), which `kick_leak_fs` does not read, and a row read right after such a row carries that error, which is why single-node estimates move by 2 to 4 % when rows are regrouped. The reference stays every 8th cycle. Reading each weak node's effect on the following edge would mend the estimate; it is not built.

**The whole-loop run has no slack to cut.** Bench `loop` at tt spends about 70 % of its CPU in the whole-loop run, and 85 % of that in the kit's BSIM-CMG evaluation: 149,783 time points (one a ps at the 1 ps maximum step, plus about 7 % at the input clock's breakpoints) at 3.7 Newton iterations each over 355 devices. Icarus takes 0.1 %. The logic releases the preset at row 1 (14.14 ns), the first decision that counts fires at 29.1 ns, the codes change at rows 5 and 9, and the hold of one whole pair ends at row 13, so the run can neither start later nor stop earlier without moving `settle_cycles` or the figures' window. KLU took the whole-loop run from 16.47 to 15.21 CPU minutes at tt, 13.74 to 12.71 at ss_hot and 18.46 to 14.17 at ff_cold, side by side with every figure, code, trim, band and time point the same. The open-loop deck now saves only the vectors it writes and measures, about 2 % of that deck. Two cuts moved figures and were dropped: an input clock from a B-source with no breakpoints saved about 8 % but moved the spacing by 0.009 ps, `model_error_pct` from 9.2 to 10.2 % at tt and the high-time error from 0.182 to 0.154 ps at ff_cold (a 0.25 ps reference shows the pulse's figure is the right one), and an open-loop run of 8 to 9 ns leaves the detectors 0.1 to 0.15 mV from settled, which moves the lock estimates by several hundredths of a code. Against a 0.25 ps reference the open-loop lock estimates sit 0.02 to 0.06 code and its edge figures up to 0.015 ps from their values at 1 ps, which is those figures' own resolution. Looser tolerances save little (reltol 2e-3 saves 2.5 % of the iterations) and change accuracy, so they were not tried on a full run.

**Bench flow routes in three passes.** Most of the router's first-pass violations were end-of-line and spacing on M1 and M2 around the pins of abutting cells. With one site of padding beside every cell and 85 % of M2 held back from global routing (`flow/fastroute.tcl`), the passes go 424, 4 and 0 instead of 626, 50, 7 and 0, with the same cell area, core and die. The flow now runs on one thread (two cost 8 % more CPU for the same result), skips antenna repair, which can only check again on a platform without a diode (the check after detailed routing stays), and bench `flow` asks the stock flow for the final report and SDC only, so the GDS and the layout images are made by `make flow` alone. Side by side on one host the bench took 361 against 519 CPU seconds (0.695), with no violation, setup slack 990.45 ps against 989.82 and hold slack 12.85 ps against 11.27 (layout, fast corner), and the same constraints. Two routing passes remain 60 % of the bench, because about 70 % of the first pass's violations lie on the router's own worker boundaries. A density of 0.40, two sites of padding, 70 or 95 % of M2 held back, M5 as the top layer, a 0.5 µm core margin and placement without its timing- and routability-driven modes were tried and were no cheaper.

**The cost comparison lost a failing bench's CPU.** `harness/cost.sh` read each bench's CPU from the first line of its `time` record, and `time` heads that record with a line of its own when the command exits non-zero. Bench `flow` exits non-zero under `signoff sim` while the locked row `flow_code_skew` has no figure, so the first side-by-side run against e7b330e counted it as 0. The script now reads the record's last line, and the README quotes the corrected 7.26 against 7.23 CPU minutes.

## Bring-up models

**A singular matrix at start-up.** The behavioural delay cells' ramp node had no slope where its limiting tanh saturates, so nothing held it during the operating point. A 1 GOhm resistor to its target fixed it.
