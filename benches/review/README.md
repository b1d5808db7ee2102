# Review decks for the plan's flip-flop cases

These ngspice decks were run at schematic level to test three cases raised
against the plan: a TSPC flip-flop losing its bit with the clock stopped, the
CLK pin capacitance of an 11-transistor TSPC, and the leakage of a
transmission-gate flip-flop. They are not part of CI and judge no cell of
the library. Their results are recorded in `doc/design_review.rst`.

## 1. Running

Each deck runs on its own from this folder, for example
`ngspice -b c2_pin_tspc11_d0.sp`. The corner files `corner_tt.spice` and
`corner_ss.spice` hold the written-out includes of the tt and ss sections of
the kit's combined models under `/opt/pdk/sky130A`. Two scripts write the
decks that are not kept here:

| script | writes | example |
|---|---|---|
| run_c1_op.sh | c1_write_CELL_CORNER.sp and c1_op_CELL_CORNER.sp, then runs both | `bash run_c1_op.sh ss tspc11` |
| mk_c3.sh | the eight-state leakage deck | `bash mk_c3.sh ss tgff24 c3_leak_tgff24_ss` |

The sized transmission-gate cell is `mk_c3.sh ss tgff24
c3_leak_tgff24_sized_ss "wps1=0.84 wpo=0.84 wpc2=0.84"`.

## 2. Settings

Every deck sets `gmin=1e-18` and `method=gear reltol=1e-4`. The default gmin
adds about 3 pA to every junction, more than a minimum pfet leaks, and
trapezoidal integration gave false supply currents of several uW in held
transients (`c1_debug_trap_ss.sp` against `c1_debug_gear_ss.sp`). Internal
nodes carry 1 fF of wiring and Q drives 10 fF. No layout was extracted.

## 3. Netlists

| file | circuit |
|---|---|
| devices.spice | wrappers of the g5v0d10v5 devices with junction areas |
| tspc11.spice | 9-transistor positive-edge TSPC with an output inverter |
| tspc13k.spice | tspc11 with two weak pull-up keepers (W 0.42, L 2) |
| tspc15.spice | tspc11 behind a local clock inverter pair |
| tspcn13.spice | one local clock inverter and a negative-edge TSPC core |
| tgff24.spice | 24-transistor transmission-gate master-slave flip-flop |
