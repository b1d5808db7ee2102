# Sizing decks of tuvex__dff_tg_1

These ngspice decks were used to choose the device widths of the
transmission-gate flip-flop. They run on the netlist that `signoff extract`
writes from the drawn cell, so wiring and junction capacitance are those of
the layout. They are not part of CI and judge nothing. The flip-flop's
figures are signed off by the bench `flop_tg` (`tuvex/study/flop.py`), which
`signoff` runs.

## 1. Running

`bash benches/sizing/run.sh` from the project's root extracts the cell into
`build/sizing/`, copies the decks there, writes the tt and ss model includes
with `python -m tuvex.spice.corners` and the leakage decks with `mk_leak.sh`,
runs every deck as its own ngspice process with one thread, and prints the
figures through `python -m tuvex.study.sizing build/sizing`. A deck whose
figure is missing or garbled, or a leakage state whose Q does not hold its
bit, stops the print with an error. The decks are listed in the following
table.

| deck | measures |
|---|---|
| ckq_tt.sp, ckq_ss.sp | CLK rise at 50 % to Q at 50 %, Q rising and Q falling, 10 fF on Q, 0.1 ns clock ramp |
| energy_tt.sp, energy_ss.sp | supply charge over one 10 ns cycle plus the charge drawn into CLK while it is high, times VDD, D low and D high |
| pin_d0.sp, pin_d1.sp | charge into CLK over each half cycle, over the swing, mean of both edges |
| leak_tt.sp, leak_ss.sp | static power of the eight states of D, CLK and the stored bit after 20 us, written by `mk_leak.sh` |
| ckq_schematic_tt.sp | CLK to Q of the CDL netlist, read from the Q crossings and the known CLK edges |
| pin_ac.sp | CLK admittance at 1 MHz with CLK at either rail |
| leak_op_ss.sp | operating point of the state D = 0, CLK = 1, Q = 1, seeded with the state's node voltages |

The model includes are written from the kit's combined library, the one
that `signoff` supplies to every bench. `LIBRARY` names another library file
with the same corner sections, for example
`LIBRARY=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` for the kit's
older ngspice library. Its figures at ss are in section 2.4 of the
datasheet.

## 2. Results

The following figures were printed by `bash benches/sizing/run.sh` on the
committed layout and CDL, with the widths of section 2.4 of the datasheet
and the combined model library.

| figure | tt, 25 C, 3.3 V | ss, 100 C, 3.0 V | limit at tt | limit at ss |
|---|---|---|---|---|
| CLK to Q, Q rising (ns) | 0.594 | 0.851 | 0.65 | 1.00 |
| CLK to Q, Q falling (ns) | 0.606 | 0.868 | 0.65 | 1.00 |
| clock energy per cycle, mean of D low and D high (fJ) | 202.7 | 166.5 | 220 | 220 |
| CLK pin capacitance, larger of D low and D high (fF) | 2.346 | not run | 2.5 | 2.5 |
| largest static power of the eight states (nW) | 0.082 | 0.926 | 1.0 | 1.0 |

The largest static power is in the state D = 0, CLK = 1, Q = 1 at both
corners.

## 3. Second methods

Each kind of figure was compared once with a second method. The results are
given in the following table.

| figure | second method | result | bound |
|---|---|---|---|
| CLK to Q, tt | ckq_schematic_tt.sp on the CDL netlist, which has no wiring or junction capacitance | 0.395 ns against 0.606 ns | the extracted figure lies between 1 and 2 times the CDL figure |
| CLK pin capacitance | pin_ac.sp, mean of both rails | 1.790 fF against 2.346 fF | within 1.4 times |
| leakage, ss | leak_op_ss.sp | 0.926 nW against 0.926 nW | within 10 % |
| clock energy, tt | hand calculation below | 187 fJ against 202.7 fJ | within 30 % |

The AC admittance is lower than the transient figure because the CLKB node
holds still during the AC run, so the Miller charge through the first clock
inverter is missing.

The hand calculation charges every clock node once per cycle, so that the
energy is VDD squared times the sum of the clock capacitances. The gate
capacitance uses toxe = 11.6 nm of the g5v0d10v5 model (2.98 fF/um2). The
junction capacitance takes the zero-bias cj and cjsw of the model with the
areas and perimeters of the extracted netlist. The wiring is the sum of the
extracted capacitors on each net.

The parts of the sum are given in the following table.

| part | CLKB | CLKI |
|---|---|---|
| gate area (um2) | 1.47 (second clock inverter 0.63, four pass devices 0.84) | 0.84 (four pass devices) |
| gate capacitance (fF) | 4.38 | 2.50 |
| junction capacitance (fF) | 0.47 | 0.66 |
| wiring (fF) | 3.60 | 3.22 |

With the CLK pin at 2.35 fF, the sum is 17.18 fF, and 3.3 V squared times
17.18 fF is 187 fJ.
