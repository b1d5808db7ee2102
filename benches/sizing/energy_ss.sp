* energy_ss.sp  clock energy per cycle of the extracted flip-flop, D static, ss 100 C 3.0 V
.include corner_ss.spice
.include flop.spice
.temp 100
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.0

* one copy with D low and one with D high, each on its own sources
vdd0  vdd0 0 {vdd}
vdd1  vdd1 0 {vdd}
vclk0 clk0 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vclk1 clk1 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd0   d0   0 0
vd1   d1   0 {vdd}
x0    clk0 d0 q0 0 0 vdd0 vdd0 tuvex__dff_tg_1
x1    clk1 d1 q1 0 0 vdd1 vdd1 tuvex__dff_tg_1
cq0   q0 0 10f
cq1   q1 0 10f

* supply charge over the cycle 25 ns to 35 ns, and the charge into CLK
* from its rise at 25 ns until it falls, which a driver on VDD pays
.control
set num_threads=1
tran 2p 40n 0 5p
meas tran qv0 integ i(vdd0)  from=25n   to=35n
meas tran qv1 integ i(vdd1)  from=25n   to=35n
meas tran qc0 integ i(vclk0) from=24.9n to=30n
meas tran qc1 integ i(vclk1) from=24.9n to=30n
let e_d0 = -3.0*(qv0 + qc0)*1e15
let e_d1 = -3.0*(qv1 + qc1)*1e15
print e_d0 e_d1
.endc
.end
