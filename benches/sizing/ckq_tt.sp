* ckq_tt.sp  CLK to Q of the extracted flip-flop, tt 25 C 3.3 V
.include corner_tt.spice
.include flop.spice
.temp 25
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.3

* D is high at the CLK rise at 35 ns and low at the one at 45 ns
vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd   d   0 pulse(0 {vdd} 12.5n 0.1n 0.1n 9.9n 20n)
xff  clk d q 0 0 vdd vdd tuvex__dff_tg_1
cq   q 0 10f

.control
set num_threads=1
tran 2p 50n 0 5p
meas tran tq_rise trig v(clk) val=1.65 rise=4 targ v(q) val=1.65 td=35n rise=1
meas tran tq_fall trig v(clk) val=1.65 rise=5 targ v(q) val=1.65 td=45n fall=1
meas tran t_clkb  trig v(clk) val=1.65 rise=4 targ v(xff.clkb) val=1.65 td=35n fall=1
meas tran t_clki  trig v(clk) val=1.65 rise=4 targ v(xff.clki) val=1.65 td=35n rise=1
meas tran t_s1    trig v(clk) val=1.65 rise=4 targ v(xff.s1) val=1.65 td=35n rise=1
meas tran t_s2    trig v(clk) val=1.65 rise=4 targ v(xff.s2) val=1.65 td=35n fall=1
.endc
.end
