* inv_dc_tt.sp  inverter DC transfer at tt
.include corner_tt.spice
.temp 25
.param vdd=3.3

vdd vdd 0 {vdd}
vin in 0 0
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

.control
set num_threads=1
dc vin 0 3.3 0.05
meas dc vm when v(out)=v(in)
let ivdd = -i(vdd)
meas dc imax max ivdd
print v(out)[0] v(out)[66]
op
print @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
print @m.xn.msky130_fd_pr__nfet_g5v0d10v5[l] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[w]
.endc
.end
