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
and catecorner in any flip.

The rule table ``rules/sky130_hv.toml`` holds nine chosen numbers. The loader
``tuvex/rules.py`` derives every other edge from them and the rules, and
refuses a table that breaks a rule. The derived frame is given in the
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
under the rails. Signal pins are on li1, and each pin holds a whole mcon at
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
are then at least 0.38 um apart at any offset. Blocks place a tap every
14 um and at both ends of every row, because a logic cell is clean in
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

3. Sign-off
===========

``signoff run signoff/tuvex.toml`` passes drc, abutment, lvs, lef, pex,
original, lock and rebuilt on the three cells. Its other checks wait for
Liberty, the flip-flops and the routed block, each listed with its reason in
``signoff/pending``. Each cell measures 5.8608 um2, as ``lvs`` reported in
``build/signoff/tuvex/report.json`` of that run.
