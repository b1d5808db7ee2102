* tgff24 review deck
* ==============================================================================
* tgff24.sp  master-slave transmission-gate flip-flop, 24 devices
* ==============================================================================

.include devices.spice

* widths (um): output pfet and nfet, slave forward pfet, second clock pfet
.param wpo=0.42 wno=0.42 wps1=0.42 wpc2=0.42

.subckt flop d clk q vdd vss

* input inverter
xpi db   d    vdd vdd phv
xni db   d    vss vss nhv

* local clock
xpc1 clkb clk  vdd vdd phv
xnc1 clkb clk  vss vss nhv
xpc2 clki clkb vdd vdd phv w={wpc2}
xnc2 clki clkb vss vss nhv

* master, open while clk is low
xnt1 db   clkb m1   vss nhv
xpt1 db   clki m1   vdd phv
xpm1 m2   m1   vdd  vdd phv
xnm1 m2   m1   vss  vss nhv
xpm2 mf   m2   vdd  vdd phv
xnm2 mf   m2   vss  vss nhv
xnt2 mf   clki m1   vss nhv
xpt2 mf   clkb m1   vdd phv

* slave, open while clk is high
xnt3 m2   clki s1   vss nhv
xpt3 m2   clkb s1   vdd phv
xps1 s2   s1   vdd  vdd phv w={wps1}
xns1 s2   s1   vss  vss nhv
xps2 sf   s2   vdd  vdd phv
xns2 sf   s2   vss  vss nhv
xnt4 sf   clkb s1   vss nhv
xpt4 sf   clki s1   vdd phv

* output inverter
xpo q    s2   vdd vdd phv w={wpo}
xno q    s2   vss vss nhv w={wno}

* wiring
cdb   db   vss 1f
cclkb clkb vss 1f
cclki clki vss 1f
cm1   m1   vss 1f
cm2   m2   vss 1f
cmf   mf   vss 1f
cs1   s1   vss 1f
cs2   s2   vss 1f
csf   sf   vss 1f
.ends flop

* storage nodes, printed by the held benches
.control
set nodes = ( db clkb clki m1 m2 mf s1 s2 sf )
.endc

* corner, bench and parameters of the case, written into its run folder
.include case.spice
.end
