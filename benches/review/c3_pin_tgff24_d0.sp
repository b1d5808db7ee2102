* c3_pin_tgff24_d0.sp  CLK pin charge with D=0, tt 25 C 3.3 V
.include corner_tt.spice
.include devices.spice
.include tgff24.spice
.temp 25
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.3

vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd   d   0 {0*vdd}

xff d clk q vdd 0 tgff24
cq  q 0 10f

.control
set num_threads=1
tran 2p 40n 0 5p
let iclk = -i(vclk)
let ivdd = -i(vdd)
meas tran q_rise_edge  integ iclk from=25n to=25.1n
meas tran q_fall_edge  integ iclk from=30n to=30.1n
meas tran q_rise_full  integ iclk from=25n to=29.9n
meas tran q_fall_full  integ iclk from=30n to=34.9n
meas tran q_vdd_cycle  integ ivdd from=25n to=35n
let c_edge = (q_rise_edge - q_fall_edge)/2/3.3
let c_full = (q_rise_full - q_fall_full)/2/3.3
let e_cycle = 3.3*q_vdd_cycle + 3.3*q_rise_full
print c_edge c_full e_cycle
print v(q)[length(time)-1]
.endc
.end
