* tspcn13 review deck
* ==============================================================================
* tspcn13.sp  negative-edge TSPC core on one local clock inverter
* ==============================================================================

.include devices.spice

* The core evaluates on the falling edge of clkb, which is the rising
* edge of clk, so one inverter is enough.
.subckt flop d clk q vdd vss

* local clock
xpc1 clkb clk  vdd vdd phv
xnc1 clkb clk  vss vss nhv

* input n-latch
xn1 a1  d    vss vss nhv
xn2 x   clkb a1  vss nhv
xp1 x   d    vdd vdd phv

* predischarge stage
xn3 y   clkb vss vss nhv
xp2 y   x    a2  vdd phv
xp3 a2  clkb vdd vdd phv

* evaluate stage
xn4 qb  y    vss vss nhv
xp4 qb  clkb a3  vdd phv
xp5 a3  y    vdd vdd phv

* output inverter
xp6 q   qb   vdd vdd phv
xn6 q   qb   vss vss nhv

* wiring
cclkb clkb vss 1f
ca1   a1   vss 1f
cx    x    vss 1f
cy    y    vss 1f
ca2   a2   vss 1f
cqb   qb   vss 1f
ca3   a3   vss 1f
.ends flop

* storage nodes, printed by the held benches
.control
set nodes = ( clkb a1 x y a2 qb a3 )
.endc

* corner, bench and parameters of the case, written into its run folder
.include case.spice
.end
