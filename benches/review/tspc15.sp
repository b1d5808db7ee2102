* tspc15 review deck
* ==============================================================================
* tspc15.sp  TSPC flip-flop behind a local clock inverter pair
* ==============================================================================

.include devices.spice

* The core is tspc11 with its clock on clki.
.subckt flop d clk q vdd vss

* local clock
xpc1 clkb clk  vdd vdd phv
xnc1 clkb clk  vss vss nhv
xpc2 clki clkb vdd vdd phv
xnc2 clki clkb vss vss nhv

* input p-latch
xp1 a1  d    vdd vdd phv
xp2 x   clki a1  vdd phv
xn1 x   d    vss vss nhv

* precharge stage
xp3 y   clki vdd vdd phv
xn2 y   x    a2  vss nhv
xn3 a2  clki vss vss nhv

* evaluate stage
xp4 qb  y    vdd vdd phv
xn4 qb  clki a3  vss nhv
xn5 a3  y    vss vss nhv

* output inverter
xp5 q   qb   vdd vdd phv
xn6 q   qb   vss vss nhv

* wiring
cclkb clkb vss 1f
cclki clki vss 1f
ca1   a1   vss 1f
cx    x    vss 1f
cy    y    vss 1f
ca2   a2   vss 1f
cqb   qb   vss 1f
ca3   a3   vss 1f
.ends flop

* storage nodes, printed by the held benches
.control
set nodes = ( clkb clki a1 x y a2 qb a3 )
.endc

* corner, bench and parameters of the case, written into its run folder
.include case.spice
.end
