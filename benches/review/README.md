# Review decks for the plan's flip-flop cases

These ngspice decks rerun at schematic level the flip-flop cases of the
design review, sections 1 and 3: a TSPC flip-flop losing its bit with the
clock stopped, the CLK pin capacitance of an 11-transistor TSPC, and the
leakage, CLK-to-Q and bare operating point of a transmission-gate
flip-flop. `make review` runs every case that the review cites and prints
each figure beside the value that the review quotes. The decks judge no cell
of the library and are not part of `make test`. The cells' own benches on
extracted netlists are what `signoff` judges.

## 1. Decks

Each flip-flop deck holds its circuit as the subcircuit `flop` (d clk q vdd
vss) and names its storage nodes in the control variable `nodes`. The decks
are listed in the following table. Widths and lengths are in um.

| deck | circuit | parameters (default) | storage nodes |
|---|---|---|---|
| tspc11.sp | 9-transistor positive-edge TSPC with an output inverter | none | a1 x y a2 qb a3 |
| tspc13k.sp | tspc11 with two weak pull-up keepers, W 0.42 | kl, keeper L (2) | a1 x y a2 qb a3 |
| tspc15.sp | tspc11 behind a local clock inverter pair | none | clkb clki a1 x y a2 qb a3 |
| tspcn13.sp | one local clock inverter and a negative-edge TSPC core | none | clkb a1 x y a2 qb a3 |
| tgff24.sp | 24-transistor transmission-gate master-slave flip-flop | wpo, wno (output pfet and nfet), wps1 (slave forward pfet), wpc2 (second clock pfet), all 0.42 | db clkb clki m1 m2 mf s1 s2 sf |
| transistors.sp | single g5v0d10v5 devices | w (0.42), l (0.5) | none |

The decks share three files. `devices.spice` holds the wrappers `nhv` and
`phv` of the g5v0d10v5 devices with the junction areas of the kit's symbols.
`clocked.spice` and `held.spice` hold the stimulus and the measures of the
flip-flop benches, and a run folder's `case.spice` includes one of them.
ngspice's `.if` cannot choose between them in the deck, because with `.if` in
a deck the kit's model files fail on parameters that they define after their
first use.

## 2. Benches

Every deck reads `case.spice` from the folder that ngspice runs in. It holds
the corner's model includes, `.temp`, the parameter `vdd`, the bench and the
case's parameters. The benches are listed in the following table.

| bench | file | stimulus | figures printed | parameters (default) |
|---|---|---|---|---|
| ckq | clocked.spice | CLK of 10 ns period with 0.1 ns edges, D toggling every 10 ns | tq_rise, tq_fall (CLK at 50 % to Q at 50 %, edges at 35 ns and 45 ns), e_toggle | none |
| pin | clocked.spice | CLK as for ckq, D held | c_edge, c_full (charge into CLK on the rising less the falling edge, over 2 VDD, integrated over the 0.1 ns ramp and over the half cycle), e_cycle (VDD's energy plus VDD times the rising edge's CLK charge), e_sources (energy from VDD and the clock source over a cycle) | dbit (0) |
| hold | held.spice | CLK rises at 5 ns and captures bit, falls at 10 ns unless clk_end is 1, D moves from bit to d_end at 10 ns (d_early 1) or 15 ns | q_end, p_end, v_NODE of every storage node at tstop, t_lost (Q crosses VDD / 2 away from bit), the current of every device | bit (1), clk_end (1), d_end (0), d_early (0), tstop (50u), tsave (50n) |
| leakage | held.spice | the eight states of d_end, clk_end and bit, one 20 us transient each | pw_STATE, q_STATE at 20 us, early_STATE (power at 200 ns) | none |
| op | held.spice | operating point at the final CLK and D levels, seeded by the `.nodeset` lines of case.spice | q_op, i_op, p_op | clk_end (1), d_end (0) |
| ioff | transistors.sp | nfet and pfet off with VDD across them: bare, wrapped with junction areas, and at L 4 | ioff_n, ioff_p, ioff_nhv, ioff_phv, ioff_nl4, ioff_pl4 | none |
| inv_dc | transistors.sp | inverter, input swept from 0 to VDD in 50 mV steps | v_switch, i_peak, out_in_low, out_in_high, vth_n, vth_p | none |

Every bench also takes `gmin` (1e-18).

## 3. Running

`make review` runs `python -m tuvex.study.review`, which holds the cases and
the quoted figures. It writes the tt and ss sections of the kit's combined
model library with `python -m tuvex.spice.corners` into `build/review/`, then
runs each case in its own folder `build/review/CASE/`, where it writes
`case.spice` and starts `ngspice -b benches/review/DECK.sp`. At most eight
cases run at once, each as one ngspice process with one thread. The case
`tspc11_op_seeded_ss` runs after `tspc11_hold_write_ss` and takes its
`.nodeset` lines from the storage node voltages of that run at 20 ns.

A case is named DECK_BENCH_VARIANT_CORNER. The corner tt runs at 25 C and
3.3 V, ss at 100 C and 3.0 V. The variant `sized` sets wps1, wpo and wpc2 to
0.84, and `gmin12` sets gmin to 1e-12.

Each printed line gives the row of the design review (S3 for the third case
of section 3, which has no row), the case, the figure, the value of the run
and the quoted value. A figure that lies outside the rounding of the quoted
one is marked `DIFFERS`, and the last line counts the figures that
reproduce and those that differ. A differing figure does not fail the run.
An ngspice run that fails or a figure that is missing stops the script with
an error that names the case.

To run a deck by hand, write `case.spice` into an empty folder and run
ngspice there. ngspice looks for a relative include in the working folder
before the deck's folder, so such a folder must not hold its own copy of the
files of this folder. For example, CLK to Q of the transmission-gate
flip-flop with a wider output inverter at tt:

    mkdir -p build/review/manual
    .venv/bin/python -m tuvex.spice.corners tt build/review/manual/corner_tt.spice
    cd build/review/manual
    cat > case.spice <<EOF
    .include corner_tt.spice
    .include ../../../benches/review/clocked.spice
    .temp 25
    .param vdd=3.3
    .param bench={ckq}
    .param wpo=1.26 wno=0.63
    EOF
    ngspice -b ../../../benches/review/tgff24.sp

## 4. Settings

The flip-flop benches set `gmin=1e-18` and `method=gear reltol=1e-4`, and the
transistor benches set `gmin=1e-18`. The default gmin of 1e-12 S adds about
3 pA to every junction, more than a minimum pfet leaks at ss
(`transistors_ioff_gmin12_ss` against `transistors_ioff_ss`). Gear
integration is used because trapezoidal integration gave false supply
currents in held transients in the review's runs, which no case of
`make review` repeats.
Internal nodes carry 1 fF of wiring and Q drives 10 fF. No layout was
extracted.
