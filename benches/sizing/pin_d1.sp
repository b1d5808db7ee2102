* pin_d1.sp  CLK pin charge of the extracted flip-flop, D = 1, tt 25 C 3.3 V
.include corner_tt.spice
.include flop.spice
.temp 25
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.3

vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd   d   0 {1*vdd}
xff  clk d q 0 0 vdd vdd tuvex__dff_tg_1
cq   q 0 10f

* charge over each half cycle, until the cell settles
.control
set num_threads=1
tran 2p 40n 0 5p
let iclk = -i(vclk)
meas tran q_rise integ iclk from=25n to=29.9n
meas tran q_fall integ iclk from=30n to=34.9n
let c_pin = (q_rise - q_fall)/2/3.3*1e15
print c_pin
.endc
.end
