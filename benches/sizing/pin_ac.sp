* pin_ac.sp  CLK admittance of the extracted flip-flop at both rails, tt 25 C 3.3 V
.include corner_tt.spice
.include flop.spice
.temp 25
.option gmin=1e-18
.param vdd=3.3

vdd  vdd 0 {vdd}
vclk clk 0 dc 0 ac 1
vd   d   0 0
xff  clk d q 0 0 vdd vdd tuvex__dff_tg_1
cq   q 0 10f

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_low = -imag(i(vclk))/(2*pi*1e6)*1e15
print c_low
alter vclk dc = 3.3
ac lin 1 1meg 1meg
let c_high = -imag(i(vclk))/(2*pi*1e6)*1e15
print c_high
.endc
.end
