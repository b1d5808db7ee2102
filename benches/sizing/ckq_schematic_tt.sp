* ckq_schematic_tt.sp  CLK to Q of the CDL netlist, tt 25 C 3.3 V
.include corner_tt.spice
.include schematic.spice
.temp 25
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=3.3

vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd   d   0 pulse(0 {vdd} 12.5n 0.1n 0.1n 9.9n 20n)
xff  clk d q 0 0 vdd vdd tuvex__dff_tg_1
cq   q 0 10f

* Q crossings less the CLK mid points, 35.05 ns and 45.05 ns, from the source
.control
set num_threads=1
tran 2p 50n 0 5p
meas tran q_up   when v(q)=1.65 rise=1 td=35n
meas tran q_down when v(q)=1.65 fall=1 td=45n
let tq_rise_schematic = q_up - 35.05n
let tq_fall_schematic = q_down - 45.05n
print tq_rise_schematic tq_fall_schematic
.endc
.end
