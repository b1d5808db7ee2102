* tspc11 review deck
* ==============================================================================
* tspc11.sp  TSPC positive-edge flip-flop, 11 devices
* ==============================================================================

.include devices.spice

.subckt flop d clk q vdd vss

* input p-latch
xp1 a1  d   vdd vdd phv
xp2 x   clk a1  vdd phv
xn1 x   d   vss vss nhv

* precharge stage
xp3 y   clk vdd vdd phv
xn2 y   x   a2  vss nhv
xn3 a2  clk vss vss nhv

* evaluate stage
xp4 qb  y   vdd vdd phv
xn4 qb  clk a3  vss nhv
xn5 a3  y   vss vss nhv

* output inverter
xp5 q   qb  vdd vdd phv
xn6 q   qb  vss vss nhv

* wiring
ca1 a1 vss 1f
cx  x  vss 1f
cy  y  vss 1f
ca2 a2 vss 1f
cqb qb vss 1f
ca3 a3 vss 1f
.ends flop

* storage nodes, printed by the held benches
.control
set nodes = ( a1 x y a2 qb a3 )
.endc

* corner, bench and parameters of the case, written into its run folder
.include case.spice
.end
