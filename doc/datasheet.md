# rampart-quad datasheet

rampart-quad is the quadrature clock generator of a wide stacked-memory PHY. It takes a 4.8 to 6.4 GHz clock from the chip's PLL and delivers four phases (I, Q, Ib, Qb) at half that rate, each into 20 fF, to the DQ serialisers. It is built from ASAP7 LVT FinFETs at 0.7 V ±5 % over -40 to 125 °C. The analog blocks are a pre-layout design on the kit's predictive models, and the control logic is synthesised and routed with the kit's standard cells.

A divide-by-2 makes the four phases, and flops clocked on both edges of the input retime them, so the divider's delay and jitter drop out and the input's high time sets the I-to-Q spacing. A duty-cycle corrector (DCC) ahead of the divider sets that high time, and a quadrature-error corrector (QEC) after the flops trims what is left. Each loop has an RC detector, a StrongARM comparator with an offset trim and a search in the control logic, and both keep tracking inside a dead band once calibrated.

```
 ck_in ─ ibuf ─┬─ dcc_cell(rise) ─ dcc_cell(fall) ─ split ─┬─ ckt ──┬─ div2 ─ rflop x4 ─ qec_cell x4 ─ obuf x4 ─ out_i/q/ib/qb
               │                                          └─ ckc ──┘
               │                          dcc_det ─ sacomp ─┐        qec_det (Q/Qb exchanged) ─ sacomp ─┐
               └─ tspc_div2 x3 (÷8) ─ clk_div8 ► quadclk_ctl (÷8 to ctl_clk) ─ bitdrv ─ codes, trims, cmp_clk, chop
```

## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| `ck_in` | in | 1 | input clock, 4.8 to 6.4 GHz, 45 to 55 % duty |
| `out_i`, `out_q`, `out_ib`, `out_qb` | out | 1 each | the four phases at half the input rate, 20 fF each |
| `rst_n` | in | 1 | reset, asserted low asynchronously, released synchronously inside |
| `ctl_clk` | out | 1 | control clock, the input divided by 64 (75 to 100 MHz), the register port's clock |
| `reg_addr` | in | 4 | register address |
| `reg_wdata` | in | 8 | write data |
| `reg_we` | in | 1 | write enable, sampled on rising `ctl_clk` |
| `reg_rdata` | out | 8 | read data of the addressed register |
| `locked` | out | 1 | both loops have held their codes for 16 control cycles in tracking |
| `lol` | out | 1 | loss of lock, sticky until cleared |
| `cal_fail` | out | 1 | calibration reached a code or trim limit |
| `vdd`, `vss` | supply | | 0.665 to 0.735 V |

The logic and the analog blocks meet at `clk_div8` (the TSPC prescaler's fin/8), the two comparator decisions, the comparator clock `cmp_clk` (inverted `ctl_clk`), the exchange state `chop`, the two auto-zero lines, the comparator trims and the four 6-bit code words in sign and magnitude. These stay inside the IP.

## Operation

After reset is released the logic waits 8 control cycles for the detectors, auto-zeroes both comparators, lets one pair of decisions pass while the detectors recover, and then runs the DCC search and the QEC search. Each search is followed by a weighing of one code's signal in comparator trim steps, and the QEC search by a measurement of the QEC detector's offset. Tracking follows, and `locked` rises after 16 control cycles with no code step on either loop. From reset to lock takes 382 to 431 control cycles in the model (about 4 to 6 µs at 6.4 GHz, bench `model`, 48 cases over input duty, both rates and mismatch seeds).

Both loops work on pairs of decisions that take four control cycles, two with the QEC detector's Q and Qb inputs direct and two with them exchanged. Codes, trims and the exchange change on rising `ctl_clk`, the comparators fire on its falling edge, and only the firing 1.5 cycles after a change is read, so every decision sees a settled detector. A QEC pair that agrees steps the code, and a DCC pair, taken at the trim plus and minus the dead band, steps the code only when both decisions agree. The dead band is half a code's signal plus an allowance for the trims' rounding. Every 4 × 64 control cycles of tracking the QEC detector's offset is measured again with both codes held, and `locked` stays up meanwhile.

`lol` rises when a tracking loop takes 8 steps in one direction or sits at a code limit, and it stays up until it is cleared through the status register or calibration restarts. `cal_fail` rises when a code or trim reaches its limit during calibration, and both loops then hold their codes. A stopped input clock stops `ctl_clk` too, so the host should watch `ctl_clk` for that case.

## Modes

| Mode | Set by | Effect |
|---|---|---|
| freeze | `CONTROL` bits 0 and 1 | the loop holds its code and ignores its decisions, and a QEC freeze also holds off the offset refresh |
| force | `CONTROL` bits 2 and 3, with the code in `DCC_FORCE` or `QEC_FORCE` | the loop takes the written code at once and holds it (a written -64 is taken as -63), and a pair that a force falls in is dropped |
| restart | `COMMAND` bit 0 | calibration starts again from the detector wait, and `lol` is cleared |

Clearing a force bit lets the loop go on from the forced code, in whichever state it was. Freeze and force leave the stored comparator trims as calibrated.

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

The sequencer states in `STATUS` are 0 wait, 1 auto-zero, 2 settle, 3 DCC search, 4 QEC search, 5 tracking, 6 failed, 7 QEC offset measurement, 8 QEC weighing, 9 DCC weighing and 10 DCC probe at the search's code.

## Register port timing

The register port is synchronous to `ctl_clk`, which the IP drives out. The host launches `reg_addr`, `reg_wdata` and `reg_we` on rising `ctl_clk` and captures `reg_rdata` and the status outputs on the next rising edge. `reg_rdata` is combinational from `reg_addr`, so a read returns in the same cycle as its address. The flow times the port against these budgets, counted from `ctl_clk` at the input of its port buffer, a few tens of ps ahead of the pin (`flow/constraint.sdc`).

| Ports | Direction | Budget at the host, max / min | Meaning |
|---|---|---|---|
| `reg_addr`, `reg_wdata`, `reg_we` | in | 4,000 / 0 ps after rising `ctl_clk` | the host may take 40 % of the period to launch, and may change the inputs right at its edge |
| `reg_rdata`, `locked`, `lol`, `cal_fail` | out | 4,000 / 0 ps before the next rising `ctl_clk` | the host needs 4 ns of setup and no hold time |

The period is 10 ns at 6.4 GHz in and 13.3 ns at 4.8 GHz. Inside the IP the comparators' decisions are budgeted at 1 ns after falling `ctl_clk`, and the codes, trims, auto-zero and exchange lines must settle within 2.5 ns of rising `ctl_clk`. `rst_n` is bounded at 1 ns to the synchronisers and has no hold check.
