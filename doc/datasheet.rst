===============
Tuvex datasheet
===============

1. Row template
===============

Every cell is 4.07 um high and a whole number of 0.48 um sites wide, with
VGND at y = 0 and VPWR at y = 4.07. Rows alternate orientation, so a row
shares VGND with the row below and VPWR with the row above. The implants,
the N-well and the HVI marker are drawn past the cell box, as the kit's
cells draw them, so that cells stay clean side by side, across a shared rail
and catecorner in any flip. The implant continuity proof shows this
on arrays of every cell, which ``signoff run signoff/arrays.toml`` judges.

The rule table ``rules/sky130_hv.toml`` holds thirteen chosen numbers, four
of them the pitches of met2 to met5. The loader ``tuvex/rules.py`` derives
every other edge from them and the rules, and refuses a table that breaks a
rule. The derived frame is given in the
following table (um, from the cell's lower left corner, W is the cell width).

=============================  ============  ============  ==================
feature                        y from        y to          x
=============================  ============  ============  ==================
VGND rail, met1                -0.24         0.24          0 to W
VGND rail, li1                 -0.085        0.085         0 to W
HVI                            -0.42         4.49          -0.19 to W+0.19
NSDM band                      -0.19         2.15          0 to W
PSDM island, tap cell          0.19          0.62          0.38 to W-0.38
P+ tap stub, tap cell          0.315         0.495         0.505 to W-0.505
HVNTM band                     0.685         1.905         0 to W
NMOS window                    0.87          1.72          0.15 to W-0.15
poly contact row               2.015         2.185         any
NPC over the contact row       1.915         2.285         0 to W
N-well                         2.15          4.49          -0.19 to W+0.19
PSDM band                      2.15          4.26          0 to W
PMOS window                    2.48          3.74          0.15 to W-0.15
NSDM island, tap cell          3.45          3.88          0.38 to W-0.38
N+ tap stub, tap cell          3.575         3.755         0.505 to W-0.505
VPWR rail, li1                 3.985         4.155         0 to W
VPWR rail, met1                3.83          4.31          0 to W
=============================  ============  ============  ==================

Met1 tracks run at y = 0.185 + 0.37k (k = 0 to 10). Tracks 0 and 10 lie
under the rails. The technology LEF ``lef/tuvex_tech.lef``, written from the
same table, carries this grid and the metal rules for the router
(``doc/routed_block.rst``, section 1). Signal pins are on li1, and each pin holds a whole mcon at
a site centre on at least two tracks, so that the router has two access
points. Drawn device layers keep half a spacing from the side edges:
diffusion 0.15, poly 0.105, licon and li1 0.085, met1 0.07.

The NMOS window ends 0.43 um below the N-well (hvdifftap.18 of the periphery
rules), not at the 0.34 um of the low-voltage rule. Neither the kit's
KLayout deck nor Magic's rules check the thick-oxide value, so the loader
holds it, together with hvdifftap.20 (P+ tap to an HV N-well, 0.43 um),
hvntm.5 and hvntm.6a (HVNTM to P+ diffusion and to P+ tap, 0.185 um).

2. Cells
========

Ports follow the kit's names. VPB is the N-well and VNB the substrate,
labelled on 64/5 and 64/59 as in the kit's cells. Every transistor has
L = 0.5 um.

2.1 tuvex__inv_1
----------------

Y = !A, three sites (1.44 um). Its ports are given in the following table.

======  =========  ===================================
port    direction  description
======  =========  ===================================
A       input      li1, over met1 tracks 5 and 6
Y       output     li1, over met1 tracks 3 to 9
VPWR    inout      met1 rail
VGND    inout      met1 rail
VPB     inout      N-well
VNB     inout      substrate
======  =========  ===================================

The NMOS is 0.75 um wide and the PMOS fills the PMOS window at 1.26 um.

2.2 tuvex__tap_1
----------------

Ties the N-well to VPWR and the substrate to VGND, three sites. Its only
ports are VPWR and VGND, as for the kit's tapvpwrvgnd cell. Each tap is a
0.43 by 0.18 um stub off its rail (0.077 um2, above the 0.07011 um2 tap
area), inside an implant island that keeps 0.38 um from both side edges and
0.19 um from the rail line. Islands of tap cells in rows that share a rail
are then at least 0.38 um apart at any offset. Blocks place a tap at both
ends of every row and, between them, every 14.4 um in the first and last
rows and every 28.8 um in the others, because a logic cell is clean in
Magic's full rules (nwell.4, LU.2, LU.3) only between taps.

2.3 tuvex__tie_1
----------------

HI = 1 and LO = 0, three sites. The PMOS drives HI from VPWR with its gate
on LO, and the NMOS drives LO from VGND with its gate on HI, so neither
output is tied straight to a rail. Both devices are 0.42 um wide. Its ports
are given in the following table.

======  =========  ===================================
port    direction  description
======  =========  ===================================
HI      output     li1, left column, met1 tracks 4 to 9
LO      output     li1, right column, met1 tracks 3 to 5
VPWR    inout      met1 rail
VGND    inout      met1 rail
VPB     inout      N-well
VNB     inout      substrate
======  =========  ===================================

The cross-coupled pair has a second state, HI low and LO high, in which
both devices are off. Only leakage leaves it. The off NMOS discharges LO,
which opens the PMOS, and the pair snaps over once HI rises. The bench
``benches/tie/startup.sp`` runs on the extracted netlist at both corners.
It ramps the supply from 0 V in 1 us with every node at 0 V, and starts a
second copy in the wrong state with the supply steady. Its figures with HI
and LO unloaded, from ``signoff sim signoff/tuvex.toml tie_startup``, are
given in the following table.

=========================================  ===========  ===========  ========
figure                                     tt, 25 C     ss, 100 C    limit
=========================================  ===========  ===========  ========
HI at 90 % and LO at 10 %, 1 us ramp (us)  0.900        0.900        1.0
recovery from the wrong state (us)         190.5        13.3         1000
hand figure of the recovery (us)           231.8        14.7
=========================================  ===========  ===========  ========

The power-up limit is the end of the ramp, so the outputs stand at their
levels when the supply does. The recovery limit assumes that a block holds
its reset for at least 1 ms after the supply is up, so that reset is
released with the tie levels right even after the cell came up in the
wrong state. Every load on LO lengthens the recovery, so the 1 ms reset is
shown for an unloaded cell at the two corners only. The bench stops at
2 ms, and a cell still in the wrong state then reads 2000 us, which fails
the row.

The hand figure is computed by ``tuvex/study/tie_recovery.py`` from leakages
and capacitances that the same deck reads with the cell forced into the wrong
state: the leakage of LO and HI with 0 V and 0.1 V of gate drive, and the
capacitance of LO, of HI and between them at 1 MHz. LO falls at the off NMOS's
leakage over its capacitance. The coupling pulls HI below ground by 0.29 of
that fall, which slows the NMOS, and the pair snaps once the PMOS has lifted
HI by one NMOS swing (0.061 V per e-fold at tt). The LO drop this takes is the
PMOS swing times the log of the ratio of the two leakages, about 0.3 V.
``tests/test_tie_recovery.py`` holds the bench within a factor of 1.4 of the
hand figure at both corners, on the logs of the run above.

Supply ramps of 1 ns to 1 ms, run once with the ramp of the deck edited,
also powered up right at both corners. The cell is slower to leave the
wrong state when cold. At -40 C with the tt models, outside the
configuration's corners, the bench reads 2000 us (``signoff sim
signoff/tuvex.toml tie_startup --corner tt_025C_3v30 --at temp=-40``), and
the hand figure is about 80 ms. The fast corner at -40 C, which is listed
in ``signoff/pending``, will judge the row there.

2.4 tuvex__dff_tg_1
-------------------

Q takes the value of D at the rising edge of CLK. The cell is 27 sites
(12.96 um) wide and holds 26 transistors. Its ports are given in the
following table.

======  =========  ===================================
port    direction  description
======  =========  ===================================
D       input      li1, left edge, met1 tracks 5 and 6
CLK     input      li1, met1 tracks 5 to 7
Q       output     li1, right edge, met1 tracks 3 to 9
VPWR    inout      met1 rail
VGND    inout      met1 rail
VPB     inout      N-well
VNB     inout      substrate
======  =========  ===================================

Two local inverters make CLKB and CLKI from CLK. An input inverter drives
DB, the inverse of D. The master latch is open while CLK is low: a
transmission gate (NMOS on CLKB, PMOS on CLKI) passes DB to M1, an
inverter drives M2 from M1, and a feedback inverter with a second
transmission gate closes the loop while CLK is high. The slave latch is the
same with the clocks exchanged, from M2 through S1 to S2. The output
inverter drives Q from S2 in two fingers. The device widths are given in the
following table. Every device has L = 0.5 um.

========================  ===========  ===========  =================
stage                     NMOS (um)    PMOS (um)    gate
========================  ===========  ===========  =================
first clock inverter      0.42         0.42         CLK
second clock inverter     0.42         0.84         CLKB
input inverter            0.42         0.42         D
four transmission gates   0.42         0.42         CLKB, CLKI
master forward inverter   0.84         1.26         M1
slave forward inverter    0.84         1.26         S1
two feedback inverters    0.42         0.42         M2, S2
output inverter, each     0.63         1.26         S2
of two fingers
========================  ===========  ===========  =================

The devices sit on four diffusion strips, from left to right: the input
inverter, the clock inverters, both latches, and the output inverter. The
two transmission gates of each latch are a crossed pair. One clock passes
from the NMOS of one gate to the PMOS of the other through a poly Z under
the column between them, and the other clock has a contact under its NMOS
and one above the Z. Gate poly between the diffusions is drawn at contact
width (0.27 um). Internal met1 runs on tracks 2, 3, 4, 6, 7 and 9 and is an
obstruction in the LEF.

The sizes follow from four limits of the specification. The first clock
inverter sets the CLK pin capacitance, and a wider NMOS in it took the pin
over 2.5 fF in exploratory runs on a first draft of the layout, so it stays
at the minimum. The second clock inverter's PMOS drives CLKI high, which
opens the slave and closes the slave's feedback gate. It is 0.84 um wide,
because a wider PMOS brought the clock energy close to the 220 fJ limit in
those runs. The forward inverters and the output inverter
switch only when D or Q changes, so they cost no clock energy with D
static, and they are widened instead to the limits of the diffusion
windows. The output drives
10 fF and was the slowest stage, so it has two fingers. The NMOS widths of
the data path are limited by leakage, which is set by the width of off
NMOS with the full supply across them. With 0.63 um per output finger the
largest state leaks 0.926 nW at ss against 1.0 nW.

Wiring on CLKB and CLKI is about half of the clock energy, so the layout
keeps the clock nets short. The crossed pairs save one met1 run of CLKB,
the narrow gate poly keeps 0.17 um from the contact columns instead of
0.055 um, and the input inverter sits ahead of the clock inverters so that
the clock runs start next to the latches.

The specification's figures of the flip-flop are measured by the bench
``flop_tg`` (``python3 -m tuvex.study.flop tuvex__dff_tg_1``), which
``signoff run`` runs at both corners on the netlist that ``signoff extract``
writes, with the kit's combined model library. The clock has a 0.1 ns ramp
and a 10 ns period, Q drives 10 fF, and D moves at mid-cycle, with the
clock's fall. The figures are defined in the following table.

======================  =====================================================
figure                  definition
======================  =====================================================
clk_to_q_ns             CLK rise at 50 % to Q at 50 %, the larger of Q rising
                        and Q falling, with D toggling
clk_cap_ff              charge into CLK from 1 ns before an edge to 4 ns
                        after it, over the supply, mean of both edges, the
                        larger of D low and D high
clk_energy_fj           energy from VPWR and VPB over one cycle plus VDD times
                        the charge into CLK on its rising edge, less leakage,
                        mean of D low and D high
clk_energy_active_fj    the same with D toggling every cycle
leakage_nw              the largest static power of the eight states of D,
                        CLK and the stored bit
======================  =====================================================

Each leakage state is written by a 100 ns transient and held as an
operating point seeded from its end, as in the characteriser (section 4.1).
The bench stops with an error when Q or a storage net of any state is more
than 10 % of the supply from the level of the state, and when Q does not
hold or toggle as D asks in the other runs. The figures of a whole
``signoff run signoff/tuvex.toml`` on the working tree of the change that
added the bench are given in the following table, beside the Liberty
figures of the same corner (section 4.3). CLK to Q is read from the Liberty
tables at the bench's clock slew of 0.06 ns (20 to 80 % of the ramp) and
10 fF.

=====================================  ========  ========  ========  ========  ==========
figure                                 tt bench  tt lib    ss bench  ss lib    limit
=====================================  ========  ========  ========  ========  ==========
CLK to Q, Q rising (ns)                0.594     0.593     0.851     0.849
CLK to Q, Q falling (ns)               0.606     0.604     0.868     0.865
clk_to_q_ns                            0.606     0.604     0.868     0.865     0.65, 1.00
clk_cap_ff                             2.346     2.35      2.310     2.31      2.5
clk_energy_fj                          202.7               166.5               220
clk_energy_active_fj                   501.8               410.4
leakage_nw                             0.082     0.082     0.926     0.926     1.0
=====================================  ========  ========  ========  ========  ==========

All five rows of the specification are met at both corners. The two goals
of the library at tt are not met. clk_energy_fj is 202.7 fJ against the
goal of 60 fJ, and clk_cap_ff is 2.346 fF against 1.5 fF. Both are stretch
rows, which ``signoff`` prints as missed and which gate nothing. The
Liberty file holds no figure of the same definition as the clock energy,
because its CLK internal power leaves out the charge that the pin draws. In
both files the largest leakage state is CLK&!D&Q, with the stored bit
opposite to D, and the bench reads the same state. With D toggling, Q
charges and discharges its 10 fF every cycle, and the cell's own data path
switches, so clk_energy_active_fj is about 2.5 times clk_energy_fj.

The sizing decks of ``benches/sizing/`` gave the same figures, within
0.1 %, in the run that their README records, which was not repeated for
this table. Those decks were also run on the
kit's older model library (section 3) as
``LIBRARY=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice bash
benches/sizing/run.sh``. At ss, 100 C they gave CLK to Q of 0.994 ns, a
clock energy of 166.2 fJ and a largest static power of 0.402 nW. CLK to Q
at ss is about 15 % longer there, 6 ps under the 1.00 ns limit, and the
largest static power is less than half. The limits are judged on the
combined library and stand. A user who simulates the cell on the older
library should expect CLK to Q at ss right at the limit.

2.5 tuvex__buf_1 and tuvex__clkbuf_1
------------------------------------

X = A through two inverters, five sites (2.40 um) and four transistors each.
Both cells come from one drawing script and differ only in their device
widths. Their ports are given in the following table.

======  =========  ===================================
port    direction  description
======  =========  ===================================
A       input      li1, over met1 tracks 5 and 6
X       output     li1, right edge, met1 tracks 3 to 9
VPWR    inout      met1 rail
VGND    inout      met1 rail
VPB     inout      N-well
VNB     inout      substrate
======  =========  ===================================

Each diffusion strip holds the input stage on the left and the output stage
on the right, with the rail contacts between them shared. The inner net N1
runs on met1 track 4 from the first stage's drains to the second stage's
gate contact, under the A pin's tracks, and is an obstruction in the LEF.
The plan's estimate of four sites does not hold, because three contact
columns and two 0.5 um gates take 1.85 um of diffusion, and with the 0.15 um
side clearances that needs 2.15 um. The device widths are given in the
following table.

============================  ===========  ===========  ===========  ===========
stage                         buf_1 NMOS   buf_1 PMOS   clkbuf_1     clkbuf_1
                              (um)         (um)         NMOS (um)    PMOS (um)
============================  ===========  ===========  ===========  ===========
input stage, gate A           0.42         0.42         0.42         1.26
output stage, gate N1         0.75         1.26         0.52         1.26
============================  ===========  ===========  ===========  ===========

The buffer's output stage is the inverter's, and its input stage is the
smallest device pair. Its X falls later than it rises, by 143 ps at 0.4 ns
and 15 fF at tt.

The clock buffer balances each stage on its own. Both PMOS fill the PMOS
window, and the NMOS are narrowed until a stage pulls up as fast as it pulls
down, so that rise and fall stay close over the whole table and not only at
one point. A design that balanced the two paths against each other instead
(input stage 0.42 and 0.63 um, output stage 0.80 and 1.26 um) was drawn
first. It met the skew limits at 0.1 ns and 20 fF as well, but a trial
characterisation of that layout alone (``python -m tuvex.characterise``,
output not kept) read rise and fall up to 312 ps apart at tt and 240 ps at
ss, at 1.5 ns input slew. The balanced stages cost 0.9 fF more on A. The largest difference between
cell_rise and cell_fall over the 5 by 5 tables is 80 ps at tt and 37 ps at
ss, both at 1.5 ns input slew.

The bench ``benches/clkbuf/skew.sp`` drives A with straight 0.1 ns ramps
from rail to rail and loads X with 20 fF, on the extracted netlist. It
writes the waveforms, and ``python3 -m tuvex.study.skew`` reads the delays
from A at 50 % to X at 50 % of the supply and prints their difference,
skew_ps. Its figures from ``signoff sim signoff/tuvex.toml clkbuf`` and the
same point interpolated in the Liberty tables (20 to 80 % input slew of
0.06 ns, 0.020 pF) are given in the following table.

=================================  ===========  ===========  ========
figure                             tt, 25 C     ss, 100 C    limit
=================================  ===========  ===========  ========
rise delay, bench (ps)             317.98       437.79
fall delay, bench (ps)             315.21       434.63
skew, bench (ps)                   2.77         3.17         15, 25
rise delay, Liberty (ps)           318.10       438.00
fall delay, Liberty (ps)           315.05       434.59
rise minus fall, Liberty (ps)      3.05         3.42
=================================  ===========  ===========  ========

``tests/test_clkbuf.py`` runs the same deck with ngspice at both corners and
holds each delay within 1 % of the table and rise minus fall within 2 ps.
The signed difference is compared, because the absolute skew cannot tell a
swapped cell_rise and cell_fall apart.

2.6 Fill cells
--------------

tuvex__fill_1, _2, _4 and _8 are the frame alone: rails, N-well, HVI,
HVNTM and implant bands, 1, 2, 4 and 8 sites wide, with no device. Their
ports are VPWR, VGND, VPB and VNB, and their LEF class is CORE SPACER. The
HVNTM band of tuvex__fill_1 is 0.48 um wide, under the 0.70 um of hvntm.1,
so the cell is clean only beside another cell whose band continues it.
``signoff`` judges every row cell between taps. The fill
cells have no logic and no arcs, and the configuration lists each with that
reason. Liberty holds their area and supply pins, and a leakage of zero.

2.7 tuvex__dff_c2mos_1
----------------------

Q takes the value of D at the rising edge of CLK. The cell is 27 sites
(12.96 um) wide, as wide as tuvex__dff_tg_1, and holds 28 transistors. Its
ports are given in the following table.

======  =========  ===================================
port    direction  description
======  =========  ===================================
CLK     input      li1, left edge, met1 tracks 6 and 7
D       input      li1, met1 tracks 6 and 7
Q       output     li1, right edge, met1 tracks 4 to 7
VPWR    inout      met1 rail
VGND    inout      met1 rail
VPB     inout      N-well
VNB     inout      substrate
======  =========  ===================================

Both latches are made of clocked inverters. Two local inverters make CLKB
and CLKI from CLK, and an input inverter drives DB from D. While CLK is low
a clocked inverter (NMOS stack on CLKB, PMOS stack on CLKI) drives M1 from
DB, an inverter drives M2 from M1, and a clocked feedback inverter from M2
holds M1 while CLK is high. The slave is the same with the clocks
exchanged: a clocked inverter drives S1 from M1 while CLK is high, and an
inverter and a clocked feedback inverter through S2 hold S1 while CLK is
low. The output inverter drives Q from S1. In every stack the clocked
device sits next to the latch node and the data device next to the rail.
Each latch is fed by a clocked inverter straight from the one before it, so
while both local clocks are low only pull-ups conduct in both latches, and
while both are high only pull-downs, and a change of D cannot pass both in
one edge. The storage nets and their levels are given to the characteriser
and the benches as M1 and S1 (the stored bit) and M2 and S2 (its
inverse).

The plan counted 20 transistors and 22 to 24 sites. Static latches need a
clocked feedback inverter and a forward inverter each, and the input
inverter sets the polarity so that Q is one inverter from S1, which keeps a
stage out of CLK to Q. The device widths are given in the following table.
Every device has L = 0.5 um.

=========================  ===========  ===========  ===========================
stage                      NMOS (um)    PMOS (um)    gates
=========================  ===========  ===========  ===========================
first clock inverter       0.42         0.42         CLK
second clock inverter      0.42         0.84         CLKB
input inverter             0.42         0.42         D
master input stack         0.42         0.42         DB, then CLKB (N), CLKI (P)
master forward inverter    0.42         0.42         M1
master feedback stack      0.42         0.42         M2, then CLKI (N), CLKB (P)
slave input stack          0.84         0.84         M1, then CLKI (N), CLKB (P)
slave forward inverter     0.42         0.42         S1
slave feedback stack       0.42         0.42         S2, then CLKB (N), CLKI (P)
output inverter            0.84         1.26         S1
=========================  ===========  ===========  ===========================

The devices sit on three diffusion strips: the clock inverters at the left
edge, the input inverter and both latches, and the master forward
inverter with the output inverter about one rail. Within a stack the data
and clocked devices share their diffusion with no contact between them, so
their gates stand 0.21 um apart (poly.2). The two clocked devices about
each latch node are a crossed pair, as in tuvex__dff_tg_1. Where the slave
stack's NMOS is 0.84 um wide, the pair's middle poly contact sits 0.12 um
above the usual row to keep poly.2 to the NMOS end cap. The chains are
packed with no gap for site alignment, and each pin is widened on li1
until it holds an mcon on a site centre. The devices then fill 12.59 um of
the 12.96 um. With the gaps for site alignment that tuvex__dff_tg_1 uses,
the cell needed 28 sites, and with the clock inverters between the latches
29, more than the 27 sites between taps in the first and last rows of the
routed block. Internal met1 runs on tracks 1, 2,
3, 5, 6, 7, 8 and 9 and is an obstruction in the LEF.

The sizes were chosen at schematic level with wiring estimated from the
extraction of tuvex__dff_tg_1, and checked on extractions of drafts of the
layout. The first clock inverter is at the minimum, as in tuvex__dff_tg_1,
for the CLK pin. CLK to Q at ss is set by the slave input stack, which
pulls S1 after CLKI rises (Q rising) or after CLKB falls (Q falling), and
by the output stage. An output of one finger (0.84 and 1.26 um) loads S1
less than two, and was faster at 10 fF in those runs. The slave input
stack is 0.84 um on both sides. Its PMOS at 0.63 um saved 2.4 fJ of clock
energy and slowed Q falling at ss from 0.809 ns to 0.931 ns on a draft. The
other clocked devices are at the minimum, because clock energy is the
tightest limit. Wiring is about half of it, and the draft's bench read
113.9 fJ at tt with every extracted capacitor left out. The reasons for
the clock inverter's width and the clock tracks are in the design review
(C1).

The figures of the bench ``flop_c2mos`` (``python3 -m tuvex.study.flop
tuvex__dff_c2mos_1``), defined as for ``flop_tg`` in section 2.4, are
given in the following table beside the Liberty figures of the same
corner, read as in section 2.4 at 0.06 ns and 10 fF. They come from
``signoff run signoff/tuvex.toml`` on the working tree of the change that
added the cell, with the kit's combined model library.

=====================================  ========  ========  ========  ========  ==========
figure                                 tt bench  tt lib    ss bench  ss lib    limit
=====================================  ========  ========  ========  ========  ==========
CLK to Q, Q rising (ns)                0.593     0.590     0.846     0.841
CLK to Q, Q falling (ns)               0.559     0.555     0.803     0.798
clk_to_q_ns                            0.593     0.590     0.846     0.841     0.65, 1.00
clk_cap_ff                             2.361     2.36      2.325     2.32      2.5
clk_energy_fj                          217.6               178.9               220
clk_energy_active_fj                   473.4               388.6
leakage_nw                             0.069     0.069     0.742     0.742     1.0
=====================================  ========  ========  ========  ========  ==========

All five rows of the specification are met at both corners, and the two
goals at tt are missed, as for tuvex__dff_tg_1. The clock energy is 1.1 %
under its limit, the tightest margin of the cell, and CLK to Q at tt is
8.8 % under. The largest leakage state is CLK&!D&Q in both the bench and
the Liberty files, with the stored bit opposite to D. Against
tuvex__dff_tg_1 the cell is 0.013 ns faster at tt and 0.022 ns at ss,
costs 14.9 fJ more clock energy at tt, and leaks 20 % less at ss. Its setup
is longer, because D passes the input inverter and a stack of two devices,
and its Q slews are longer, because its output has one finger (section
4.3).

2.8 tuvex__dff_tspc_1
---------------------

Q takes the value of D at the rising edge of CLK. The cell is 36 sites
(17.28 um) wide and holds 28 transistors, of which 8 are keepers. Its
ports are given in the following table.

======  =========  ===================================
port    direction  description
======  =========  ===================================
CLK     input      li1, left edge, met1 tracks 6 and 7
D       input      li1, met1 tracks 6 and 7
Q       output     li1, right, met1 tracks 4 to 7
VPWR    inout      met1 rail
VGND    inout      met1 rail
VPB     inout      N-well
VNB     inout      substrate
======  =========  ===================================

The core is a positive-edge true single-phase clock flip-flop on one local
clock, CLKI, made from CLK by two inverters (CLKB, then CLKI), so that CLK
sees one inverter. While CLKI is low the first stage drives X to the
inverse of D, through two NMOS on D down and PMOS on D and CLKI up. Y is
precharged only where X is low, through PMOS on CLKI and X, and is pulled
low through NMOS on X and CLKI while CLKI is high. The third stage pulls QB
low through NMOS on Y and CLKI, and up through two PMOS fingers on Y. The
output drives Q from QB in two fingers. Y therefore holds the bit while
CLK is high, and X cannot rise then, because its pull-up needs CLKI low.
With D static Y does not switch, which saves clock energy against a
precharge on every cycle.

The keepers hold the floating nodes with the clock stopped in either
phase. X is held low by NMOS on Y (L = 2 um) and CLKI, for a stored 1 while
CLK is high. Y is held low by NMOS on QB (L = 2 um) and CLKI, and high by
two PMOS on QB (one of L = 2 um). QB is held by an inverter from Q of
L = 1.3 um, because it floats while CLK is low. Nothing holds X high while
CLK is high, because Y is then low and held there by its own keeper. The
storage nets and their levels in each state are given to the
characteriser and the benches as X, Y and QB, with CLKB and CLKI, and X is
left out of the one state (D = 0, CLK = 1, bit 0) in which nothing keeps it.

The plan counted 11 transistors and keepers and 16 to 20 sites. Every
column of the drawing holds one NMOS under one PMOS, which doubles the
first stage's NMOS and the Y keeper's PMOS, and adds the local clock (4)
and the second output finger (2). The columns of the X keeper hold an
NMOS only. The long keeper gates and their series devices take 7.29 um of
the 17.28 um. The device widths are given in the
following table. Every other device has L = 0.5 um.

=========================  ===========  ===========  ================================
stage                      NMOS (um)    PMOS (um)    gates
=========================  ===========  ===========  ================================
first clock inverter       0.42         0.42         CLK
second clock inverter      0.42         1.26         CLKB
first stage                0.42         0.84         D, D (N); D, CLKI (P)
X keeper                   0.42         none         Y (L 2), CLKI
second stage               0.84         0.84         CLKI, X
Y keepers                  0.42         0.42         QB (L 2), CLKI (N); QB, QB (P)
QB keeper                  0.42         0.42         Q (L 1.3)
third stage                0.84         1.26         Y, CLKI (N); Y, Y in parallel (P)
output, two fingers        0.84         0.84         QB
=========================  ===========  ===========  ================================

The devices sit on three diffusion strips: the clock inverters at the left
edge, one strip of the three stages and the keepers, and the output
fingers. Within the middle strip some columns have a different net on the
NMOS and the PMOS side, and a contact on one side only, which the drawing
script handles as a pair of nets per column. Each split gate with CLKI on
its NMOS half sits across a rail column from a CLKI gate and is joined to
it by a poly bar under the NMOS, so that no CLKI contact sits under the
NMOS and CLKI has one met1 run. The first stage's NMOS half takes D by a
bar above the NMOS, and the third stage's PMOS half takes Y by a block of
poly from 0.21 um above its NMOS half up to the PMOS. Internal met1 runs on
tracks 3 to 7 and is an obstruction in the LEF.

The sizes were chosen on extractions of drafts of the layout with the
bench ``flop_tspc``. Q falling at tt sets the size of every stage. The
third stage first pulled QB up through two PMOS in series, and Q fell
1.21 ns after CLK at tt. Two fingers in parallel took that to 0.74 ns and
the second output finger to 0.69 ns. The design review (section 7, T2)
then showed that a PMOS keeper on X, which the drawing had carried beside
the X keeper, held nothing and slowed the cell, and without it Q fell at
0.652 ns. The QB keeper at L = 1.3 um instead of 1 um fights the third
stage less and fits the same 36 sites, which took Q falling to 0.647 ns.
The Y and X keepers stay at L = 2 um, because the Y keeper pulls a
precharged Y low with nothing against it until QB falls. At schematic
level, an earlier form of the circuit with that keeper at L = 1 um stored
a 0 where D was 1. The second stage's PMOS are 0.84 um, because the clock
energy at 1.26 um was 5.5 fJ higher. NMOS are at most 0.84 um, the height
of the NMOS window. A second finger of the second clock inverter gave CLK
to Q of 0.656 ns at tt but 266.9 fJ of clock energy.

The figures of the bench ``flop_tspc`` (``python3 -m tuvex.study.flop
tuvex__dff_tspc_1``), defined as for ``flop_tg`` in section 2.4, are given
in the following table beside the Liberty figures of the same corner, read
as in section 2.4 at 0.06 ns and 10 fF. They come from ``signoff run
signoff/tuvex.toml`` on the working tree of commit a4fa377, with the
kit's combined model library.

=====================================  ========  ========  ========  ========  ==========
figure                                 tt bench  tt lib    ss bench  ss lib    limit
=====================================  ========  ========  ========  ========  ==========
CLK to Q, Q rising (ns)                0.633     0.631     0.899     0.896
CLK to Q, Q falling (ns)               0.647     0.647     0.909     0.913
clk_to_q_ns                            0.647     0.647     0.909     0.913     0.65, 1.00
clk_cap_ff                             2.350     2.35      2.314     2.31      2.5
clk_energy_fj                          203.7               167.5               220
clk_energy_active_fj                   583.4               476.0
leakage_nw                             0.056     0.056     0.707     0.707     1.0
=====================================  ========  ========  ========  ========  ==========

All five rows of the specification are met at both corners, and the two
goals at tt are missed, as for the other flip-flops. CLK to Q at tt is
0.5 % under its limit, the tightest margin of the cell, and the clock
energy is 7.4 % under. The largest leakage state is !CLK&!D&Q in both the
bench and the Liberty files. With D toggling, Y, X and the first stage
switch every cycle, so clk_energy_active_fj is 2.9 times clk_energy_fj,
more than for the other two flip-flops.

What the keepers cost is given in the following table, as the cell with
them against the same extracted netlist with the eight keeper devices and
the wiring on their own series nodes removed, on the same bench at tt. The
figures come from ``python -m tuvex.study.keepers --corner tt_025C_3v30``
on the working tree of commit a4fa377, with the
extraction of that tree. The script finds the keepers as every device
longer than 0.5 um and the device in series with each of them through a
node that nothing else touches, and stops unless it finds exactly eight.
The frame is the same for both, so the area is given in devices and as the
width of the keepers' columns.

=====================================  ============  ==============  ==========
figure                                 with          without         cost
=====================================  ============  ==============  ==========
devices                                28            20              8
width of the keepers' columns (um)     7.29 of 17.28
CLK to Q, Q rising (ns)                0.633         0.518           0.115
CLK to Q, Q falling (ns)               0.647         0.504           0.143
clk_cap_ff                             2.350         2.350           0.000
clk_energy_fj                          203.7         188.5           15.3
largest leakage (nW)                   0.056         0.038           0.018
=====================================  ============  ==============  ==========

The keepers load Y, QB and Q with their long gates, and CLKI with two
gates, which costs most of the CLK to Q. Without them the cell loses its
bit in four of the eight states at the operating point of the leakage
bench (D = 0, CLK = 0, bit 1; D = 0, CLK = 1, bit 1; D = 1, CLK = 0,
bit 0; D = 1, CLK = 1, bit 1), so its leakage figure is the largest of the
states as the operating point left them. The CLK pin sees the first clock
inverter alone, whose load does not change.

3. Simulation conditions
========================

Every figure in this datasheet, in the benches' READMEs and in the design
review comes from ngspice with the kit's combined model library
(``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``), except the
figures of section 2.4 that name the older library. ``signoff`` supplies the
combined library to every bench that it runs, so the project's own figures
and the sign-off agree. The decks include the lines of one corner section,
written out by ``python -m tuvex.spice.corners``, because ``.lib`` on the
combined file makes ngspice parse every section of it at each start.

The kit also ships an older ngspice library for the same devices
(``$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice``). In the run of
section 2.4 on that library, every figure of the flip-flop at tt, 25 C is
within 3 % of the combined library's, and the figures at ss, 100 C differ
as that section gives.

4. Timing and power views
=========================

4.1 Characterisation
--------------------

``make lib`` runs ``signoff extract`` on every cell and then
``python -m tuvex.characterise``, which simulates each cell at each corner of
the locked limits (tt_025C_3v30 and ss_100C_3v00) on the extracted netlist
that ``signoff`` itself simulates, with the kit's combined model library (see
section 3). Each cell and corner has one batch ngspice process for its tables
and leakage states, and the flip-flop has seven more, one for the reference
trials that its searches share and six for its setup, hold and pulse width
searches (section 4.2). Every process has one thread and its own folder
under ``build/characterise/``, and a pool runs one process per core, the
longest first, each once the processes whose results it needs have ended.
Within a process the cell is instantiated once. Every input is a PWL source
whose levels, edge times and ramp are parameters. Where the start seeds of a
transient differ from those of the one before, the parameters, the load and
the seeds are changed with ``alterparam`` and a ``reset``, which rebuilds the
circuit and takes about 0.1 s. Otherwise the points of each source and the
load are set with ``alter``, each written as ngspice's numparam writes an
evaluated expression (``%.15e``), so that both ways give the same doubles
and the same transient. The Liberty files are written into ``build/lib/``
and the Verilog models into ``build/verilog/``. The conditions of every
table are given in the following table.

======================  ===================================================
item                    condition
======================  ===================================================
input                   straight ramp from rail to rail
delay                   input at 50 % to output at 50 % of the supply
slew                    20 % to 80 % of the supply, for inputs and outputs
input slew (index_1)    0.05, 0.15, 0.4, 0.8, 1.5 ns
load (index_2)          1, 5, 15, 30, 60 fF
time step               at most 2 ps
pin capacitance         charge into the pin over one edge, divided by the
                        supply, at 0.05 ns and 1 fF
internal power          energy from VPWR and VPB over the edge's window,
                        less the leakage and, on a rising output, C V^2 of
                        the load
leakage                 static power from VPWR and VPB in each state
cell_leakage_power      the largest state
======================  ===================================================

Each transient of a combinational arc raises the input, waits until the
output has settled, and lowers it again. A window lasts twice the input ramp
plus 4 ns plus 0.1 ns per fF of load. The run stops if the output is more
than 1 % of the supply away from its rail at the end of either window. The
first table point of each arc is run a second time with a step of 0.2 ps,
and the run stops if either output slew differs by more than 1 % from that
reference. In the run of section 4.3 the inverter's slews there were 0.20 %
and 0.12 % from the reference at tt, and 0.12 % and 0.05 % at ss. The
flip-flop's Q slews were within 0.10 % at both corners.

Each leakage state is written by a 100 ns transient. The voltage of every
net of the cell at its end then seeds an operating point (``.nodeset``),
with every source set to its last level, and the power is read there. The
outputs must hold the levels that the cell's function gives, and a
flip-flop's storage nets the levels of its state. No deck holds a bare
``.op``, because on a latch it can land on the metastable point. The tie
cell's transient starts from HI at the supply and LO at ground, because its
other stable state has them the other way round. Every deck sets gmin to
1e-15 S. At ngspice's default of 1e-12 S the conductance across every
junction carries about 3 pA, as much as an off nfet, and the inverter's
largest state at tt reads 22.7 pW instead of 11.8 pW (``signoff run``
arcs, which reads leakage at both values).

The characteriser prints a line as each process ends, in the order they
end, with its count, cell, corner, job (the table deck, or the search and
its edge) and seconds, and for a search the number of trials. A line per
cell and corner then gives the process seconds and the search trials in
all. A failed simulation, a measurement that does not trigger, an output
that holds the wrong level or a search that does not bracket stops ``make
lib`` with a message that names the cell, the corner, the arc and the table
point. Processes already running finish and are printed, the rest do not
start, and nothing is written in place of the Liberty files.

4.2 Flip-flop
-------------

The CLK to Q tables come from two clock pulses per table point. Q starts
low and D high, the first rising edge takes Q high, D falls in the middle of
the low phase, and the second rising edge takes Q low. Each window starts at
a rising edge and lasts as long as a combinational window. The clock's
capacitance and internal power come from clock pulses with D held at Q (low
and high), so Q never moves, and are the larger of the two. Q's internal
power is the energy of its window less the clock pin's rising entry at the
same slew, because a timing tool adds the clock pin's energy on every edge
and Q's on every edge that moves Q. D's come from D pulses with the clock held,
and its internal power is given apart for the clock low (the master follows
D) and high. The transients start the latches from ``.nodeset`` seeds, not
``.ic``, because ngspice also holds ``.ic`` nodes in a later operating point.
Each of the eight leakage states (CLK, D and the stored bit) is written by a
clock edge that stores the bit, after which CLK and D move to their levels.

Setup, hold and minimum pulse width are found by bisection. Each search is a
session of ngspice in pipe mode (``ngspice -p``), which the characteriser
feeds one trial at a time. The conditions are given in the following table.

=======================  ==================================================
item                     condition
=======================  ==================================================
setup                    CLK at 50 % less D at 50 %
hold                     D at 50 % less CLK at 50 %
pulse width              CLK at 50 % to CLK at 50 %, high and low
D slew (index_1)         0.05, 0.4, 1.5 ns
CLK slew (index_2)       0.05, 0.4, 1.5 ns
load on Q                15 fF
works                    Q ends within 10 % of the supply of the stored
                         level, and CLK to Q is at most 1.10 times that of
                         a reference trial with D 3 ns ahead of the clock
                         at D slew 0.05 ns
resolution               5 ps, the value known to work is given
first start              0.2 ns for setup, 0 for hold, 0.4 ns for a pulse,
                         first step 0.32 ns
three-entry start        the previous entry in the row plus the change of
                         the row above between the same two columns, first
                         step 5 ps
hold start               the setup plus hold of the entry above (in the
                         first row of the previous entry) less the entry's
                         own setup, first step 5 ps
other starts             the entry above for the first of a row, else the
                         previous entry or pulse search, first step 40 ps
order                    rows by D slew that snake across the table
=======================  ==================================================

Every trial runs as its reference trial does up to the storing edge. The
transient starts from seeds with the other bit stored, D at the other bit
and CLK low. A first clock pulse at the trial's clock slew, 0.5 ns at the
rail, stores the other bit again, and its fall ends 0.1 ns before the
reference's D edge, which takes D to the bit 3 ns ahead of the storing edge
at 0.05 ns. A setup trial moves that D edge to the setup under trial at the
entry's D slew. A hold trial keeps it and takes D away again at the hold
under trial at the entry's D slew. A high pulse trial adds the fall after
the storing edge, and a low pulse trial starts its low pulse with the first
pulse's fall, whose rise moves earlier where the pulse is too wide for it.
The dynamic nodes of the C2MOS and TSPC cells (the nodes between the series
devices of each clocked inverter, and X and Y) therefore hold the charge
that a clocked cell leaves on them in every trial, and the reference's CLK
to Q is that of the same history.

Each search tries its start, walks away from it in the direction that the
result points, doubling the step, until the result turns, and then halves
that bracket until it is 5 ps wide with a working top and a failing bottom.
A search whose step has reached 1.28 ns without the result turning stops the
run. The start from three entries is taken for the last two entries of the
second and third rows, and it assumes that the effects of the D and clock
slews add. In the setup and hold tables of section 4.3 it equals 54 of
those 96 entries and is within 15 ps of every one. A start that misses
costs trials, not accuracy, because the search still ends with a 5 ps
bracket whose top works and whose bottom fails. Every entry of the runs of section 4.5 equals the
one that the earlier starts found.

One session per flip-flop and corner runs the six reference trials (three
clock slews, Q rising and falling), and every search takes their delays. A
hold search starts after the setup search of the same D edge, from its
table, because setup plus hold, the window in which D must hold still,
changes little with the D slew. In the tables of section 4.3 it changes by
20 ps at most between two D slews at one clock slew for tuvex__dff_tg_1
and 5 ps for tuvex__dff_c2mos_1. For the D rise of tuvex__dff_tspc_1 it
changes by up to 305 ps, so those hold searches take more trials.

A trial other than a reference pauses 4 ps after Q's push-out limit
(``stop when time``). If Q has not crossed by then, the trial fails
whatever follows and ends there. Otherwise it resumes to its end for Q's
level. ngspice lands a point on the pause, so the step before it differs
from that of an unpaused run, and the 4 ps (two steps) keep every crossing
within the limit on the points of an unpaused run. The decision is
therefore the same as without the pause.

The pulse width is the larger of the widths for Q rising and Q falling. A
pulse narrower than its ramp never reaches the rail and counts as failing,
so each pulse search starts at no less than the ramp plus 1 ps. The search
for Q falling starts at the width found for Q rising and ends there if that
width works, because the row takes the larger, as long as the next clock
slew's search starts at its own floor either way. The high pulse at 0.4 ns
and both pulses at 1.5 ns are that floor (0.668 ns and 2.501 ns), as the
kit's own Liberty files give the ramp. The low pulse at 0.4 ns needs more,
for tuvex__dff_tg_1 0.688 ns at tt and 0.920 ns at ss.

The benches ``clocked_hold_tg``, ``clocked_hold_c2mos`` and
``clocked_hold_tspc`` (``python -m tuvex.study.clocked_hold CELL``), which
``signoff`` runs at both corners on the extracted netlist, simulate the
middle hold entry of each D edge again as a clocked flip-flop sees it, with
none of the characteriser's trial code. A first clock pulse (50 % points at
1 ns and 3 ns) stores the other bit, D moves to the bit that the edge at
8 ns must store 4 ns ahead of that edge, and it moves away again at the
hold offset. A second copy of the cell on the same clock, whose D edge lies
4 ns ahead at 0.05 ns with nothing after the edge, gives the reference CLK
to Q in the same transient. Both copies carry 15 fF on Q, and the clock and
D have the entry's slews. The offset starts at the Liberty value and steps
by 5 ps until the result turns, and a trial works as defined above. The
bench prints the distance from the Liberty value to the least offset that
works, in % of 5 % of the entry plus 5 ps, and the rows
``clocked_hold_tg_rise``, ``clocked_hold_tg_fall`` and the like hold it to
100 %. A result that does not turn within 20 steps fails the bench.

ngspice-45 stopped one search with a time step too small at the end of a
trial, where steady 2 ps steps from an edge reached the stop a rounding
error short of it. Every transient therefore stops half a picosecond after a
whole picosecond. Corners of two inputs that lie a rounding error apart can
stop ngspice in the same way, so a D edge whose corner falls within 0.5 ps
of a clock corner is moved 1 ps the way that makes the trial harder (setup
later, hold earlier).

4.3 Figures
-----------

The figures of this section are read from ``lib/tuvex__tt_025C_3v30.lib``
and ``lib/tuvex__ss_100C_3v00.lib`` as ``make lib`` wrote them. The
inverter's figures are given in the following table. Delays and slews are at
0.4 ns input slew and 15 fF, the middle of the tables. Energy is rise plus
fall internal power at the same point.

====================================  ==========  ==========
figure                                tt, 25 C    ss, 100 C
====================================  ==========  ==========
delay A to Y, Y rising (ns)           0.303       0.362
delay A to Y, Y falling (ns)          0.218       0.286
slew of Y rising (ns)                 0.251       0.316
slew of Y falling (ns)                0.205       0.244
internal energy, rise plus fall (fJ)  39.0        27.1
A capacitance (fF)                    3.95        3.87
leakage, A low (pW)                   11.8        156.4
leakage, A high (pW)                  0.033       2.16
====================================  ==========  ==========

The tie cell has no arcs, and no device between its rails is off. Its
static power is within ngspice's resolution of zero, and Liberty holds the
value that the simulation gave (4.6e-8 nW at tt, -4.2e-8 nW at ss). The tap
cell holds no device. It is in both files with its area and supply pins,
and no pin or arc. The fill cells are the same.

The buffers' figures are given in the following table, at the same point as
the inverter's.

====================================  ==========  ==========  ==========  ==========
figure                                buf_1       buf_1       clkbuf_1    clkbuf_1
                                      tt, 25 C    ss, 100 C   tt, 25 C    ss, 100 C
====================================  ==========  ==========  ==========  ==========
delay A to X, X rising (ns)           0.318       0.448       0.341       0.466
delay A to X, X falling (ns)          0.461       0.597       0.355       0.466
slew of X rising (ns)                 0.221       0.301       0.219       0.298
slew of X falling (ns)                0.173       0.246       0.206       0.294
internal energy, rise plus fall (fJ)  96.8        75.5        104.8       79.0
A capacitance (fF)                    2.26        2.22        3.49        3.42
leakage, A low (pW)                   11.8        120.2       11.8        120.2
leakage, A high (pW)                  11.9        158.2       11.3        128.7
====================================  ==========  ==========  ==========  ==========

The flip-flops' figures are given in the following table. Delays, slews
and Q's energy are at 0.4 ns CLK slew and 15 fF, setup and hold at 0.4 ns
on both D and CLK, and energies of the inputs at 0.05 ns.

======================================  ===========  ===========  ===========  ===========
figure                                  dff_tg_1     dff_tg_1     dff_c2mos_1  dff_c2mos_1
                                        tt, 25 C     ss, 100 C    tt, 25 C     ss, 100 C
======================================  ===========  ===========  ===========  ===========
CLK to Q, Q rising (ns)                 0.696        0.981        0.715        1.004
CLK to Q, Q falling (ns)                0.705        0.997        0.681        0.964
slew of Q rising (ns)                   0.127        0.177        0.231        0.320
slew of Q falling (ns)                  0.113        0.160        0.209        0.298
setup, D rising (ns)                    0.160        0.230        0.410        0.660
setup, D falling (ns)                   0.320        0.425        0.415        0.570
hold, D rising (ns)                     -0.135       -0.195       -0.140       -0.235
hold, D falling (ns)                    -0.205       -0.245       -0.375       -0.480
pulse width, CLK high at 0.05 ns (ns)   0.295        0.425        0.330        0.480
pulse width, CLK low at 0.05 ns (ns)    0.570        0.855        0.850        1.280
CLK capacitance (fF)                    2.35         2.31         2.36         2.32
D capacitance (fF)                      2.16         2.12         2.50         2.47
CLK energy, rise plus fall (fJ)         177.8        146.3        196.7        162.1
D energy, CLK low, rise plus fall (fJ)  196.6        162.3        205.1        167.8
Q energy, rise plus fall (fJ)           271.0        219.9        183.6        149.8
largest leakage, CLK&!D&Q (pW)          82.4         925.9        69.1         741.7
smallest leakage (pW)                   47.9         533.7        35.2         406.6
======================================  ===========  ===========  ===========  ===========

The figures of tuvex__dff_tspc_1 at the same points are given in the
following table, from the ``make lib`` of the working tree of commit a4fa377
and, for setup, hold and pulse width, from that of the change that gave
every trial its reference's clocked history (section 4.2).

======================================  ===========  ===========
figure                                  dff_tspc_1   dff_tspc_1
                                        tt, 25 C     ss, 100 C
======================================  ===========  ===========
CLK to Q, Q rising (ns)                 0.719        1.033
CLK to Q, Q falling (ns)                0.713        1.014
slew of Q rising (ns)                   0.257        0.368
slew of Q falling (ns)                  0.113        0.157
setup, D rising (ns)                    1.075        1.500
setup, D falling (ns)                   0.315        0.400
hold, D rising (ns)                     0.365        0.495
hold, D falling (ns)                    -0.100       -0.120
pulse width, CLK high at 0.05 ns (ns)   0.240        0.345
pulse width, CLK low at 0.05 ns (ns)    1.120        1.600
CLK capacitance (fF)                    2.35         2.31
D capacitance (fF)                      3.58         3.52
CLK energy, rise plus fall (fJ)         191.3        157.8
D energy, CLK low, rise plus fall (fJ)  162.1        134.7
Q energy, rise plus fall (fJ)           505.0        403.0
largest leakage, !CLK&!D&Q (pW)         56.2         707.0
smallest leakage, !CLK&!D&!Q (pW)       15.6         195.8
======================================  ===========  ===========

Its setup for D rising is long and its hold for D rising is positive. D
rising pulls X low through two NMOS of 0.42 um in series, and while CLK is
low Y must then be precharged through two PMOS in series before the edge,
which also sets the low pulse width. While CLK is high the first stage's
NMOS still pull X low, so D rising after the edge stops Y from falling
until Y has passed the third stage's threshold. The largest hold of a D
rise in the tables is 0.46 ns at tt and 0.625 ns at ss, and the shortest
CLK to Q 0.547 ns and 0.774 ns, so two of these cells on one clock hold
with 0.087 ns to spare at tt and 0.149 ns at ss before skew. A draft with
the first stage's NMOS clocked by CLKB freezes X before the edge, but it
read 230.4 fJ of clock energy and 1.017 ns of CLK to Q at ss in the bench,
over both limits.

The smallest leakage state of tuvex__dff_tg_1 is !CLK&!D&!Q at tt and
CLK&!D&!Q at ss, and that of tuvex__dff_c2mos_1 is CLK&D&!Q at both
corners. The C2MOS figures come from the ``make lib`` of the change that
added the cell, and its setup, hold and pulse width figures from that of
the change that gave every trial its reference's clocked history, which
left the figures of tuvex__dff_tg_1 in the table as they were.

Hold is negative at every table point of both flip-flops. The largest
leakage state has the stored bit opposite to D, which a table over D and CLK
alone would miss.

The Verilog models are written from the typical file by
``python -m tuvex.views.verilog`` in whole picoseconds, because Yosys keeps a
real specify delay only as a string. Each arc's specify delay is the table
entry at 0.4 ns and 15 fF (for the inverter 303 ps rising and 218 ps
falling, for tuvex__dff_tg_1 696 ps and 705 ps, and for tuvex__dff_c2mos_1
715 ps and 681 ps). A flip-flop's setup and hold for each D edge are the
middle entries of their tables. Because the holds are negative, each D edge
has one ``$setuphold``, which IEEE Std
1364-2005 (Verilog), section 15, allows a negative limit, where ``$hold``
does not.

4.4 Second methods
------------------

The CLK capacitance is compared with the AC admittance of CLK at 1 MHz, with
CLK biased at each rail and D low, by ``tests/test_flop_clk_cap_ac.py``. The
admittance gives 1.814 fF at 0 V and 1.765 fF at 3.3 V (tt), and 1.798 fF and
1.737 fF at ss. Both Liberty edges read 1.31 times the mean of the two rails,
within the test's factor of 1.4. The transient's figure is larger because
CLKB swings against CLK in the middle of the edge, where the small-signal
capacitance peaks at 6.8 fF, and neither rail sees that peak.

One CLK to Q point (0.05 ns, 60 fF, tt) is compared with a hand estimate
stage by stage through CLKB, CLKI, S1, S2 and Q, from device currents of DC
sweeps and the gate and wiring capacitance of each node, by
``tests/test_flop_hand.py``. The estimate is 0.706 ns for Q rising and
0.687 ns for Q falling, and the table reads 1.16 and 1.18 times that, within
the band of 1.05 to 1.35. Because the two delays are within 1 % of each
other, the test also compares Q's slews, which tell the edges apart.

The bench ``flop_tg`` is compared with a second method for each kind of
figure by ``tests/test_flop_bench_methods.py``, which runs the bench's code
on the extracted netlist outside ``signoff``. The comparisons that
``pytest -s tests/test_flop_bench_methods.py`` printed on the working tree
of the change that added the bench are given in the following table.

=====================  ===================================  ==========  ==========  ==========
figure                 second method                        bench       second      bound
=====================  ===================================  ==========  ==========  ==========
clk_cap_ff, tt         AC admittance of CLK, mean of both   2.346 fF    1.790 fF    1.4 times
                       rails
clk_energy_fj, tt      VDD squared times the pin, gate,     202.7 fJ    185.9 fJ    30 %
                       junction and wiring capacitance of
                       CLK, CLKB and CLKI
leakage_nw, ss         the largest state held by a 20 us    0.9259 nW   0.9259 nW   10 %
                       transient
CLK to Q, tt           the Liberty table at 0.06 ns and     0.594 ns,   0.593 ns,   5 %
                       10 fF, Q rising and Q falling        0.606 ns    0.604 ns
=====================  ===================================  ==========  ==========  ==========

The hand figure of the clock energy takes the gate capacitance as the
model's oxide (toxe) times the drawn area, the junctions as the zero-bias
cjs and cjsws of the model times the extracted areas and perimeters, and the
wiring as the extracted capacitors on each net. CLKB carries 4.34 fF of
gate, 0.45 fF of junction and 3.60 fF of wiring, and CLKI 2.49 fF, 0.62 fF
and 3.22 fF. It leaves out the crowbar current of the clock inverters and
the small swings of the latch nodes on each edge, and it reads 0.92 of the
bench. Each test also holds that twice and half the bench's figure fall
outside its bound. The energy's clock term is taken from the rising edge, and
a unit test of the bench's arithmetic holds that the falling edge's charge
does not enter. The two Q edges of CLK to Q differ by 2 %, so a swap of them
would pass the 5 % bound. The 20 us transient integrates with gear, because
trapezoidal steps of 200 ns ring in the supply currents and read 2.5 uW.

The same comparisons were run once for tuvex__dff_c2mos_1, with
``pytest -s tests/test_flop_bench_methods.py -k matches`` on a copy of the
tests whose cell was set to it, on the working tree of commit f6aba56. The
hand figure of the clock energy is 205.7 fJ against the bench's 217.6 fJ
(1.058 times), from 4.96 fF of gate, 0.45 fF of junction and 3.45 fF of
wiring on CLKB and 3.11 fF, 0.62 fF and 3.93 fF on CLKI. The worst leakage
state (D = 0, CLK = 1, Q = 1) reads 0.7430 nW after the 20 us transient
against 0.7417 nW, and CLK to Q reads 0.593 ns and 0.559 ns against the
Liberty table's 0.590 ns and 0.555 ns. The AC admittance did not run for
this cell, because that deck reads the transmission-gate flip-flop's net
MF, so the C2MOS cell's CLK capacitance has no second method yet. These
runs are not part of CI.

They were run once more for tuvex__dff_tspc_1 the same way, on the
working tree of commit a4fa377. The hand figure
of the clock energy is 185.0 fJ against the bench's 203.7 fJ (1.101
times), the worst leakage state (D = 0, CLK = 0, Q = 1) reads 0.7070 nW
after the 20 us transient against 0.7070 nW, and CLK to Q reads 0.633 ns
and 0.647 ns against the Liberty table's 0.631 ns and 0.647 ns. The AC
admittance stopped with no value of the net DB, which the TSPC cell does
not have, so its CLK capacitance has no second method either. The
keepers' cost (section 2.8) is the difference of two runs of the same
bench, whose figures these comparisons cover, and has no second method of
its own.

4.5 Run time
------------

``taskset -c 0,1 make lib`` in a clean clone of commit f22a527 took
7 min 53 s on two cores of this machine, the virtual environment and the
extraction included, while other jobs ran on the machine. The
characterisation took 438 s of that. The flip-flop took 403 s of process time
at tt and 377 s at ss, in seven processes each, of which the longest (the
table deck) took 124 s. The inverter takes about 8 s at each corner, and the
tap and tie under 0.5 s each. On all eight cores the characterisation took
171 s. The budget for the whole library at two corners is 15 min on two
cores. CI prints the time of ``make lib`` and the core count on every run.

The pool starts the flip-flop's table decks first, then its searches, then
the other cells, so that no long process starts near the end. In a clean
clone of commit 665f4d9, ``taskset -c 0,1 python -m tuvex.characterise`` on
the four cells took 453 s with no other job on the machine. Its processes
took 901 s in all, so both cores were busy to the end. The flip-flop took
428 s of process time at tt and 452 s at ss, the longest process 154 s. The
Liberty files of that run equal the committed ones.

The buffer and the clock buffer take 12 to 15 s each at each corner, and the
fill cells under 1 s, about 55 s of process time in all, in the ``make lib``
of the change that added them (153.6 s on eight cores). In the CI run of
commit f5b83cb on a clean clone under ``taskset -c 0,1``, ``make lib`` on
all ten cells took 477 s, the extraction included, and the whole of
``.ci/run`` took 1137 s.

With tuvex__dff_c2mos_1 added, ``taskset -c 0,1 make lib`` in a clean
clone of commit f23e8e8 took 856 s (14 min 16 s) on two cores, the virtual
environment, the drawing and the extraction included, while other jobs ran
on the other cores of the machine. The characterisation took 818 s of that,
44 s inside the budget. The flip-flops took 382 s (tuvex__dff_tg_1) and
440 s (tuvex__dff_c2mos_1) of process time at tt and 349 s and 400 s at ss,
the longest process 155 s (the C2MOS table deck at ss). The Liberty files
of that run equal the committed ones. In the CI run of commit 53975a0 on a
clean clone under ``taskset -c 0,1``, ``make lib`` took 732 s and the whole
of ``.ci/run`` 2080 s.

The searches start the last two entries of the second and third rows from
three found entries (section 4.2). Their trials and process seconds before
and after that change are given in the following table, from the per-job
lines of ``taskset -c 2,3 .venv/bin/python -m tuvex.characterise --runs
build/characterise --lib build/lib tuvex__dff_tg_1 tuvex__dff_c2mos_1`` in
the working tree of the change, run once with the ``search.py`` of commit
aad90e7 and once with the new one. Other jobs ran on the other cores of the
machine, so the seconds are not clean and the trial counts are the measure
to go by. A ``taskset -c 2,3 make lib`` with each ``search.py`` gave the
same counts.

==================================  ======  ======  ==========  ==========
flip-flop and corner                trials  trials  search (s)  search (s)
                                    before  after   before      after
==================================  ======  ======  ==========  ==========
tuvex__dff_tg_1, tt_025C_3v30       325     255     298.8       175.9
tuvex__dff_c2mos_1, tt_025C_3v30    331     253     342.5       209.7
tuvex__dff_tg_1, ss_100C_3v00       337     282     259.0       268.6
tuvex__dff_c2mos_1, ss_100C_3v00    350     281     304.1       280.2
all                                 1343    1071    1204.4      934.4
==================================  ======  ======  ==========  ==========

The 64 searches that start from three entries took 166 trials instead of
413. The other searches took 809 instead of 834, and the 96 reference
trials are unchanged, so the searches take 20 % fewer trials in all. The
characterisation of the two flip-flops took 894 s before and 735 s after.
In ``taskset -c 2,3 make lib`` of the whole library in the same tree, the
characterisation took 899 s with the old ``search.py`` and 834 s with the
new one, and both runs wrote Liberty files equal to the committed ones byte
for byte.

A third flip-flop must fit the same budget, so the searches were changed
again (sections 4.1 and 4.2). They share one session of reference trials,
the hold searches start from the setup table of their D edge, the search
for Q falling ends at the width for Q rising where that settles the row,
and a trial that has failed by Q's push-out limit ends there. Trials and
table runs are set with ``alter`` and reset only where the start seeds
change, which takes a flip-flop's table deck from 62 resets to 21 and a
search from one reset a trial to one a session, or one a change of the
stored bit in a pulse search. The trials and process seconds of both
flip-flops before and after are given in the following table, from the
per-job lines of ``taskset -c 2,3 .venv/bin/python -m tuvex.characterise
tuvex__dff_tg_1 tuvex__dff_c2mos_1``, run with ``--runs
build/before/characterise --lib build/before/lib`` in a worktree of commit
63bf527 and with ``--runs build/characterise --lib build/lib`` in a
worktree of commit 2eeb52d. Other jobs ran on the other cores of the
machine, and the table decks, whose transients the change leaves as they
were, took from 90 to 141 s in the two runs, so the seconds are not clean.

==================================  ======  ======  ===========  ===========
flip-flop and corner                trials  trials  process (s)  process (s)
                                    before  after   before       after
==================================  ======  ======  ===========  ===========
tuvex__dff_tg_1, tt_025C_3v30       255     205     318.5        192.5
tuvex__dff_c2mos_1, tt_025C_3v30    253     205     349.8        214.6
tuvex__dff_tg_1, ss_100C_3v00       282     226     326.2        183.3
tuvex__dff_c2mos_1, ss_100C_3v00    281     229     332.1        208.0
all                                 1071    865     1326.6       798.4
==================================  ======  ======  ===========  ===========

The searches and reference trials took 821 s before and 364 s after, and
the table decks 505 s and 435 s. The process time of the two flip-flops
fell by 40 %, and by 37 % to 44 % per flip-flop and corner. A run of the
working tree before the commit, which differed from it only in comments and
one error message, took 845 s with the same trial counts. The reference
trials went from 96 to 24, the hold searches from 370 trials to 266 and the
pulse searches from 221 to 191, and the setup searches kept their 384. Both
runs wrote Liberty files equal byte for byte. In the worktree of commit
2eeb52d, ``taskset -c 2,3 make -o .venv/installed lib verilog`` on all
eleven cells then took 8 min 37 s, of which the characterisation took
515 s while other jobs ran on the machine, and wrote Liberty and Verilog
files equal to the committed ones byte for byte.

With tuvex__dff_tspc_1 added, ``taskset -c 2,3 make lib verilog`` on all
twelve cells took 11 min 29 s on two cores in the working tree of commit
df26297, with the drawing and the extraction already built and other jobs
on the other cores of the machine. The characterisation took 687 s of
that. The TSPC flip-flop took 247.1 s of process time at tt and 271.0 s
at ss in 8 processes each, with 285 and 289 search trials, and the longest
process took 98.6 s. The Liberty figures of the other eleven cells equal
the committed ones byte for byte. The time of ``make lib`` in CI, with the
virtual environment, the drawing and the extraction, is given in the
closing notes of each change and printed by CI.

In the CI runs on clean clones under ``taskset -c 0,1`` or ``-c 2,3``,
with other CI runs on the other cores, ``make lib`` on all twelve cells
took 866 s for commit a4fa377 and 783 s for commit f373e60, the virtual
environment, the drawing and the extraction included, and 957 s for
commit 62440c4, while three CI runs shared the machine. The whole of
``.ci/run`` took 57 min 34 s for commit a4fa377 and 58 min 33 s for
commit f373e60.

The clocked history of every trial (section 4.2) makes each trial about
twice as long. The process seconds of two runs of ``taskset -c 0,1
.venv/bin/python -m tuvex.characterise`` on all twelve cells, one in a
worktree of commit fe87347 and one in the working tree of the change that
added the history, are given in the following table. Both read the same
extracted netlists, ran on the same day one after the other, and shared
the machine with other jobs on its other cores.

==================================  ======  ======  ===========  ===========
process                             trials  trials  process (s)  process (s)
                                    before  after   before       after
==================================  ======  ======  ===========  ===========
table decks of the flip-flops       0       0       997.5        991.4
reference trials                    36      36      50.0         67.5
setup searches                      580     576     391.0        809.1
hold searches                       512     516     286.6        688.0
pulse width searches                291     291     184.8        342.1
other cells                         0       0       71.2         77.9
==================================  ======  ======  ===========  ===========

The characterisation took 993.5 s before and 1492.0 s after, against the
budget of 900 s on two cores, which ``signoff/pending`` lists as missed.
In the CI run of commit 92ee219 on a clean clone under ``taskset -c 0,1``,
while another CI run used the other six cores for its first 50 min,
``make lib`` took 1513 s and the whole of ``.ci/run`` 71 min 34 s.
The same code as before took 687 s in the run of commit df26297 above,
so figures of different days are not comparable here, only the two runs
of this table.

The bench ``flop_tg`` runs inside ``signoff run``. Under
``taskset -c 0,1 signoff run signoff/tuvex.toml --only spec`` on the working
tree of the change that added it, its two corners ran side by side and took
26 s (tt) and 25 s (ss), and the whole spec item, with the tie and clock
buffer benches, took 31 s.

4.6 Clock stopped
-----------------

Every flip-flop must hold its bit with the clock stopped in either phase
for any time. The bench ``flop_hold`` (``benches/hold/hold.sp``, written
from the characteriser's table of flip-flops by ``python -m
tuvex.study.hold --deck``) places every flip-flop in each of the eight
states of D, CLK and the stored bit, each instance on a supply of its own
with 10 fF on Q. CLK rises at 1 ns and stores the bit, falls again at 5 ns
in the states with CLK low, and D moves to its level at 9 ns. The inputs
then stand for 1 ms, and the transient integrates with gear in steps of up
to 10 us. The post script (``python3 -m tuvex.study.hold``) reads the last
point and prints, for each flip-flop, how far Q or a storage net ends from
the rail that the state puts it at, in % of the supply, and the largest
supply power from VPWR and VPB. The rows of ``signoff/tuvex.toml`` hold
every built flip-flop to 10 % of the supply and to the 1.0 nW leakage limit
of the specification. The figures of ``signoff run signoff/tuvex.toml`` on
the working tree of the change that added the bench are given in the
following table.

========================================  ==========  ==========  ==========
figure                                    tt, 25 C    ss, 100 C   limit
========================================  ==========  ==========  ==========
tuvex__dff_tg_1, furthest level (%)       5.5e-6      1.0e-4      10
tuvex__dff_tg_1, power (nW)               0.082       0.926       1.0
tuvex__dff_c2mos_1, furthest level (%)    6.8e-6      1.5e-4      10
tuvex__dff_c2mos_1, power (nW)            0.069       0.741       1.0
tuvex__dff_tspc_1, furthest level (%)     0.25        0.063       10
tuvex__dff_tspc_1, power (nW)             0.056       0.707       1.0
========================================  ==========  ==========  ==========

The TSPC rows come from ``signoff run signoff/tuvex.toml`` on the working
tree of commit a4fa377. The TG and C2MOS flip-flops are static, so every
net ends at its rail and the power after 1 ms is the leakage of the same state. The TSPC
flip-flop holds X, Y and QB with its keepers, and its furthest level is Y
with D = 0, CLK = 0 and bit 0, which no device holds. Y keeps the 0 of the
last edge there by leakage, 8 mV from ground after 1 ms at tt, and while
CLK is low its level reaches no stage that the bit passes through. X floats
high with D = 0, CLK = 1 and bit 0 and is not judged there, because Y is
then held low by its keeper. In a one-off run of the bench deck at ss
with X judged in that state too, on the netlist that ``make lib``
extracted in the working tree of commit 47d4b08, X ended 27 % of the
supply from its rail after 1 ms, with Q and the other nets at their
rails. ``tests/test_hold_methods.py``
runs the deck outside ``signoff`` at ss on the extracted netlists and
compares it, for each flip-flop, with the seeded operating points of the
leakage states of ``tuvex.study.flop``. Every state's power must agree
within 10 % and every net's level within 1 mV, and ``tests/test_hold.py``
holds the arithmetic of the level and power figures on written data.

5. Sign-off
===========

``signoff run signoff/tuvex.toml`` passes drc, abutment, lvs, lef, pex,
original, lock, logic, liberty, arcs, rebuilt and faults on the twelve
cells, and the specification rows of the tie cell, the clock buffer, the
three flip-flops and the bench ``flop_hold`` (section 4.6). Its liberty
item is what reads the Liberty files with OpenSTA and Yosys, and no test of
the project repeats that read. The arcs items compare a delay and a slew of
each edge, the pin capacitances, the leakage states and the internal energy
with fresh ngspice runs, within 5 % or 2 ps and within a factor of 1.35. For
the flip-flop they also check at one table point of each corner that the
cell works at its setup, hold and pulse widths and is disturbed 30 % short
of them. The tap and fill cells have no logic and no arcs, and the
configuration gives that reason for each. The benches ``flop_tg``,
``flop_c2mos`` and ``flop_tspc`` hold the three flip-flops to the five rows
of the specification at both corners (sections 2.4, 2.7 and 2.8). The TSPC
flip-flop meets its five rows with 0.5 % to spare on CLK to Q at tt. A
whole run on the working tree
of the change that added the OpenROAD platform ended SIGNOFF OPEN with only
the flip-flops' specification rows open, and its routed item passed on the
test block of ``doc/routed_block.rst``, which uses every row cell. A whole
run on the working tree of the change that added the bench ended SIGNOFF
OPEN with only the C2MOS and TSPC flip-flops' rows open. A whole run on
commit 8c9823c passed every item but routed, which the test block had not
yet taken the TSPC cell for, and the TSPC's CLK to Q row at tt. A whole
run on the working tree of commit a4fa377, with the TSPC chain in the
block (``doc/routed_block.rst``), passed every item but spec, which failed
only because ``signoff/pending`` still listed the TSPC's CLK to Q row that
the run met. With that row removed, ``--only spec`` passed 25 of 25.

The planted exchange of the D and CLK labels in a flip-flop's drawing
script fails ``lvs``, and the exchange in both layout and CDL fails
``logic`` against the model, for each of the three flip-flops (18 of 23
steps differ at tt for tuvex__dff_tg_1 and 15 of 23 for tuvex__dff_c2mos_1
and tuvex__dff_tspc_1, in ``signoff run signoff/tuvex.toml`` on commit
8c9823c). The areas are given in the following table.

===========================  ==========  ===========
cell                         sites       area (um2)
===========================  ==========  ===========
tuvex__inv_1                 3           5.8608
tuvex__tap_1                 3           5.8608
tuvex__tie_1                 3           5.8608
tuvex__buf_1                 5           9.768
tuvex__clkbuf_1              5           9.768
tuvex__fill_1                1           1.9536
tuvex__fill_2                2           3.9072
tuvex__fill_4                4           7.8144
tuvex__fill_8                8           15.629
tuvex__dff_tg_1              27          52.747
tuvex__dff_c2mos_1           27          52.747
tuvex__dff_tspc_1            36          70.3296
===========================  ==========  ===========

These figures are from ``build/signoff/tuvex/report.json`` of a whole
``signoff run signoff/tuvex.toml`` on this machine, after ``make``, on the
working tree of the change that added the buffers and fill cells. It ended
SIGNOFF OPEN, with routed and the flip-flops' specification rows open. The
C2MOS cell's area is from the run of the change that added it, and the
TSPC cell's from the run on commit 8c9823c.
