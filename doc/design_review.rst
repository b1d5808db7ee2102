=============
Design review
=============

1. Review of the plan
=====================

Before any design work, reviewers who had only the requirements and the plan
worked concrete cases through it. Each row below is a failing case that they
showed with a layout through the kit's KLayout deck or Magic's full rules,
with ngspice at schematic level, or with OpenROAD on a toy netlist. Severity
S is serious and M is minor. The plan was fixed, and no requirement was
eased. The last column names the test or run that covers the row, or the
later work that will.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - DR1
     - Two cells that meet only at a corner across a shared rail touch at a
       point in NSDM, PSDM, HVI and N-well when the bands stop at the rail
       line, and the deck reports nsdm.1, nsdm.2, psdm.1, psdm.2, hvi.1,
       hvi.2a, nwell.1 and nwell.2a.
     - S
     - Implants 0.19 um past the rail line, HVI 0.42 um past the box,
       N-well 0.42 um past VPWR and 0.19 um past the sides.
     - ``test_implants_tile_the_cell`` and ``test_bands_reach_both_side_edges``
       on every cell; ``signoff`` abutment; drc of ``signoff/arrays.toml``,
       clean, on the arrays isolated_0 to isolated_5 (every ordered pair of
       cell and mirror but the TSPC flip-flop's meets only at a corner, with
       nothing in the other two quarters, across VPWR and across VGND, in one
       of the six), pair (one such pair of inverters across
       each rail) and catecorner (every ordered pair meets at a corner in a
       filled block) (Implant continuity proof, sections 2 to 4).
   * - DR2
     - A PMOS at the top of the window with the N-well ending at the rail
       line keeps 0.29 um of N-well against 0.33 um (diff/tap.17), and one
       at a row end fails the same way.
     - S
     - PMOS window 2.48 to 3.74 um, N-well past VPWR and the sides, taps as
       row end caps.
     - ``test_corner_pmos_keeps_nwell_enclosure`` (and the probe with a
       0.175 um side that must fail); ``signoff`` drc and abutment of every
       cell.
   * - DR3
     - Tap islands that reach the rail edge, in rows that share a rail at
       offsets of 0.48 or 0.96 um, meet in a 0.20 um neck or sit 0.28 um
       apart.
     - S
     - Islands 0.19 um from the rail edge and 0.38 um from the sides.
     - ``test_tap_islands``; drc of ``signoff/arrays.toml`` on the tap-stub
       arrays (tap over tap at -4 to 4 sites across both rails), clean; the [[fault]] ``tap_catecorner_gap.patch`` (islands to
       the side edges and the rail line, no implant past the rail), which
       fails drc of the catecorner array. On a patched copy the beside
       array and three lone taps over each other stayed clean, and the
       library's own drc passed the tap (Implant continuity proof,
       section 5).
   * - DR4
     - An ideal clock source returns the pin's charge, so the clock energy
       of a TSPC with D high, taken from every source over a cycle, reads
       0.50 fJ for a clock that costs about 23 fJ to drive
       (``tspc11_pin_d1_tt``).
     - S
     - clk_energy_fj adds VDD times the charge drawn into CLK on its rising
       edge.
     - The bench ``flop_tg`` under ``signoff run``;
       ``test_energy_takes_the_clock_charge_of_the_rise_only`` on its
       arithmetic; ``test_clk_energy_matches_hand_figure``, 202.7 fJ
       against 185.9 fJ at tt (datasheet section 4.4). The TSPC case comes
       with the TSPC cell.
   * - DR5
     - Leakage over four states of D and CLK misses the stored bit opposite
       to D (TG, ss, 100 C: 0.72 nW against 0.48 nW,
       ``tgff24_leakage_ss``).
     - S
     - leakage_nw is the largest of eight states. The limit stands.
     - ``test_largest_of_eight_states_in_both_orders`` on the
       characteriser, and ``signoff run`` arcs leakage items of the
       flip-flop. Its largest state is CLK&!D&Q, with the stored bit
       opposite to D, at 0.926 nW at ss (datasheet section 4.3). The bench
       ``flop_tg`` prints all eight, and its ``leakage_nw`` row reads the
       same state at the same power under ``signoff run``;
       ``test_largest_of_eight_states_in_either_order`` on the bench.
   * - DR6
     - OpenROAD-flow-scripts removed a structural buffer before placement
       (RSZ-0026), so the block no longer used every row cell.
     - S
     - Structural instances are dont_touch, all but the flip-flops, whose
       CLK pins clock tree synthesis must move onto the tree (ODB-0370 on a
       dont_touch flip-flop). The supply pins are joined before, because
       global_connect skips a dont_touch instance (ODB-0383).
     - ``signoff run`` routed, which holds that the block uses every row
       cell as now drawn. That item alone would still pass without
       dont_touch, because the flow's port buffers are tuvex__buf_1 too, so
       ``make block`` also runs ``tuvex.proof.block``, which fails when a
       structural instance is missing or has another cell. The planted
       ``block_no_dont_touch.patch`` in
       ``test_block_without_dont_touch_loses_buffers`` runs the flow to
       placement without dont_touch. There RSZ-0026 removes the 7
       structural buffers and the check fails.
   * - DR7
     - 5 by 5 setup and hold tables by bisection take 13 to 75 min on two
       cores, and ``.lib`` on the combined models costs 8 to 10 s for each
       ngspice start.
     - S
     - Written-out corner includes, one process per cell and corner,
       3 by 3 constraint tables, warm-started bisection.
     - ``test_deck_writes_out_the_corner_and_has_no_lib`` and
       ``test_deck_refuses_a_lib_of_the_combined_models``; the bisection's
       tests in ``tests/test_search.py``; CI prints the time of
       ``make lib`` against 15 min on two cores (datasheet section 4.5).
   * - DR8
     - Clock energy checked against C V^2 of the extracted capacitors alone
       gives 35 fJ against 151 fJ, because Magic's netlist holds wiring only.
     - S
     - Hand figure from pin, gate, junction and wiring capacitance, within
       30 %.
     - ``test_clk_energy_matches_hand_figure``: 185.9 fJ by hand against
       202.7 fJ from the bench at tt, and twice or half the bench's figure
       fails (datasheet section 4.4).
   * - DR9
     - A bare ``.op`` lands on a latch's metastable point (101 uW at ss,
       100 C, ``tgff24_op_bare_ss``). The review also read a transient
       after 200 ns at 1.03 nW against 0.59 nW, which did not reproduce.
       Every state of ``tgff24_leakage_ss`` reads the same at 200 ns as at
       20 us, to 0.000 nW.
     - M
     - States written by a transient, then an operating point seeded with
       ``.nodeset``.
     - ``test_check_refuses_an_unseeded_operating_point`` and
       ``test_every_operating_point_follows_a_transient_and_all_seeds`` on
       the deck writer, ``test_flop_deck_seeds_its_latches_and_forces_nothing``;
       ``signoff run`` arcs leakage items of the inverter and the
       flip-flop at both corners.
   * - DR10
     - A 24-transistor TG flip-flop at L = 0.5 um needs about 11.6 um, not
       10.56 um.
     - M
     - 25 to 26 sites.
     - ``tuvex__dff_tg_1`` is 27 sites (12.96 um), one more than planned.
       It carries 26 transistors, with the output inverter in two fingers,
       and keeps its data inverter apart from the clock inverters to
       shorten the clock wiring (datasheet section 2.4).
       ``test_dff_tg_width_and_devices`` holds the width.
   * - DR11
     - The baseline kit cell would run at 3.3 V and 3.0 V inside the
       library's configuration.
     - M
     - The baseline runs outside it, at tt, 25 C, 1.8 V.
     - Not covered yet. Comes with the study.

2. Findings while building
==========================

The rows below were found after the review, while the cells were built and
measured. Their fixes change numbers of the plan's template, the drawing of
one cell or the conditions that the figures state, not the plan's
structure.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - DR12
     - The plan spaced the NMOS window 0.34 um from the N-well, the
       low-voltage value of diff/tap.9. The periphery rules ask 0.43 um
       for N+ diffusion inside HVI to an HV N-well (hvdifftap.18), and
       neither the kit's KLayout deck nor Magic checks it, so a cell with
       a 0.94 um NMOS would pass ``signoff`` and break the rule.
     - S
     - The loader derives the NMOS window top from hvdifftap.18 (1.72 um).
       It also holds hvdifftap.20, hvntm.5 and hvntm.6a, which neither
       deck checks.
     - ``test_table_loads``; the ``edits.toml`` cases at and just past each
       limit.
   * - DR15
     - The review's sizing was done at schematic level with 1 fF of wiring
       on each node. On the extracted layout, wiring on CLKB and CLKI is
       about half of the clock energy, and a first draft of the flip-flop
       with full-length gate poly between the diffusions, two met1 runs
       for each clock and the data inverter between the clock inverters
       and the latches missed the clock energy and CLK pin limits at
       minimum size and CLK-to-Q with the review's widths.
     - S
     - Pass gates in crossed pairs so that CLKB needs one met1 run, gate
       poly narrowed to contact width between the diffusions, the data
       inverter placed ahead of the clock inverters, and the data path
       widened instead of the clock devices (datasheet section 2.4).
     - ``benches/sizing/run.sh`` on the extracted netlist, not in CI.
       The spec rows stay open until the bench ``flop_tg`` runs under
       ``signoff``.
   * - DR16
     - The tie cell's cross-coupled pair has a second state, HI low and LO
       high, in which both devices are off and only leakage moves the
       nodes. A cell that comes up there drives the wrong levels until it
       recovers, and nothing measured how long that takes.
     - M
     - No change to the cell. On the extracted netlist it recovers in
       190.5 us at tt and 13.3 us at ss, against a stated limit of 1 ms,
       and powers up right from every node at 0 V (datasheet section 2.3).
       At -40 C it stays in the wrong state past 2 ms, which the fast
       corner will judge.
     - Bench ``tie_startup`` under ``signoff`` (rows ``tie_powerup`` and
       ``tie_wrong_state``), and ``test_wrong_state_recovery_matches_the_hand_figure``.
   * - DR17
     - The kit ships two ngspice model libraries for the same devices, and
       the figures at the slow corner depend on which one a deck loads. On
       the extracted flip-flop at ss, 100 C the older library gives CLK to
       Q of 0.994 ns against 0.868 ns and a largest static power of
       0.402 nW against 0.926 nW on the combined library. A figure that
       does not name its library cannot be checked against the sign-off,
       and a user on the older library sees the cell 6 ps from the 1.00 ns
       limit.
     - M
     - The benches use the combined library, which ``signoff`` supplies,
       and so does the characteriser. The datasheet names it (section
       3) and gives the older library's figures at ss beside the combined ones
       (section 2.4). The limits stand.
     - ``LIBRARY=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice bash
       benches/sizing/run.sh`` against ``bash benches/sizing/run.sh``, not
       in CI; ``test_default_library_is_the_combined_one``.
   * - DR23
     - Hold trials began with D at the bit, their reference after a D edge
       3 ns ahead, so dynamic nodes differed and three entries read 15 to
       25 ps early.
     - S
     - Trials share their reference's clocked history.
     - Rows ``clocked_hold_*``.

3. Second review of the plan
============================

Three further cases were raised by reading the plan and the specification.
Each was run at schematic level with the decks in ``benches/review/`` (tt at
25 C and 3.3 V, ss at 100 C and 3.0 V, 1 fF on every internal node, 10 fF on
Q, no layout), and every run named below is a case that ``make review``
repeats. The two that held are listed in the following table. Both
concern parts that are not built yet, so each rule is recorded here and the
case is a row of ``signoff/pending`` until the part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - DR13
     - A TSPC flip-flop without keepers (``tspc11``) captures D = 1, the
       clock stops high and D falls. The precharged node discharges
       through leakage and Q falls after 205 us at ss
       (``tspc11_hold_high_ss``) and 2.84 ms at tt
       (``tspc11_hold_high_tt``). With the clock stopped low a stored 0 is
       lost after 198 us at ss (``tspc11_hold_low_ss``). An operating
       point seeded from a 20 ns write transient lands on Q = 0, the
       opposite of the written bit, at 36 pA (0.11 nW) at ss
       (``tspc11_hold_write_ss``, then ``tspc11_op_seeded_ss``), so a
       leakage bench that reads only the supply current passes a cell that
       has lost its bit.
     - S
     - Every leakage state of every flip-flop, at every corner, must
       compare Q and the storage nodes with the state that its transient
       wrote, and fail on a mismatch. The TSPC cell carries weak pull-up
       keepers on both precharged nodes. Two pfets of W 0.42 and L 2 held
       the bit for 2 ms at ss in both clock phases
       (``tspc13k_hold_high_ss``, ``tspc13k_hold_low_ss``) and cost
       0.16 ns of CLK-to-Q at tt (``tspc13k_ckq_tt`` against
       ``tspc11_ckq_tt``).
     - The benches ``flop_tg`` and ``flop_c2mos`` check Q and the
       storage nets of every state at both corners and stop on a mismatch
       (``test_state_whose_net_disagrees_fails``). The bench ``flop_hold``
       holds both flip-flops for 1 ms with the clock stopped in either
       phase, under ``signoff run`` at both corners (datasheet section
       4.6). The keepers are not built yet, row
       ``project:review:tspc_hold`` in ``signoff/pending``.
   * - DR14
     - The 11-transistor TSPC puts four gates on the CLK pin. Its pin
       capacitance, integrated until the nodes settle, is 2.30 fF with D
       low and 2.14 fF with D high (``tspc11_pin_d0_tt``,
       ``tspc11_pin_d1_tt``), or 2.60 fF and 2.44 fF with 0.3 fF of
       wiring, against 2.5 fF. A bench run with D high passes a cell that
       fails with D low. Over the 0.1 ns ramp alone the same cell reads
       2.20 fF, because charge still flows after the edge.
     - S
     - clk_cap_ff is the larger of the D low and D high figures, each the
       charge integrated until the cell settles. The TSPC drives its
       clocked devices from a local clock inverter, which brings the pin
       to 1.45 fF (``tspcn13_pin_d0_tt``). Note that both buffered
       variants tried miss the 0.65 ns CLK-to-Q limit at tt at minimum size
       (0.653 ns and 0.722 ns, ``tspc15_ckq_tt`` and ``tspcn13_ckq_tt``),
       so that cell must be sized with its keepers in place.
     - Not built yet. Row ``project:review:tspc_clk_cap`` in
       ``signoff/pending``.

The third case claimed that the transmission-gate flip-flop leaks 1.30 nW at
ss, 100 C in the state D = 1, CLK = 0, Q = 0, above the 1.0 nW limit. It did
not hold. The eight states of a 24-transistor cell at minimum size read
0.484 nW to 0.723 nW at ss (``tgff24_leakage_ss``), the largest with D = 0,
CLK = 0 and Q = 1, and the claimed state reads 0.484 nW. The power is set by
the number of off nfets with the full supply across them, at 39 pA each
(``transistors_ioff_ss``). Two results of that run bear on later work:

1. The default gmin of 1e-12 S adds about 3 pA to every junction
   (``transistors_ioff_gmin12_ss``), which lifted the worst state to
   0.87 nW (``tgff24_leakage_gmin12_ss``). The characteriser's leakage runs
   must lower gmin. The review decks use 1e-18, and the characteriser uses
   1e-15, the value at which ``signoff``'s arcs check also reads leakage.
2. The cell at minimum size misses CLK-to-Q, 0.696 ns at tt and 1.021 ns at
   ss (``tgff24_ckq_tt``, ``tgff24_ckq_ss``). Widening the pfets of the
   slave forward inverter, the output inverter and the second clock
   inverter to 0.84 um gave 0.607 ns and 0.898 ns (``tgff24_ckq_sized_tt``,
   ``tgff24_ckq_sized_ss``). The largest leakage state moved from 0.723 nW
   to 0.724 nW (``tgff24_leakage_sized_ss``), and the CLK pin capacitance
   stayed at 1.45 fF (``tgff24_pin_d0_tt`` and ``tgff24_pin_d1_tt`` against
   ``tgff24_pin_sized_d0_tt`` and ``tgff24_pin_sized_d1_tt``).

4. Review of the sequential characterisation
============================================

The flip-flop's characterisation changed section 6 of the plan. Each
flip-flop at each corner runs in seven ngspice processes, one batch deck for
its tables and leakage states and six sessions in pipe mode that the
characteriser feeds one trial at a time for setup, hold and pulse width
(datasheet section 4.2). That change was reviewed as the plan was, by a
reviewer who had only the requirements, the plan and the change, on the
extracted flip-flop with the combined models. The failing cases are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - DR18
     - The change said that the pulse width at 0.4 and 1.5 ns is the
       ramp. A low pulse of 0.668 ns at 0.4 ns fails at tt, and at ss it
       fails up to 0.90 ns and works at 0.95 ns, so a row that gave the
       ramp would be 28 % short at ss. ``signoff`` tests pulse width at the
       first slew only and would not see it.
     - S
     - Every point is searched, and the ramp is only a floor. The low
       pulse at 0.4 ns reads 0.688 ns at tt and 0.920 ns at ss.
     - ``test_pulse_width_is_the_wider_of_both_bits`` and
       ``test_pulse_narrower_than_its_ramp_fails_untried``; the Liberty
       rows (datasheet section 4.2).
   * - DR19
     - A pulse search that starts at its neighbour's result (0.92 ns at ss)
       with a 40 ps bracket tries widths below the 2.5 ns ramp of the
       slowest slew, which all fail untried. A bracket whose steps stayed
       at one width would not reach the ramp in five doublings and would
       stop the run.
     - M
     - Each pulse search starts at no less than its ramp plus 1 ps.
     - ``test_pulse_search_starts_no_lower_than_its_ramp``.
   * - DR20
     - Q's internal power held the clock's own rising edge, which the
       clock pin's table also holds. OpenSTA adds the clock pin's energy on
       every edge and Q's on every toggle, and on a toy Liberty with the
       tt figures it reported 390.8 fJ for a toggling cycle against about
       315 fJ from the supplies, 24 % high.
     - M
     - Q's entries leave out the clock pin's rising entry at the same
       slew (datasheet section 4.2).
     - ``test_flop_q_energy_takes_off_the_load_its_window_state_and_the_clock_edge``;
       ``signoff run`` arcs energy items of the flip-flop.
   * - DR21
     - The library with one flip-flop takes about 924 s of process time, at
       least 7.7 min on two cores. Scaled by transistor count, the C2MOS
       and TSPC flip-flops bring it to about 2260 s, at least 18.9 min
       against the 15 min budget.
     - M
     - None yet. The release's time on two cores must be measured when
       those cells are characterised, and the trials cut if it misses.
     - Not covered yet. CI prints the time of ``make lib`` on every run.
   * - DR22
     - In pipe mode ngspice echoes each command with its prompt before the
       command's output, so a reader that stops at the first line holding
       a fixed marker stops on the echo and reads every later trial one
       trial late.
     - M
     - Each batch of commands ends with its own marker, matched as a whole
       line.
     - ``test_session_reads_each_trial_to_its_own_marker``.

The reviewer's runs also showed these parts to hold. At ss with a 1.5 ns
clock slew and 15 fF, Q comes within 10 % of its level 2.54 ns after the
clock edge starts, inside the 3 ns trial window with 10 % push-out allowed.
The setup reference with D 3 ns ahead gives the same delay as with D 10 ns
ahead (1.131 ns at ss). In the setup and hold trials run at ss, with clock
slews of 0.05 and 1.5 ns, the region that works was in one piece and Q
crossed its threshold at most once. At tt a high pulse fails at 0.25 ns and
works at 0.30 ns, so one 30 % shorter than the table's 0.295 ns is
disturbed. The sessions flush their output after every command, and the
CLK capacitance reads 2.35 fF with D low and with D high.

5. Review of the routed block
=============================

The technology LEF, the OpenROAD platform and the test block were reviewed
as the plan was, by a reviewer who had only the requirements, section 9 of
the plan and the change. Each case was run with OpenROAD-flow-scripts on
two cores with seed 1. The failing cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - RB1
     - ``tuvex.proof.block`` ran in the recipe of the final GDS, after the GDS
       was written. With dont_touch left out, the first ``make block``
       failed on the seven lost buffers and tie0, and a second one found
       the GDS up to date and passed. ``signoff`` routed then passed 13 of
       13 items, because the port buffers are tuvex__buf_1 and the tie
       repair puts a tuvex__tie_1 back.
     - S
     - The checks after the flow write a stamp of their own, which
       ``make block`` depends on, so a failed check fails again.
     - The ``block`` target in the Makefile.
   * - RB2
     - In the first and last rows tapcell placed taps 12.96 um apart, and
       the transmission-gate flip-flop is 27 sites wide. Tapcell rounds its
       pitch down to whole tap widths (1.44 um), so a distance of 14 um
       gave 12.96 um in those rows and 27.36 um in the others. A block of
       ten flip-flops at 55 % core utilization and density 0.70 had 8 rows
       of 72 sites and failed detailed placement (DPL-0036, tie_ff_hi
       unplaced). Its first and last rows had gaps of 24 sites and held no
       flip-flop. Of the other rows, three had their tap 13.44 um from
       the row's start and held one flip-flop in a gap of 38 sites, and
       three had it at 27.36 um and held two in a gap of 54 sites. That is
       9 places for 10 flip-flops, so the cause is the pitch in the first
       and last rows, the stagger of the other rows and the short rows
       together. With distance 14 the block routed at 40 % and failed at
       45, 50 and 55 %. In OpenROAD's source tapcell runs place_endcaps and
       then place_tapcells, which fits the same failure with those two
       commands. That pair was not run again here.
     - M
     - ``tapcell.tcl`` uses a distance of 14.4 um. The first and last rows
       get a tap every 14.4 um (gaps of 27 sites) and the others every
       28.8 um, staggered (gaps of 57 sites), so every row can hold the
       widest cell. Every diffusion stays within 14.4 um of a tap contact
       in its own row and within 7.2 um in its well band. The C2MOS
       flip-flop, drawn at 27 sites, fits the same gaps, and the TSPC is
       planned at 16 to 20 sites. The test block runs at 55 % and density
       0.70, and the same platform routes up to 64 % and fails at 65 %
       (``doc/routed_block.rst``, section 3.1).
     - ``make block`` at 55 %, where DPL-0036 fails the flow if a
       flip-flop cannot be placed, and ``signoff run`` routed, whose
       Magic full rules judge LU.2 and LU.3 on the routed block. The
       utilization runs of section 3.1 were run once and are not part of
       CI.
   * - RB3
     - The flip-flops are not dont_touch, so the resizer may exchange one
       for another of the same function. With a stand-in second flip-flop
       (a copy of the transmission-gate cell under another name, 23 sites,
       delays scaled by 0.6) and a 1.6 ns clock, the floorplan's timing
       repair exchanged 6 of the 10 flip-flops, and by clock tree
       synthesis all 10.
     - M
     - The block makes every flip-flop dont_use, and ``dont_touch.tcl``
       applies DONT_USE_CELLS before the floorplan's timing repair, which
       the flow runs without it. The same stand-in case then kept all 10.
     - ``tuvex.proof.block`` in ``make block`` fails on an instance with another
       cell. The stand-in case was run once and is not part of CI.

The reviewer's runs also showed these parts to hold. All 32 structural
instances survived every stage, also with a 1.6 ns clock, where the timing
repair ran after the floorplan, clock tree synthesis and global routing. At
tt the worst hold slack was 0.979 ns and the setup slack 6.651 ns, with
15 ps of clock skew. A block three times larger (96 structural instances,
a 98.6 um die with met4 and met5 straps) took 55 s on two cores, kept every
instance and passed ``signoff`` routed with 1030 devices matched. Taps that
share a well band were at most 13.92 um apart, and Magic's full rules were
clean on both blocks. The widths, spacings, areas and via enclosures of the
technology LEF agree with the kit's rules, and nothing was written under
``$FLOW_HOME``. No fast corner was run, because there is no fast Liberty
file yet, and neither antennas nor density were checked.

6. Review of the C2MOS flip-flop
================================

The circuit of tuvex__dff_c2mos_1 (``netlists/tuvex__dff_c2mos_1.cdl``) and
its sizing were reviewed by a reviewer who had only the requirements, the
plan and the circuit. The layout was drawn while the review ran, and the
circuit did not change after it. The reviewer had no extracted netlist of
the cell. It built its own from the CDL, with junction areas from the
drawn widths and the wiring capacitors of the transmission-gate
flip-flop's extraction copied net for net (3.5 fF on CLKB, 3.1 fF on CLKI),
and ran every case at tt, 25 C and ss, 100 C with the kit's combined model
library and 10 fF on Q. The failing cases are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - C1
     - With the transmission-gate flip-flop's wiring, the clock energy at
       tt is 213.5 fJ against the limit of 220 fJ, 3 % under. It passes the
       limit at 6.5 % more clock wiring, and with 8 % more it reads 221.4 fJ.
       The CLK pin passes 2.5 fF at about 17 % more wiring.
     - M
     - The layout keeps CLKB at least three met1 tracks from both CLKI
       runs, with data nets between them, which hold still while D is
       static. The extraction carries 3.5 fF of wiring on CLKB and 3.8 fF
       on CLKI, and the bench reads 217.6 fJ at tt, 1.1 % under the limit.
       A draft with the clock inverters between the latches read 215.7 fJ
       but needed 29 sites, more than the gap between taps in the first
       and last rows of the routed block, so the 27-site layout was kept.
       The second clock inverter's PMOS stays at 0.84 um, which
       the reviewer proposed to cut to 0.63 um if the extraction came out
       over the limit. On an extraction of an earlier draft that cut saved
       5.4 fJ and took CLK to Q at tt from 0.594 ns to 0.639 ns against
       0.65 ns, which trades one narrow margin for another.
     - The bench ``flop_c2mos`` under ``signoff run`` holds the row
       c2mos_clk_energy at both corners (datasheet section 2.7).
   * - C2
     - The plan gives the cell 20 transistors and 22 to 24 sites. The
       circuit has 28. The local clock adds 4, the input inverter 2 and
       the output inverter 2, and the transmission-gate flip-flop with 26
       devices needed 27 sites. This was found by reading the files.
     - M
     - The cell is 27 sites wide, the gap between taps in the first and
       last rows of the routed block. The datasheet gives the count and the
       reason (section 2.7).
     - ``signoff run`` routed on the test block, which holds C2MOS
       flip-flops in rows of every kind.

The reviewer's runs also showed these parts to hold.

1. A CLK ramp of 1.5 ns and one of 2.5 ns (1.5 ns from 20 to 80 %) gave no
   race through both latches. D moved in 50 ps steps from 0.7 ns before to
   0.3 ns after CLK at 50 %, and the last change captured came 0.35 to
   0.55 ns before the edge at ss and 0.25 to 0.35 ns before it at tt. D
   moved around the falling edge moved Q by at most 3 mV, and two
   flip-flops in a chain shifted correctly with the 2.5 ns ramp at both
   corners.
2. Charge sharing left no upset. D toggled every 0.5 ns while the master was
   closed, after 2 ns at the opposite level, which leaves the inner stack
   nodes at the wrong rail. Every edge was correct, and Q moved by at most
   12 mV (tt, 0.1 ns ramp).
3. With the clock stopped high and low for 1 ms, each bit, and D equal and
   opposite to it, Q, M1, M2, S1 and S2 ended at their rails. The largest
   supply power at the end was 0.744 nW at ss and 0.069 nW at tt, against
   1.0 nW.
4. CLK to Q was 0.816 ns at ss and 0.572 ns at tt, against 1.00 ns and
   0.65 ns, and with 30 % more wiring on every net 0.892 ns and 0.624 ns.

The reviewer's decks and runs were kept in the build folder and are not
part of the project. The bench ``flop_hold`` repeats case 3 on the extracted
netlist under ``signoff run``, and the characteriser's setup and hold
searches repeat case 1 at their table points.

7. Review of the TSPC flip-flop
===============================

The circuit of tuvex__dff_tspc_1 (``netlists/tuvex__dff_tspc_1.cdl``) and
its sizing were reviewed by a reviewer who had only the requirements, the
plan and the circuit. The review started on a draft with the third stage's
PMOS in series and the QB keeper at L 2, which read 1.026 ns of CLK to Q at
tt (``draft/bench_tt_025C_3v30``). The circuit was changed and committed
with its layout while the review ran, and the figures below are from the
committed circuit of 30 transistors. The reviewer had no extracted
netlist. It built its own from the CDL with junctions of W x 0.285 um
(perimeter 2 x 0.285 um + W), 1.5 fF of wiring on each internal net
including the stack nodes, 2 fF on CLKB and 0.7, 0.6 and 0.4 fF on CLK, D
and Q. The cases were run with the kit's combined model library, 10 fF on
Q, a gmin of 1e-15 S and a 2 ps step, at tt, 25 C, 3.3 V and at ss, 100 C,
3.0 V. The holds of 1 ms and longer used gear integration. Severity S is
serious, M is minor and L is a note that needs no change to the circuit.
The failing cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 34 4 27 30

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - T1
     - CLK to Q reads 0.620 ns at tt against 0.65 ns in the project's
       bench (``bench_tt_025C_3v30``) and 0.872 ns at ss. With 30 % more
       wiring on all nets it reads 0.649 ns at tt
       (``bench_wire130_tt_025C_3v30``), and with 40 % more 0.659 ns
       (``bench_wire140_tt_025C_3v30``). The keepers take 0.18 ns of it,
       because without them the core reads 0.440 ns rising and 0.431 ns
       falling (``var_bare_tt``). The same margin bounds the keepers. At
       the capture of a 0 after a 1, MNK0 pulls the floating X from
       3.30 V to 2.26 V while Y is still high (``seq_r0p1_tt``), and with
       MNK0 at L 1 (1.58 times its current) CLK to Q reads 0.654 ns
       (``keep_kx0_l1p0_tt``). MNK4 at L 0.5 (1.69 times) reads the same
       (``keep_kqn_l0p5_tt``).
     - M
     - proposed: Remove MPK0 and MPK1 (T2). CLK to Q then reads 0.585 ns
       at tt and 0.822 ns at ss (``bench_var_nokx1_tt_025C_3v30``,
       ``bench_var_nokx1_ss_100C_3v00``), and 0.623 ns at tt with 40 %
       more wiring (``bench_var_nokx1_wire140_tt_025C_3v30``). MNK0 stays
       at L 2 and MNK4 at L 1 or longer, and the release takes CLK to Q
       from the extracted netlist.
     - MPK0 and MPK1 were removed (T2), MNK0 stays at L 2, and MNK4 and
       MPK4 went from L 1 to L 1.3, which fits the same 36 sites. On the
       extracted netlist the bench ``flop_tspc`` under ``signoff run``
       reads 0.647 ns at tt and 0.909 ns at ss (datasheet section 2.8),
       and the rows tspc_clk_to_q_tt and tspc_clk_to_q_ss hold it.
   * - T2
     - MPK0 and MPK1 conduct only while CLKI and Y are both low. X is then
       driven high by MP2 and MP3 when D is low, and pulled low by MN2 and
       MN3 when D is high, which these two fight until Y is precharged.
       They hold nothing and cost the setup of a D rise 0.155 ns at tt and
       0.235 ns at ss (0.855 ns against 0.700 ns in ``setup1_m855ps_tt``
       and ``setup1_m700ps_var_nokx1_tt``, 1.240 ns against 1.005 ns in
       ``setup1_m1240ps_ss`` and ``setup1_m1005ps_var_nokx1_ss``). Without
       them CLK to Q is 0.035 ns shorter at tt and the clock energy 6.3 fJ
       lower (185.1 fJ against 191.4 fJ), as Y and CLKI each lose a gate.
       At 9.6 times their current at tt and 7.8 times at ss they stop the
       write of a 1 (``keep_kx1_w1p68_tt``, ``keep_kx1_w1p26_ss``).
     - M
     - proposed: Remove MPK0 and MPK1. Without them each state held its
       bit for 1 ms at both corners with the same supply power
       (``retain_nokx1_tt``, ``retain_nokx1_ss``), and the write sequence
       passed at both corners (``var_nokx1_tt``, ``var_nokx1_ss``).
     - Removed from the CDL and the drawing, whose X keeper columns now
       hold an NMOS only. The rows hold_tspc_level and hold_tspc_power of
       the bench ``flop_hold`` and the state checks of ``flop_tspc`` hold
       every state at both corners, and the characteriser's setup tables
       give the setup of a D rise (datasheet section 4.3).
   * - T3
     - With CLK stopped high, D low and the bit 0, nothing holds X high.
       It falls from 3.00 V to 2.27 V in 1 ms at ss (``retain_ss``), 24 %
       of the supply from its level, and to 0.01 V in 10 ms. At tt it is at
       2.95 V after 10 ms and 0.004 V after 100 ms (``retain_1s_tt``,
       ``retain_1s_ss``). Q, Y and QB stay at their rails for 1 s at both
       corners, and the supply power stays within 1 %. When the clock
       resumes after 10 ms at ss, Y rises to 0.42 V and QB falls by 26 mV
       before X is pulled up again (``resume_ss``).
     - L
     - proposed: No change to the circuit. The flip-flop model already
       leaves X out of this state, and the datasheet should say that X
       holds nothing there, so that a hold waveform is not read as a lost
       bit.
     - The datasheet says so (sections 2.8 and 4.6), and
       ``test_phased_net_leaves_out_the_state_where_nothing_keeps_it``
       holds the flip-flop model to it.

Each keeper was made stronger in steps, first by shortening its long
device to 1.5, 1, 0.75 and 0.5 um (0.75 and 0.5 um for the QB keepers),
then by widening both of its devices at L 0.5 to 0.84, 1.26, 1.68, 2.52,
3.36 and 5.04 um. At each step a write sequence of twelve edges was run
with a 0.1 ns clock ramp (``keep_<keeper>_<step>_<corner>``, where the
keepers of the table below are kx0, kx1, ky0, ky1, kqn and kqp in turn). It writes a 1 after a 0 and a 0 after
a 1 with D moving while CLK is low, moves D to the opposite level and
pulses it while CLK is high with each bit, pulses D while CLK is low, and
holds D static. The current of a step is that of the keeper's stack with
its gates on and the held node at half the supply, as a multiple of the
drawn keeper's (``strength_tt``, ``strength_ss``). The following table
gives the first step at which CLK to Q passes its limit and the first at
which a write fails. The X low keeper fails the capture of a 0, the Y low
and QB high keepers the capture of a 1, and the others the write that they
fight.

=======  ==============  ================  =================  =============  ==============
keeper   devices         current, tt / ss  CLK to Q over      write fails,   write fails,
                         (uA)              its limit          tt             ss
=======  ==============  ================  =================  =============  ==============
X low    MNK0 L 2, MNK1  38.2 / 21.1       L 1, 1.58 x, tt    L 0.5, 2.34 x  L 0.5, 2.49 x
X high   MPK0 L 2, MPK1  12.3 / 7.5        not before a fail  W 1.68, 9.6 x  W 1.26, 7.8 x
Y low    MNK2 L 2, MNK3  38.2 / 21.1       not before a fail  W 0.84, 4.5 x  W 0.84, 5.0 x
Y high   MPK2 L 2, MPK3  12.3 / 7.5        W 0.84, 4.8 x, tt  W 1.68, 9.6 x  W 1.68, 10.4 x
QB low   MNK4 L 1        84.5 / 47.4       L 0.5, 1.69 x, tt  W 1.68, 6.4 x  W 1.68, 7.8 x
QB high  MPK4 L 1        30.8 / 19.1       W 0.84, 3.7 x, tt  W 1.26, 5.5 x  W 1.26, 5.9 x
=======  ==============  ================  =================  =============  ==============

The reviewer's runs also showed these parts to hold.

1. Every write worked with the drawn keepers. The write sequence gave each
   edge correctly at both corners with a 0.1 ns and a 2.5 ns clock ramp
   (1.5 ns from 20 to 80 %, ``seq_r2p5_ss``), and Q moved by at most
   33 mV while it held. With the 2.5 ns ramp CLK to Q from CLK at 50 % was
   0.666 ns at tt and 1.023 ns at ss. The local clock turns that ramp into
   CLKI edges of 0.27 ns to 0.39 ns from 10 to 90 %, so the clocked stages
   overlap only briefly. The sequence also passed at sf and fs,
   100 C, 3.0 V (``seq_r0p1_sf``, ``seq_r0p1_fs``).
2. Charge sharing left no upset. D toggled every 0.5 ns in either clock
   phase with each bit, ending at either level, and all edges were correct
   at both corners and both ramps (``burst_r0p1_tt`` and the others), with
   Q moving by at most 37 mV. X rising at the falling edge with the bit 1
   pulls Y down to 2.83 V at ss through EN, and D rising while CLK is high
   with the bit 0 lifts Y by at most 57 mV through EP. With the bit 0, a D
   pulse while CLK is low precharges Y, and if D is low again at the edge,
   Y and QB discharge together. QB then falls to 2.50 V at tt and 2.34 V at
   ss, and Q moves by 24 mV even with 1 fF on Q (``race_r0p083_q1f_tt``).
   D moved in 0.1 ns steps from 1 ns before to 1 ns after the falling edge
   moved Q by at most 3 mV at both ramps (``fall1_p400ps_tt`` and the
   others).
3. With a 0.05 ns clock slew the last D rise captured came 0.855 ns before
   the edge at tt and 1.240 ns at ss, and the last D fall 0.295 ns and
   0.410 ns before it (``setup0_m295ps_tt``, ``setup0_m410ps_ss``). A D
   rise leaves a 0 in place from 0.360 ns after the edge at tt and
   0.500 ns at ss (``hold0_p360ps_tt``, ``hold0_p500ps_ss``), and with the
   1.5 ns slew from 0.410 ns and 0.655 ns (``hold0_p410ps_slow_tt``,
   ``hold0_p655ps_slow_ss``). A D fall as early as 0.200 ns before the edge
   at tt and 0.285 ns at ss still leaves the 1 captured
   (``hold1_m200ps_tt``, ``hold1_m285ps_ss``). At the hold limit of a D
   rise CLK to Q stretches to 1.033 ns at tt and 1.708 ns at ss. The
   searches were refined to 5 ps, and in each the side that works was in one
   piece. Three flip-flops in a shift chain shifted a pattern of 18 bits
   correctly at both slews and corners (``chain_r0p083_tt`` and the
   others). An inner Q rises 0.512 ns after CLK at tt and 0.728 ns at ss,
   which leaves 0.15 ns and 0.23 ns over the hold of a D rise before clock
   skew, at either slew.
4. With the clock stopped high and low, each bit, and D equal and opposite
   to it, Q, Y and QB ended at their rails after 1 ms and after 1 s
   (``retain_tt``, ``retain_ss``, ``retain_1s_tt``, ``retain_1s_ss``), and
   X did in all states but the one of T3. The largest supply power at the
   end was 0.713 nW at ss (D low, CLK low, bit 1) and 0.056 nW at tt,
   against 1.0 nW.
5. The shortest CLK pulse that writes, in 50 ps steps with a 0.05 ns slew,
   is 0.20 ns high at tt and 0.30 ns at ss. Low it is 0.65 ns and 0.90 ns
   for a 0 and 0.90 ns and 1.25 ns for a 1 with D set while CLK is high
   (``pulse_low1_1250ps_ss``), because Y must be precharged while CLK is
   low.
6. The CLK pin reads 2.15 fF at tt and 2.12 fF at ss, the clock energy
   191.4 fJ and 156.5 fJ, and the leakage 0.056 nW and 0.713 nW, against
   2.5 fF, 220 fJ and 1.0 nW. With 30 % more wiring the pin reads 2.36 fF
   and the energy 205.6 fJ at tt, and with 40 % more 2.43 fF and 210.3 fJ.

Not run were the extracted netlist, any fast or cold corner, mismatch and
loads on Q other than 10 fF (and 1 fF in the one case above). The keeper
steps were run with the 0.1 ns ramp only, the pulse widths with the
0.05 ns slew only, and sf and fs with the write sequence only. The
reviewer's decks and runs were kept in the build folder and are not part
of the project.

After the review the X high keeper was removed and the QB keeper drawn at
L 1.3 um, as the fixes of T1 and T2 give. The other cases were not run again on that
circuit outside the project's own benches and the characteriser, whose
setup, hold and pulse searches repeat cases 3 and 5 at their table points
and whose bench ``flop_hold`` repeats case 4 on the extracted netlist.
