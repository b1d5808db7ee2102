* c3_devices_tgff24_ss_d0c0q1.sp  per-device currents in state d0c0q1, ss
.include corner_ss.spice
.include devices.spice
.include tgff24.spice
.temp 100
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.0

vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n 0)
vd   d   0 pwl(0 {1*vdd}  15n {1*vdd}  15.1n {0*vdd})
xff d clk q vdd 0 tgff24
cq  q 0 10f

.control
set num_threads=1
tran 10p 5u 0 200n
let last = length(time)-1
print -i(vdd)[last] -i(vclk)[last] -i(vd)[last]
show m : id
.endc
.end
