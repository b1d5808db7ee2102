* c1_debug_gear_ss.sp  per-device currents 2 us into the hold, gear
.include corner_ss.spice
.include devices.spice
.include tspc11.spice
.temp 100
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.0

vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0  5n 0  5.1n {vdd})
vd   d   0 pwl(0 {vdd}  10n {vdd}  10.1n 0)
xff d clk q vdd 0 tspc11
cq  q 0 10f

.control
set num_threads=1
tran 10p 2u 0 50n
let n = length(time)-1
print -i(vdd)[n]
print v(xff.a1)[n] v(xff.x)[n] v(xff.y)[n] v(xff.a2)[n] v(xff.a3)[n] v(xff.qb)[n] v(q)[n]
show m : id
.endc
.end
