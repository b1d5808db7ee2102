* ioff_tt.sp  single device off current
.include corner_tt.spice
.temp 25
.param vdd=3.3
.option gmin=1e-18
.param w=0.42 l=0.5

vdd vdd 0 {vdd}
vdn dn 0 {vdd}
vsp sp 0 {vdd}
xn  dn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
xp  0 sp sp sp sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
vdn2 dn2 0 {vdd}
vsp2 sp2 0 {vdd}
xn2 dn2 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xp2 0 sp2 sp2 sp2 sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
vdn4 dn4 0 {vdd}
xn4 dn4 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l=4
vsp4 sp4 0 {vdd}
xp4 0 sp4 sp4 sp4 sky130_fd_pr__pfet_g5v0d10v5 w={w} l=4

.control
set num_threads=1
op
print -i(vdn)
print -i(vsp)
print -i(vdn2)
print -i(vsp2)
print -i(vdn4)
print -i(vsp4)
.endc
.end
