* c1_hold_tspc13k_ss.sp  TSPC hold with CLK stopped high, D=1 then D=0
.include corner_ss.spice
.include devices.spice
.include tspc13k.spice
.temp 100
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.0

* ==================================================================
* Stimulus
* ==================================================================
vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0  5n 0  5.1n {vdd})
vd   d   0 pwl(0 {vdd}  10n {vdd}  10.1n 0)

xff d clk q vdd 0 tspc13k
cq  q 0 10f

.control
set num_threads=1
tran 10p 50u 0 50n
let ivdd = -i(vdd)
meas tran x_20n   find v(xff.x)  at=20n
meas tran y_20n   find v(xff.y)  at=20n
meas tran y_1u    find v(xff.y)  at=1u
meas tran y_10u   find v(xff.y)  at=10u
meas tran q_20n   find v(q)      at=20n
meas tran x_end   find v(xff.x)  at=50u
meas tran y_end   find v(xff.y)  at=50u
meas tran qb_end  find v(xff.qb) at=50u
meas tran q_end   find v(q)      at=50u
meas tran i_end   find ivdd      at=50u
meas tran y_1p5   when v(xff.y)=1.5 fall=1
meas tran q_flip  when v(q)=1.50 fall=1
wrdata c1_hold_tspc13k_ss.dat v(xff.x) v(xff.y) v(xff.qb) v(q)
.endc
.end
