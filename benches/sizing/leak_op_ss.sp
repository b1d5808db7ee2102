* leak_op_ss.sp  static power of the extracted flip-flop in state D=0 CLK=1 Q=1, ss 100 C 3.0 V
.include corner_ss.spice
.include flop.spice
.temp 100
.option gmin=1e-18
.param vdd=3.0

vdd  vdd 0 {vdd}
vclk clk 0 {vdd}
vd   d   0 0
xff  clk d q 0 0 vdd vdd tuvex__dff_tg_1
cq   q 0 10f

* the state that the transient writes: master holding 1, slave open
.nodeset v(xff.clkb)=0 v(xff.clki)=3.0 v(xff.db)=3.0 v(xff.m1)=0 v(xff.m2)=3.0
.nodeset v(xff.mf)=0 v(xff.s1)=3.0 v(xff.s2)=0 v(xff.sf)=3.0 v(q)=3.0

.control
set num_threads=1
op
let p_op = -(v(vdd)*i(vdd) + v(clk)*i(vclk))
print p_op v(q) v(xff.s1) v(xff.m1)
.endc
.end
