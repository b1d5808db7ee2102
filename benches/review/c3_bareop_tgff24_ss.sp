* c3_bareop_tgff24_ss.sp  bare op in D=1 CLK=0, shown as the hazard
.include corner_ss.spice
.include devices.spice
.include tgff24.spice
.temp 100
.option gmin=1e-18
.param vdd=3.0

vdd  vdd 0 {vdd}
vclk clk 0 0
vd   d   0 {vdd}
xff d clk q vdd 0 tgff24
cq  q 0 10f

.control
set num_threads=1
op
print v(xff.m1) v(xff.m2) v(xff.s1) v(xff.s2) v(q)
print -(v(vdd)*i(vdd) + v(clk)*i(vclk) + v(d)*i(vd))
.endc
.end
