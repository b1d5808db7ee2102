* Clock buffer skew
* ==============================================================================
* skew.sp  clock buffer rise and fall delay at 20 fF
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

vpwr  vpwr 0 {vdd}
vpb   vpb  0 {vdd}
vgnd  vgnd 0 0
vnb   vnb  0 0

* straight 0.1 ns ramps, rail to rail
va  a 0 pwl(0 0  0.5n 0  0.6n {vdd}  2.5n {vdd}  2.6n 0)

* ------------------------------------------------------------------------------
* Cell and load
* ------------------------------------------------------------------------------

xdut   a vgnd vnb vpb vpwr x tuvex__clkbuf_1
cload  x 0 20f

.control
set num_threads=1
tran 0.5p 4.5n 0 0.5p

* waveforms for the post script, which measures the delays
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata clkbuf.txt v(vpwr) v(a) v(x)
.endc
.end
