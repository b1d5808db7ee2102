* ==================================================================
* tspc15.spice  TSPC flip-flop behind a local clock inverter pair
* ==================================================================

.subckt tspc15 d clk q vdd vss

* local clock
xpc1 clkb clk  vdd vdd phv
xnc1 clkb clk  vss vss nhv
xpc2 clki clkb vdd vdd phv
xnc2 clki clkb vss vss nhv

xcore d clki q vdd vss tspc11

* wiring
cclkb clkb vss 1f
cclki clki vss 1f
.ends tspc15
