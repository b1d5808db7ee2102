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
the arrays isolated and pair are not filled blocks. Each says so with its
reason, and there the builder asks only for a tap in each row.
``tests/test_arrays.py`` holds a bad list for each of these faults, and a
three-row list whose width (5.76 um) and instance count (11) it checks.

``python -m tuvex.proof.array_lists`` writes every list but pair's, which is
not generated:

- The order of cells in the long arrays is a de Bruijn sequence of the
  eight variants (tap, inverter, tie and flip-flop, each as drawn and
  mirrored), so that 65 places hold all 64 ordered pairs.
- Wherever the contacts of two taps in a row would be 30 um or more apart,
  so that a point in between would be 15 um from both, a column of taps
  goes in. The column before it is placed again after it, so that no pair
  is lost.

A filled block here means rows with no gap and a tap at both ends. The
tap-stub arrays start each row 1 to 4 sites right or left of the row below,
so their ends are ragged. Every cell drawn so far is a multiple of three sites
wide, and the fill cells that could square them off are not drawn yet. The
pending row of ``tuvex__fill_1`` says so.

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
     - 264
     - 345.60
   * - catecorner
     - the sequence in row 0, and in rows 1 and 2 with each variant turned
       once and twice into another of its width (tap to inverter to tie to
       tap, flip-flop to its mirror image). Column edges line up, so that
       two taps meet at a corner with logic cells in the other two quarters
     - 3
     - 279
     - 352.80
   * - isolated
     - a staircase of rows of three cells (a variant, a tap, a variant),
       each row ending where the next one starts, so that every ordered pair
       of variants meets only at a corner, with no cell in the other two
       quarters
     - 129
     - 387
     - 1294.56
   * - pair
     - two inverters that meet only at a corner across VPWR, and two across
       VGND, with no cell in the other two quarters (DR1)
     - 3
     - 6
     - 5.76
   * - tapstub_0 to tapstub_4, tapstub_minus_1 to tapstub_minus_4
     - tap, inverter, tie and tap in each row, each row K sites right of the
       row below (K = -4 to 4)
     - 3
     - 12
     - 5.76 + 0.96 abs(K)
   * - beside
     - every non-tap variant between taps in one row, so that no cell meets
       another at a corner
     - 1
     - 13
     - 41.76

3. Junctions
============

A side-by-side junction is keyed by the row's orientation and by the two
cells with their mirror. A catecorner junction is keyed by the rail and by
the lower and the upper cell as they meet lower left to upper right. One
that meets the other way is counted as its mirror image, which the rules
judge alike. A tap over a tap is keyed by the rail and by the upper tap's
offset in sites.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - kind
     - junctions
     - distinct pairs
   * - side by side in N rows, abutted
     - 174
     - 64 of 64
   * - side by side in FS rows, abutted
     - 87
     - 64 of 64
   * - side by side in N rows, catecorner
     - 184
     - 64 of 64
   * - side by side in FS rows, catecorner
     - 92
     - 64 of 64
   * - catecorner across VPWR, catecorner
     - 184
     - 64 of 64
   * - catecorner across VGND, catecorner
     - 184
     - 64 of 64
   * - catecorner across VPWR and across VGND, abutted
     - 174 each
     - 64 of 64 each
   * - catecorner with nothing around, across VPWR, isolated
     - 64
     - 64 of 64
   * - catecorner with nothing around, across VGND, isolated
     - 64
     - 64 of 64
   * - catecorner with nothing around, across each rail, pair
     - 1 each
     - 1 each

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
     - 14 across VPWR, 16 across VGND
     - none
   * - isolated
     - 4 across each rail
     - none
     - none
   * - tapstub_3, tapstub_minus_3
     - 2 across each rail
     - none
     - none

Tap over tap, per offset of the upper tap in sites, is given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - offset
     - across VPWR
     - across VGND
   * - -4
     - 2 (tapstub_minus_4)
     - 2 (tapstub_minus_4)
   * - -3
     - 2 (tapstub_minus_3), 5 (abutted), 11 (catecorner)
     - 2 (tapstub_minus_3), 5 (abutted), 12 (catecorner)
   * - -2
     - 2 (tapstub_minus_2)
     - 2 (tapstub_minus_2)
   * - -1
     - 2 (tapstub_minus_1)
     - 2 (tapstub_minus_1)
   * - 0
     - 2 (tapstub_0), 29 (abutted), 15 (catecorner)
     - 2 (tapstub_0), 29 (abutted), 15 (catecorner)
   * - 1
     - 2 (tapstub_1)
     - 2 (tapstub_1)
   * - 2
     - 2 (tapstub_2)
     - 2 (tapstub_2)
   * - 3
     - 2 (tapstub_3), 5 (abutted), 11 (catecorner), 4 (isolated)
     - 2 (tapstub_3), 5 (abutted), 12 (catecorner), 4 (isolated)
   * - 4
     - 2 (tapstub_4)
     - 2 (tapstub_4)

4. Sign-off
===========

``signoff/arrays.toml`` (kind analog, kit sky130) lists the 14 arrays as
cells, with their CDL as schematics and VGND and VPWR declared joined,
because rows that share no rail are not connected inside an array. Each
array has a [[spec]] row that holds its width, the bounding box, to the span
of its cells in the placement list plus the 0.19 um of N-well and HVI past
both side edges. ``tests/test_arrays.py`` holds those limits to the lists.
CI runs the configuration whole.

``signoff run signoff/arrays.toml``, run whole on 2026-12-19 on the tree that
this report is committed with, ended SIGNOFF OPEN:

- drc: 14 of 14 arrays with no violation in the kit's KLayout deck and in
  Magic's full rules. Density and antenna rules were not run.
- lvs: 14 of 14 arrays match their instance lists, from 6 devices in pair
  to 1,920 in isolated.
- spec: the 14 width rows pass. The item ``run`` fails, because the analog
  kind asks for a row that a bench measures and the arrays have no
  electrical figure to bench. It stands in ``signoff/pending`` as a 'tool:'
  row.
- faults: the planted catecorner gap was caught (section 5).

5. The planted catecorner gap
=============================

``tests/faults/tap_catecorner_gap.patch`` is a deliberate test bug. It draws
the tap cell's implant islands out to its side edges and to the rail line,
and stops the tap's NSDM and PSDM at the rail, as the SRAM's tap stubs in
the OpenRAM thread were. Its [[fault]] entry in ``signoff/arrays.toml``
rebuilds the arrays with ``make arrays`` and must fail
``drc:tuvex_array_catecorner``. In the run of section 4 it did, with 16
nsdm.1 markers.

The patch was also applied to a separate copy of the tree, where the arrays
were rebuilt and judged with ``signoff run ... --only drc``, together with a
probe list of three lone taps over each other across VPWR and VGND. The
probe list is not committed, because its array holds no device and lvs
refuses it. The results are given in the following table. Each failing
array fails nsdm.1 and nsdm.2 across VPWR and psdm.1 and psdm.2 across
VGND, with two markers of each rule for every corner where two taps meet
diagonally with no tap in the other two quarters (section 3).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - array
     - drc
     - markers of each rule
   * - catecorner
     - fails
     - 16
   * - isolated
     - fails
     - 8
   * - tapstub_3, tapstub_minus_3
     - fails
     - 4
   * - abutted, beside, pair, the other tap-stub arrays, lone-tap column
     - passes
     - none

So the gap stays clean for a single tap, for a tap beside any cell
(beside), for a tap over an aligned tap (the column, and tapstub_0), and
for corners where a third or fourth tap fills the other quarters
(abutted). On the same copy, ``signoff run signoff/tuvex.toml --only drc``
passed all four cells, the tap included. ``--only drc,abutment`` also
failed abutment, with the same four rules, because the array of that check
sets cells above and below one another and holds such a corner too.
