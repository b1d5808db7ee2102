* c3_ckq_tgff24_s126o126c042_ss.sp  CLK-to-Q and toggle energy, pfets xps1 1.26 xpo 1.26 xpc2 0.42
.include corner_ss.spice
.include devices.spice
.include tgff24.spice
.temp 100
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.0

vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd   d   0 pulse(0 {vdd} 12.5n 0.1n 0.1n 9.9n 20n)

xff d clk q vdd 0 tgff24 wps1=1.26 wpo=1.26 wpc2=0.42
cq  q 0 10f

.control
set num_threads=1
tran 2p 50n 0 5p
let iclk = -i(vclk)
let ivdd = -i(vdd)
meas tran tq_rise trig v(clk) val=1.50 rise=4 targ v(q) val=1.50 td=35n rise=1
meas tran tq_fall trig v(clk) val=1.50 rise=5 targ v(q) val=1.50 td=45n fall=1
meas tran q_clk   integ iclk from=35n to=39.9n
meas tran q_vdd   integ ivdd from=25n to=45n
let e_toggle = (3.0*q_vdd + 2*3.0*q_clk)/2
print e_toggle
.endc
.end
