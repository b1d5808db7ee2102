========================
Implant continuity proof
========================

The request asks that every cell edge keep the implant continuous, on
flipped, abutted rows and on arrays with cells placed catecorner, with tap
stubs off the rails, and that CI catch a planted catecorner implant gap.
This report says what was placed, how many junctions of each kind the arrays
hold, which sign-off run judged them and what it found.

1. How the arrays are built
===========================

Each array is a placement list in ``tests/cases/arrays/``: rows from the
bottom, and in each row the cells with the x of their left edge and their
DEF orientation. ``python -m tuvex.proof.arrays`` (``make arrays``) reads the
lists and writes from each one the array's GDS into ``build/arrays/`` and
its CDL into ``netlists/arrays/``. The GDS places the library's own GDS
from ``build/gds/``. The CDL is the instance list, with the cells' rails
and wells on VGND and VPWR and their other pins left open, and not an
extraction.

The builder stops with a message on a list with an overlap, a gap, an unknown
cell, an x off the 0.48 um site grid, an unknown orientation, a row that mixes
flipped and unflipped cells, two neighbouring rows of the same orientation, a
row of a filled block that does not start and end with a tap, two neighbouring
rows that do not meet, a file name that is not a valid subcircuit name, or a
cell with a point 15 um or more from the contact of the nearest tap of its row
(LU.2 and LU.3 of Magic's rules, in the rule table). Magic measures that reach
from the tap's contact, which sits in the middle of the tap cell. The lists of
the arrays isolated_0 to isolated_5 and pair are not filled blocks. Each says
so with its reason, and there the builder asks only for a tap in each row.
``tests/test_arrays.py`` holds a bad list for each of these faults, and a
three-row list whose width (5.76 um) and instance count (11) it checks.

``python -m tuvex.proof.array_lists`` writes every list but pair's, which is
not generated:

- The order of cells in the long arrays is a de Bruijn sequence of 20
  variants, so that 401 places hold all 400 ordered pairs. The variants
  are the tap, inverter, tie, TG flip-flop, buffer, clock buffer, C2MOS
  flip-flop and TSPC flip-flop, each as drawn and mirrored, and the four
  fill cells as drawn.
- A fill cell's drawn layers equal its mirror image, and only its pins and
  labels move, so a mirrored fill would repeat every pair. The fills are
  placed as drawn, and a junction keys a fill as unmirrored whichever way
  it meets. ``tests/test_arrays.py`` compares each fill's drawing layers
  with their mirror image.
- Wherever the contacts of two taps in a row would be 30 um or more apart,
  so that a point in between would be 15 um from both, a column of taps
  goes in. The column before it is placed again after it, so that the pair
  that the taps would split is kept. In the spaced array a column is a ``tuvex__fill_1`` and the cell
  after it, and both are placed again.
- Two columns that are too long to share one stretch between taps keep the
  column of taps between them, and their pair is not placed side by side,
  nor one site apart in the spaced array. These are the TSPC flip-flop (36
  sites) beside the TG or C2MOS flip-flop (27 sites) or beside another
  TSPC, in either order and either flip, 20 of the 400 ordered pairs. Their
  tap contacts would be 31.68 um apart (36.00 um for two TSPC flip-flops),
  so the point where the cells meet would lie 15.84 um (18.00 um) from
  both. No row that keeps its cells within reach of its own taps can hold
  these pairs. That is the rule that the builder checks, and the one that
  ``tapcell.tcl`` gives the routed block.

A filled block here means rows with no gap and a tap at both ends. In the
tap-stub arrays every row spans the same width, with a tap at both ends, and
fill cells between those taps and the stub square the block off.

2. What was placed
==================

The figures below are printed by ``make arrays`` on the placement lists as
committed. Rows alternate N and FS from the bottom, so row 0 meets row 1
across VPWR and row 1 meets row 2 across VGND.

.. list-table::
   :header-rows: 1
   :widths: 16 44 8 10 12

   * - array
     - placed
     - rows
     - cells
     - width (um)
   * - abutted
     - the de Bruijn sequence in all three rows, the middle one flipped
     - 3
     - 1782
     - 2756.16
   * - catecorner
     - the sequence in row 0, and in rows 1 and 2 with each variant turned
       once and twice into another of its width (tap to inverter to tie to
       tap, buffer to clock buffer and back, TG flip-flop to C2MOS flip-flop
       and back, the TSPC flip-flop and each fill to itself, as no other
       cell has its width). Column edges line up, so that two taps meet at a
       corner with logic cells in the other two quarters
     - 3
     - 1857
     - 2792.16
   * - spaced
     - the de Bruijn sequence with a ``tuvex__fill_1`` ahead of every
       variant, in all three rows, the middle one flipped, so that every
       ordered pair stands one site apart with the fill between
     - 3
     - 3369
     - 3147.84
   * - isolated_0 to isolated_5
     - six staircases of rows of three cells (a variant, a tap, a variant),
       each row ending where the next one starts, so that an ordered pair of
       variants meets only at a corner, with no cell in the other two
       quarters. Each staircase holds 54 of the 324 ordered pairs of the 18
       variants other than the TSPC flip-flop, and every pair is in exactly
       one of them
     - 109 each
     - 327 each
     - 1087.20 each
   * - pair
     - two inverters that meet only at a corner across VPWR, and two across
       VGND, with no cell in the other two quarters (DR1)
     - 3
     - 6
     - 5.76
   * - tapstub_0 to tapstub_4, tapstub_minus_1 to tapstub_minus_4
     - a stub of tap, inverter, tie and tap in each row, K sites right of
       the stub below (K = -4 to 4), with a tap at both row ends and fill
       between them and the stub (none at K = 0), so that all rows span the
       same width
     - 3
     - 18 (K = 0), 26 (K = 3 and -3), 22 (other K)
     - 8.64 + 0.96 abs(K)
   * - beside
     - every non-tap variant between taps in one row, so that no cell meets
       another at a corner
     - 1
     - 37
     - 136.32

The spaced array is kept apart from the abutted one, so that every pair
that two taps reach still abuts directly in abutted, and a failure of drc
or lvs names which of the two placements broke. The fill widths come from
``tuvex__fill_8``, ``_4``, ``_2`` and ``_1``, the widest first. In the
isolated staircases a fill also stands at a row end, with a neighbour on
one side only.

The isolated staircases leave the TSPC flip-flop out. A cell that meets
another only at a corner stands at an open row end, with its row's one tap
on the other side, and the far edge of the TSPC flip-flop would lie 18.00
um from that tap's contact. The builder refuses it there (LU.2 and LU.3),
which a test in ``tests/test_arrays.py`` checks. The 18 other variants are
those that the arrays held before the TSPC flip-flop was added, in the same
order, so the six staircases are placed as before and only the comments of
their lists changed.

The ordered pairs (lower, upper) of the isolated staircases are shared out
by the places of the two variants in the order tap, inverter, tie, TG
flip-flop, buffer, clock buffer and C2MOS flip-flop, each as drawn and then
mirrored, and then ``tuvex__fill_1``, ``_2``, ``_4`` and ``_8``. Counted
from 0, the pair goes to isolated_N where N is the sum of the two places
modulo 6. Every variant is then the lower cell of 3 pairs and the upper
cell of 3 in each staircase, so the six have one width. Each pair adds two
rows, one for the corner across VPWR and one for the corner across VGND,
and a tap starts the first row and ends the last. ``tests/test_arrays.py``
checks that the six staircases together hold every ordered pair across
each rail exactly once, each meeting only at a corner with the other two
quarters empty.

The count of staircases must divide the 18 variants that they hold. Six
were chosen over three when the C2MOS flip-flop was added, because three
staircases of 2170.08 um (217 rows each) would have been the widest arrays,
and the widest array sets the width of the bounding box of the drc check's
flat layout (section 4). The rows of either choice add up to nearly the
same height (654 or 651). The spaced array, at 3147.84 um, now sets that
width, so three staircases would no longer widen the box. They would take
about 190 um off its height of 3981 um, three rows and the gaps between
three arrays, which is about 5 %. Six were kept, so the staircases are
placed as in the earlier runs. Three staircases were not built or run.
Earlier, one staircase of the 256 pairs of 16 variants was 513 rows high
and 4028.64 um wide, and its width set that bounding box.

3. Junctions
============

A side-by-side junction is keyed by the row's orientation and by the two
cells with their mirror. A catecorner junction is keyed by the rail and by
the lower and the upper cell as they meet lower left to upper right. One
that meets the other way is counted as its mirror image, which the rules
judge alike. A tap over a tap is keyed by the rail and by the upper tap's
offset in sites. ``make arrays`` prints these counts. The places in the
spaced array where ``tuvex__fill_1`` stands between two cells are counted
from its list as ``tests/test_arrays.py`` counts them. The junctions of
each kind are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - kind
     - junctions
     - distinct pairs
   * - side by side in N rows, abutted
     - 1186
     - 380 of 400
   * - side by side in FS rows, abutted
     - 593
     - 380 of 400
   * - side by side in N rows, catecorner
     - 1236
     - 380 of 400
   * - side by side in FS rows, catecorner
     - 618
     - 380 of 400
   * - one site apart with ``tuvex__fill_1`` between, N rows, spaced
     - 1046
     - 380 of 400
   * - one site apart with ``tuvex__fill_1`` between, FS rows, spaced
     - 523
     - 380 of 400
   * - catecorner across VPWR, catecorner
     - 1236
     - 380 of 400
   * - catecorner across VGND, catecorner
     - 1236
     - 380 of 400
   * - catecorner across VPWR and across VGND, abutted
     - 1186 each
     - 380 of 400 each
   * - catecorner with nothing around, across VPWR, isolated_0 to
       isolated_5
     - 54 in each
     - 324 of 324, each in exactly one staircase
   * - catecorner with nothing around, across VGND, isolated_0 to
       isolated_5
     - 54 in each
     - 324 of 324, each in exactly one staircase
   * - catecorner with nothing around, across each rail, pair
     - 1 each
     - 1 each

The 20 ordered pairs missing from the long arrays are the pairs of section
1 that no row can hold between its taps. In the catecorner array the taps
between their cells stand in all three rows, so each of these cells meets
a tap at that corner. The staircases hold the 324 ordered pairs of the 18
variants other than the TSPC flip-flop, which no array places at a corner
with nothing around it.

The corners where two taps meet diagonally are counted by how many of the
four quarters around the corner hold a tap, because that decides whether
the planted gap of section 5 shows.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - array
     - 2 taps
     - 3 taps
     - 4 taps
   * - abutted
     - none
     - none
     - 5 across each rail
   * - catecorner
     - 8 across each rail
     - 50 across VPWR, 44 across VGND
     - none
   * - isolated_0, isolated_2
     - 1 across each rail
     - none
     - none
   * - isolated_1
     - 2 across each rail
     - none
     - none
   * - tapstub_3, tapstub_minus_3
     - 2 across each rail
     - 1 across each rail
     - none
   * - tapstub_1, _2, _4, tapstub_minus_1, _2, _4
     - none
     - 1 across each rail
     - none
   * - tapstub_0
     - none
     - none
     - 2 across each rail

Tap over tap, per offset of the upper tap in sites, is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - offset
     - across VPWR
     - across VGND
   * - -4
     - 2 (abutted), 5 (spaced), 1 (tapstub_1), 1 (tapstub_minus_1),
       2 (tapstub_minus_4)
     - the same as across VPWR
   * - -3
     - 5 (abutted), 29 (catecorner), 2 (tapstub_0), 1 (tapstub_1 to
       tapstub_4 each), 2 (tapstub_minus_3)
     - 5 (abutted), 26 (catecorner), 2 (tapstub_0), 1 (tapstub_1 to
       tapstub_4 each), 2 (tapstub_minus_3)
   * - -2
     - 2 (tapstub_minus_2)
     - 2 (tapstub_minus_2)
   * - -1
     - 2 (tapstub_minus_1)
     - 2 (tapstub_minus_1)
   * - 0
     - 148 (abutted), 120 (catecorner), 162 (spaced), 4 (tapstub_0), 2
       (each other tap-stub array)
     - the same as across VPWR
   * - 1
     - 2 (tapstub_1)
     - 2 (tapstub_1)
   * - 2
     - 2 (tapstub_2)
     - 2 (tapstub_2)
   * - 3
     - 5 (abutted), 29 (catecorner), 1 (isolated_0), 2 (isolated_1),
       1 (isolated_2), 2 (tapstub_0), 2 (tapstub_3), 1 (tapstub_minus_1 to
       tapstub_minus_4 each)
     - 5 (abutted), 26 (catecorner), 1 (isolated_0), 2 (isolated_1),
       1 (isolated_2), 2 (tapstub_0), 2 (tapstub_3), 1 (tapstub_minus_1 to
       tapstub_minus_4 each)
   * - 4
     - 2 (abutted), 2 (isolated_2), 2 (isolated_3), 5 (spaced),
       1 (tapstub_1), 2 (tapstub_4), 1 (tapstub_minus_1)
     - the same as across VPWR

The taps at the row ends of the tap-stub arrays stand over each other at an
offset of 0, and some stand 3 or 4 sites from a stub's tap, so each tap-stub
array holds offsets other than its own K.

4. Sign-off
===========

``signoff/arrays.toml`` (kind analog, kit sky130) lists the arrays as
cells, with their CDL as schematics and VGND and VPWR declared joined,
because rows that share no rail are not connected inside an array. Each
array has a [[spec]] row that holds its width, the bounding box, to the span
of its cells in the placement list plus the 0.19 um of N-well and HVI past
both side edges. ``tests/test_arrays.py`` holds those limits to the lists.
CI runs the configuration whole.

``taskset -c 0,1 signoff run signoff/arrays.toml`` was run whole on the
working tree of the change that added tuvex__dff_tspc_1 to the arrays, with
the committed configuration and the widths of section 2 in its [[spec]]
rows. It ended SIGNOFF OPEN, with the results of the following list.

- drc: 20 of 20 arrays with no violation in the kit's KLayout deck and in
  Magic's full rules. Density and antenna rules were not run.
- lvs: 20 of 20 arrays match their instance lists, from 6 devices in pair
  to 14,208 in spaced, with 13,440 in abutted, 13,444 in catecorner and
  1,584 in each isolated staircase.
- spec: the 20 width rows pass. The item ``run`` fails, because the analog
  kind asks for a row that a bench measures and the arrays have no
  electrical figure to bench. It stands in ``signoff/pending`` as a 'tool:'
  row, and it is the run's only open item.
- faults: the planted catecorner gap was caught (section 5).

The run took 37 min 33 s on cores 0 and 1. Other jobs ran on the machine
at the same time, among them the characterisation of ``make lib``, and the
cores that they used were not recorded, so the time is not clean. The CI
run of commit 53975a0, with the C2MOS flip-flop and on two cores as well,
took about 18 min (drc 576 s, lvs 406 s, faults 495 s, as
``signoff/pending`` records). The earlier runs took 1 min 13 s for the 14
arrays before the buffers and fills were added, 9 min 29 s for the 15
arrays with a single isolated staircase, 5 min 40 s for the 18 arrays with
four staircases on all 8 cores with 4 jobs (commit 50ae5e9), and 17 min
3 s for the 20 arrays with six staircases on four cores with 4 jobs. The
job count of the first two was not recorded. The times of the checks, as
each run printed them, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - check
     - 14 arrays (s)
     - 15 arrays, one staircase (s)
     - 18 arrays, four staircases (s)
     - 20 arrays, C2MOS, 4 cores (s)
     - 20 arrays, TSPC, 2 cores (s)
   * - lvs
     - 17
     - 65
     - 69
     - 275
     - 848
   * - pex
     - 17
     - 66
     - 70
     - 276
     - 848
   * - drc
     - 34
     - 287
     - 159
     - 541
     - 1200
   * - faults
     - 38
     - 280
     - 180
     - 480
     - 1050
   * - whole run
     - 73
     - 569
     - 340
     - 1023
     - 2253

The drc check places all arrays in one flat layout, stacked, and Magic's
full-rule DRC takes most of its time. That time grows with the bounding box
of the layout, even where the box is empty. Before the buffers and fills
were added, Magic took 90 s on a flat layout of the 14 arrays other than
the staircase, in a box of 1171 x 435 um, and 223 s on the same layout with
one small shape added to stretch the box to 4029 x 3100 um. That
measurement was not repeated later. The single staircase made the box
4029 x 3103 um, and with four staircases it was 1171 x 3298 um. With six
staircases the spaced array set the width, and the box was 2040 x 3981 um.
With the TSPC flip-flop the spaced array is 3147.84 um wide and the box is
3148 x 3981 um, 1.54 times the area, while the long arrays hold about 1.3
times the cells. In this run Magic took about 1190 s of the drc check's
1200 s, judged by the times at which its command and its log were written.
The faults check runs drc again on the patched copy, which took 1021 s of
its 1050 s, 1013 s of them in Magic.

The plan's budget for this run in CI is 3 min on 2 cores. This run is not
within it, because it took 37 min 33 s on two cores, about twice the CI run
of the C2MOS change, and drc and faults took 20 min and 17.5 min of it.

5. The planted catecorner gap
=============================

``tests/faults/tap_catecorner_gap.patch`` is a deliberate test bug. It draws
the tap cell's implant islands out to its side edges and to the rail line,
and stops the tap's NSDM and PSDM at the rail, as the SRAM's tap stubs in
the OpenRAM thread were. Its [[fault]] entry in ``signoff/arrays.toml``
rebuilds the arrays with ``make arrays`` and must fail
``drc:tuvex_array_catecorner``. In the run of section 4 it did, with 16
nsdm.1 markers.

The faults check rebuilds the arrays in a patched copy of the project and
judges every one of them with drc there, and its report gives the result of
each array. The results of the run of section 4 are given in the following
table. Each failing array fails nsdm.1 and nsdm.2 across VPWR and psdm.1
and psdm.2 across VGND, with two markers of each rule for every corner
where two taps meet diagonally with no tap in the other two quarters
(section 3).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - array
     - drc
     - markers of each rule
   * - catecorner
     - fails
     - 16
   * - isolated_1
     - fails
     - 4
   * - isolated_0, isolated_2
     - fails
     - 2
   * - tapstub_3, tapstub_minus_3
     - fails
     - 4
   * - abutted, spaced, beside, pair, isolated_3 to isolated_5, the other
       tap-stub arrays
     - passes
     - none

So the gap stays clean for a tap beside any cell (beside, spaced), for a
tap over an aligned tap, and for corners where a third or fourth tap fills
the other quarters (abutted, and every tap-stub array but tapstub_3 and
tapstub_minus_3). The arrays isolated_3 to isolated_5 hold no corner of
two taps, because the tap variants stand at places 0 and 1 of the variant
order, so a pair of two taps adds up to 0, 1 or 2.

An earlier run on a patched copy, before the buffers and fills were added,
also judged a probe list of three lone taps over each other across VPWR and
VGND, which passed. The probe list is not committed, because its array
holds no device and lvs refuses it. On that copy ``signoff run
signoff/tuvex.toml --only drc`` passed the four cells of that time, the tap
included, and ``--only drc,abutment`` also failed abutment, with the same
four rules, because the array of that check sets cells above and below one
another and holds such a corner too. Neither was run again for this change.
