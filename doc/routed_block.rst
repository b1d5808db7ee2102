=============
Routed block
=============

1. Platform
===========

The library is placed and routed by OpenROAD-flow-scripts with a platform of
its own in ``flow/platform/``. ``make block`` runs the flow from where it is
installed, with ``PLATFORM_DIR`` set to that folder and ``WORK_HOME`` set to
``build/block``, and fails when a file under ``$FLOW_HOME`` is newer than the
stamp taken before the flow started.

The technology LEF ``lef/tuvex_tech.lef`` is written by
``tuvex.views.techlef`` from the rule table. It holds the site
``tuvex_site`` (0.48 by 4.07 um), the N-well and P-well layers that carry
VPB and VNB, li1 to met5 with their widths, spacings, wide-metal spacings
and areas, the cut layers with their enclosures, and one fixed via and one
generated via rule for each cut. The routing grid is given in the following
table. Each layer's first track lies half a pitch from the origin, and
``make_tracks.tcl`` reads the pitches from the technology LEF, so the grid
has one source.

=======  ============  ==========  ==========  ==============================
layer    direction     pitch (um)  width (um)  spacing (um), over 3 um wide
=======  ============  ==========  ==========  ==============================
li1      vertical      0.48        0.17        0.17
met1     horizontal    0.37        0.14        0.14, 0.28
met2     vertical      0.48        0.14        0.14, 0.28
met3     horizontal    0.74        0.30        0.30, 0.40
met4     vertical      0.96        0.30        0.30, 0.40
met5     horizontal    3.33        1.60        1.60
=======  ============  ==========  ==========  ==============================

Li1 carries the cells' pins only, and the router starts on met1. The power
grid has met1 follow-pins on the 0.48 um rails, met4 straps 1.6 um wide
every 26.88 um and met5 straps 1.6 um wide every 26.64 um.

``tapcell.tcl`` places tuvex__tap_1 at both ends of every row and, with a
distance of 14.4 um, every 14.4 um in the first and last rows and every
28.8 um in the other rows, staggered by 14.4 um from row to row. Tapcell
rounds its pitch down to whole tap widths of 1.44 um, so the distance is a
multiple of it. Every diffusion is then within 14.4 um of a tap contact in
its own row and within 7.2 um of one in the well band that it shares with
the next row, inside the 15 um of LU.2 and LU.3. The gaps between taps are
27 sites in the first and last rows and 57 sites in the others. The TG and
C2MOS flip-flops (27 sites) fit between taps in every row. The TSPC
flip-flop (tuvex__dff_tspc_1, 36 sites) fits only in the rows between the
first and the last, and detailed placement keeps it there. Fitting it in
the first and last rows would need a distance of 18.72 um. The taps of the
other rows would then be 37.44 um apart, and only the staggered taps of the
next row would keep the diffusions in between within 15 um.

Fill cells close every gap, the widest first. ``setRC.tcl`` takes the wire
resistance and the capacitance to the substrate at minimum width from the
nominal extraction values of Magic's technology file sky130A. It has no
coupling term, so the flow's wire delays are estimates.

The flow is timed at ss, 100 C, 3.0 V with ``lib/tuvex__ss_100C_3v00.lib``
alone. Synthesis ties constants with tuvex__tie_1, the resizer buffers with
tuvex__buf_1, and clock tree synthesis uses tuvex__clkbuf_1.

2. Test block
=============

``flow/block/tuvex_block.v`` is structural Verilog. Eight transmission-gate
flip-flops form a shift register, with a buffer and two inverters between
each pair. Four C2MOS flip-flops form a second shift register with the same
stages, and its first stage takes the output ``q`` of the TG register, so
the block holds paths from a TG to a C2MOS flip-flop and from C2MOS to
C2MOS. Three TSPC flip-flops form a third shift register in the same way,
and its first stage takes the output ``q_c2mos`` of the C2MOS register, so
the block holds paths from a C2MOS to a TSPC flip-flop and from TSPC to
TSPC. Two more TG flip-flops load the HI and LO outputs of one tie cell.
The clock period is 10 ns. The ports are given in the following table.

=========  =========  ==================================================
port       direction  use
=========  =========  ==================================================
clk        input      clock of every flip-flop
d          input      data into the TG shift register
q          output     last TG flip-flop, ``d`` delayed by 8 cycles
q_c2mos    output     last C2MOS flip-flop, ``d`` delayed by 12 cycles
q_tspc     output     last TSPC flip-flop, ``d`` delayed by 15 cycles
q_hi       output     flip-flop loading the tie cell's HI
q_lo       output     flip-flop loading the tie cell's LO
=========  =========  ==================================================

Before the floorplan, ``dont_touch.tcl`` joins the supply pins and marks
every structural instance dont_touch except the flip-flops. Without it the
flow's buffer removal deletes structural buffers (design review DR6). Global
connection skips the pins of a dont_touch instance, so the pins are joined
first. Clock tree synthesis must move the flip-flops' CLK pins onto the
tree, so the flip-flops are made dont_use instead, which keeps the resizer
from exchanging one for another of the same function, such as a TG flip-flop
for a C2MOS one (design review RB3). The flow applies DONT_USE_CELLS from
global placement on, and the same script applies it before the floorplan's
timing repair. The script and DONT_USE_CELLS both name the flip-flops by
the pattern ``tuvex__dff_*``, which takes in the TSPC flip-flop too. After
the flow, ``tuvex.proof.block`` fails when an instance of ``tuvex_block.v``
is missing from the final DEF or has another cell.

The block is floorplanned at a core utilization of 55 % with a placement
density of 0.70, as ``flow/block/config.mk`` sets them.

3. Results
==========

The figures below are from ``taskset -c 0,1 make block`` on this machine,
on the working tree of the change that added the TSPC register, and the
cell counts and die size are what ``tuvex.proof.block`` printed from
``6_final.def``. The die is 55.790 by 55.790 um, with a core of 47.04 by
44.77 um in 11 rows of 98 sites (2106.0 um2). The placed cells other than
fill take 1594.1 um2, 76 % of the core, and 1353.8 um2 (64 %) without the
taps. The cells of the block are counted in the following table.

==================  =====  ==============================================
cell                count  placed by
==================  =====  ==============================================
tuvex__dff_tg_1     10     the Verilog
tuvex__dff_c2mos_1  4      the Verilog
tuvex__dff_tspc_1   3      the Verilog
tuvex__buf_1        20     the Verilog (14) and port buffering (6)
tuvex__inv_1        28     the Verilog
tuvex__tie_1        1      the Verilog
tuvex__clkbuf_1     4      clock tree synthesis
tuvex__tap_1        41     tapcell.tcl (22 end caps, 19 taps)
tuvex__fill_8       16     filler placement
tuvex__fill_4       9      filler placement
tuvex__fill_2       34     filler placement
tuvex__fill_1       30     filler placement
==================  =====  ==============================================

Clock tree synthesis builds the tree from three clock buffers and adds a
fourth (``clkload0``) as a dummy load on one branch, which drives nothing.
The TSPC flip-flops were placed in rows 1, 2 and 4, counted from 0, and
none in the first or last row.

The detailed router ended with no violation, with 712 um of wire and 274
vias. The timing at ss is given in the following table. The worst slacks
are the flow's, and the worst path from flip-flop to flip-flop was reported
by OpenROAD from ``6_final.odb`` with the flow's parasitics, estimated from
global routing, which give the same worst slacks.

==========================  ==========  ============  ============
check                       slack (ns)  start         end
==========================  ==========  ============  ============
setup, worst                5.76        tspc_ff2      output q_tspc
setup, worst flop to flop   6.95        c2mos_ff3     tspc_ff0
hold, worst                 0.78        tspc_ff0      tspc_ff1
==========================  ==========  ============  ============

On the worst setup path the flip-flop's CLK to Q is 1.02 ns (Q falling) at
a 0.55 ns clock slew. The Liberty of the TSPC flip-flop at ss gives it a
setup time of 1.60 ns and a hold time of 0.61 ns on these paths, which set
the worst flop-to-flop and hold slacks.

These figures are from the TSPC cell as it was drawn then, with a PMOS
keeper on X that the design review (section 7, T2) later had removed. The
cell drawn since has the same frame and pins, and ``taskset -c 2,3,4,5
make block`` with it on the working tree of commit a4fa377 kept all 60
structural instances, with a worst setup slack of 5.83 ns and a worst hold
slack of 0.84 ns (tspc_ff0 to tspc_ff1) at ss, and no hold violation.
``signoff run signoff/tuvex.toml`` passed routed, 15 of 15 items, on that
block.

The flow took 61 s under ``taskset -c 0,1`` on two cores in each of two
runs, which wrote the same final DEF, while other work ran ngspice on cores
6 and 7. The budget is 10 min on two cores. In the CI run of commit 53975a0
on a clean clone under ``taskset -c 0,1``, with no other job on those
cores, ``make block`` took 46 s for the block with the C2MOS register. The
block before the C2MOS register took 42 s under ``taskset -c 0,1`` and 45 s
on eight cores. CI prints the time of ``make block`` on each run.

3.1 Core utilization
--------------------

The block before the C2MOS register (32 structural instances, 10 TG
flip-flops) was run with the committed platform and only
``CORE_UTILIZATION`` and ``PLACE_DENSITY`` changed, each run in a folder of
its own under ``/tmp`` on one core with seed 1. Those runs are given in the
following table. They were not repeated for the blocks with the C2MOS and
TSPC registers. The present block's floorplan at 55 % has 11 rows of 98
sites. A run routes when the flow ends with an empty ``5_route_drc.rpt``.

===========  =======  ==========  ===============================================
utilization  density  rows        result
===========  =======  ==========  ===============================================
50           0.70     9 x 76      routes, also at densities 0.80 and 0.90
56 to 59     0.70     8 x 72 to   routes
                      8 x 70
60           0.70     8 x 69      routes, also at densities 0.80 and 0.90
61 to 64     0.70     8 x 69 to   routes
                      8 x 67
65           0.70     7 x 66      DPL-0036 in clock tree synthesis, tg_ff0 and
                                  tg_ff1 unplaced
65           0.80     7 x 66      the same, tg_ff2 and tg_ff3 unplaced
65           0.90     7 x 66      the same, tg_ff4 unplaced
70 to 80     0.70     7 x 64 to   DPL-0036 in detailed placement, one to three
                      7 x 60      flip-flops unplaced
===========  =======  ==========  ===============================================

For that block the highest utilization that routes is 64 %, and the first
that fails is 65 %, where the floorplan drops to 7 rows. A flip-flop needs a
free run of 27 sites between two taps. In the 65 % run at density 0.70 the
free sites left by clock tree synthesis added up to 54, the width of the two
flip-flops, but global placement had spread the small cells over the gaps,
so the longest free run in any gap was 16 sites, and detailed placement did
not open a longer one.

4. Sign-off
===========

``taskset -c 0,1 signoff run signoff/tuvex.toml --only routed`` judged the
final odb and GDS of the run of section 3 and passed 15 of 15 items in 9 s.
Each of the twelve row cells is used as now drawn, the TSPC flip-flop
among them. Magic's full rules (LU.2 and LU.3 among them) and the kit's
KLayout deck report no violation, and LVS matched 616 devices. The run
ended SIGNOFF PARTIAL, because ``--only`` leaves the other checks out. The
runs of section 3.1 were not judged by ``signoff``, which does not check the
block's timing, antennas or density, and neither does the project.
