* c1_holdlow_tspc13k_ss.sp  TSPC hold with CLK stopped low, stored 0, D=1
.include corner_ss.spice
.include devices.spice
.include tspc13k.spice
.temp 100
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.0

vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n 0)
vd   d   0 pwl(0 0  15n 0  15.1n {vdd})

xff d clk q vdd 0 tspc13k
cq  q 0 10f

.control
set num_threads=1
tran 10p 2m 0 2u
let ivdd = -i(vdd)
meas tran qb_20n  find v(xff.qb) at=20n
meas tran q_20n   find v(q)      at=20n
meas tran qb_50u  find v(xff.qb) at=50u
meas tran qb_end  find v(xff.qb) at=2m
meas tran q_end   find v(q)      at=2m
meas tran i_end   find ivdd      at=2m
meas tran q_flip  when v(q)=1.5 rise=1
.endc
.end
