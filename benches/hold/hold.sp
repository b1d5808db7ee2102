* Flip-flops holding their bit for 1 ms with the clock stopped
* ==============================================================================
* hold.sp  written by python -m tuvex.study.hold --deck; do not edit
* ==============================================================================

.option gmin=1e-15 method=gear

vref  vref 0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* clock: the bit is written on the rise, and c0 falls again
vclk1 clk1 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})
vclk0 clk0 0 pwl(0 0 1e-09 0 1.1e-09 {vdd} 5e-09 {vdd} 5.1e-09 0)

* data: the bit, then the level held (d01 is bit 0 then D 1)
vd00 d00 0 pwl(0 0 9e-09 0 9.1e-09 0)
vd01 d01 0 pwl(0 0 9e-09 0 9.1e-09 {vdd})
vd10 d10 0 pwl(0 {vdd} 9e-09 {vdd} 9.1e-09 0)
vd11 d11 0 pwl(0 {vdd} 9e-09 {vdd} 9.1e-09 {vdd})

* ------------------------------------------------------------------------------
* tuvex__dff_tg_1
* ------------------------------------------------------------------------------
vp_tg_d0c0q0 p_tg_d0c0q0 0 {vdd}
xtg_d0c0q0 clk0 d00 q_tg_d0c0q0 vgnd vnb p_tg_d0c0q0 p_tg_d0c0q0 tuvex__dff_tg_1
c_tg_d0c0q0 q_tg_d0c0q0 0 1e-14
vp_tg_d0c0q1 p_tg_d0c0q1 0 {vdd}
xtg_d0c0q1 clk0 d10 q_tg_d0c0q1 vgnd vnb p_tg_d0c0q1 p_tg_d0c0q1 tuvex__dff_tg_1
c_tg_d0c0q1 q_tg_d0c0q1 0 1e-14
vp_tg_d0c1q0 p_tg_d0c1q0 0 {vdd}
xtg_d0c1q0 clk1 d00 q_tg_d0c1q0 vgnd vnb p_tg_d0c1q0 p_tg_d0c1q0 tuvex__dff_tg_1
c_tg_d0c1q0 q_tg_d0c1q0 0 1e-14
vp_tg_d0c1q1 p_tg_d0c1q1 0 {vdd}
xtg_d0c1q1 clk1 d10 q_tg_d0c1q1 vgnd vnb p_tg_d0c1q1 p_tg_d0c1q1 tuvex__dff_tg_1
c_tg_d0c1q1 q_tg_d0c1q1 0 1e-14
vp_tg_d1c0q0 p_tg_d1c0q0 0 {vdd}
xtg_d1c0q0 clk0 d01 q_tg_d1c0q0 vgnd vnb p_tg_d1c0q0 p_tg_d1c0q0 tuvex__dff_tg_1
c_tg_d1c0q0 q_tg_d1c0q0 0 1e-14
vp_tg_d1c0q1 p_tg_d1c0q1 0 {vdd}
xtg_d1c0q1 clk0 d11 q_tg_d1c0q1 vgnd vnb p_tg_d1c0q1 p_tg_d1c0q1 tuvex__dff_tg_1
c_tg_d1c0q1 q_tg_d1c0q1 0 1e-14
vp_tg_d1c1q0 p_tg_d1c1q0 0 {vdd}
xtg_d1c1q0 clk1 d01 q_tg_d1c1q0 vgnd vnb p_tg_d1c1q0 p_tg_d1c1q0 tuvex__dff_tg_1
c_tg_d1c1q0 q_tg_d1c1q0 0 1e-14
vp_tg_d1c1q1 p_tg_d1c1q1 0 {vdd}
xtg_d1c1q1 clk1 d11 q_tg_d1c1q1 vgnd vnb p_tg_d1c1q1 p_tg_d1c1q1 tuvex__dff_tg_1
c_tg_d1c1q1 q_tg_d1c1q1 0 1e-14

* ------------------------------------------------------------------------------
* tuvex__dff_c2mos_1
* ------------------------------------------------------------------------------
vp_c2mos_d0c0q0 p_c2mos_d0c0q0 0 {vdd}
xc2mos_d0c0q0 clk0 d00 q_c2mos_d0c0q0 vgnd vnb p_c2mos_d0c0q0 p_c2mos_d0c0q0 tuvex__dff_c2mos_1
c_c2mos_d0c0q0 q_c2mos_d0c0q0 0 1e-14
vp_c2mos_d0c0q1 p_c2mos_d0c0q1 0 {vdd}
xc2mos_d0c0q1 clk0 d10 q_c2mos_d0c0q1 vgnd vnb p_c2mos_d0c0q1 p_c2mos_d0c0q1 tuvex__dff_c2mos_1
c_c2mos_d0c0q1 q_c2mos_d0c0q1 0 1e-14
vp_c2mos_d0c1q0 p_c2mos_d0c1q0 0 {vdd}
xc2mos_d0c1q0 clk1 d00 q_c2mos_d0c1q0 vgnd vnb p_c2mos_d0c1q0 p_c2mos_d0c1q0 tuvex__dff_c2mos_1
c_c2mos_d0c1q0 q_c2mos_d0c1q0 0 1e-14
vp_c2mos_d0c1q1 p_c2mos_d0c1q1 0 {vdd}
xc2mos_d0c1q1 clk1 d10 q_c2mos_d0c1q1 vgnd vnb p_c2mos_d0c1q1 p_c2mos_d0c1q1 tuvex__dff_c2mos_1
c_c2mos_d0c1q1 q_c2mos_d0c1q1 0 1e-14
vp_c2mos_d1c0q0 p_c2mos_d1c0q0 0 {vdd}
xc2mos_d1c0q0 clk0 d01 q_c2mos_d1c0q0 vgnd vnb p_c2mos_d1c0q0 p_c2mos_d1c0q0 tuvex__dff_c2mos_1
c_c2mos_d1c0q0 q_c2mos_d1c0q0 0 1e-14
vp_c2mos_d1c0q1 p_c2mos_d1c0q1 0 {vdd}
xc2mos_d1c0q1 clk0 d11 q_c2mos_d1c0q1 vgnd vnb p_c2mos_d1c0q1 p_c2mos_d1c0q1 tuvex__dff_c2mos_1
c_c2mos_d1c0q1 q_c2mos_d1c0q1 0 1e-14
vp_c2mos_d1c1q0 p_c2mos_d1c1q0 0 {vdd}
xc2mos_d1c1q0 clk1 d01 q_c2mos_d1c1q0 vgnd vnb p_c2mos_d1c1q0 p_c2mos_d1c1q0 tuvex__dff_c2mos_1
c_c2mos_d1c1q0 q_c2mos_d1c1q0 0 1e-14
vp_c2mos_d1c1q1 p_c2mos_d1c1q1 0 {vdd}
xc2mos_d1c1q1 clk1 d11 q_c2mos_d1c1q1 vgnd vnb p_c2mos_d1c1q1 p_c2mos_d1c1q1 tuvex__dff_c2mos_1
c_c2mos_d1c1q1 q_c2mos_d1c1q1 0 1e-14

* ------------------------------------------------------------------------------
* tuvex__dff_tspc_1
* ------------------------------------------------------------------------------
vp_tspc_d0c0q0 p_tspc_d0c0q0 0 {vdd}
xtspc_d0c0q0 clk0 d00 q_tspc_d0c0q0 vgnd vnb p_tspc_d0c0q0 p_tspc_d0c0q0 tuvex__dff_tspc_1
c_tspc_d0c0q0 q_tspc_d0c0q0 0 1e-14
vp_tspc_d0c0q1 p_tspc_d0c0q1 0 {vdd}
xtspc_d0c0q1 clk0 d10 q_tspc_d0c0q1 vgnd vnb p_tspc_d0c0q1 p_tspc_d0c0q1 tuvex__dff_tspc_1
c_tspc_d0c0q1 q_tspc_d0c0q1 0 1e-14
vp_tspc_d0c1q0 p_tspc_d0c1q0 0 {vdd}
xtspc_d0c1q0 clk1 d00 q_tspc_d0c1q0 vgnd vnb p_tspc_d0c1q0 p_tspc_d0c1q0 tuvex__dff_tspc_1
c_tspc_d0c1q0 q_tspc_d0c1q0 0 1e-14
vp_tspc_d0c1q1 p_tspc_d0c1q1 0 {vdd}
xtspc_d0c1q1 clk1 d10 q_tspc_d0c1q1 vgnd vnb p_tspc_d0c1q1 p_tspc_d0c1q1 tuvex__dff_tspc_1
c_tspc_d0c1q1 q_tspc_d0c1q1 0 1e-14
vp_tspc_d1c0q0 p_tspc_d1c0q0 0 {vdd}
xtspc_d1c0q0 clk0 d01 q_tspc_d1c0q0 vgnd vnb p_tspc_d1c0q0 p_tspc_d1c0q0 tuvex__dff_tspc_1
c_tspc_d1c0q0 q_tspc_d1c0q0 0 1e-14
vp_tspc_d1c0q1 p_tspc_d1c0q1 0 {vdd}
xtspc_d1c0q1 clk0 d11 q_tspc_d1c0q1 vgnd vnb p_tspc_d1c0q1 p_tspc_d1c0q1 tuvex__dff_tspc_1
c_tspc_d1c0q1 q_tspc_d1c0q1 0 1e-14
vp_tspc_d1c1q0 p_tspc_d1c1q0 0 {vdd}
xtspc_d1c1q0 clk1 d01 q_tspc_d1c1q0 vgnd vnb p_tspc_d1c1q0 p_tspc_d1c1q0 tuvex__dff_tspc_1
c_tspc_d1c1q0 q_tspc_d1c1q0 0 1e-14
vp_tspc_d1c1q1 p_tspc_d1c1q1 0 {vdd}
xtspc_d1c1q1 clk1 d11 q_tspc_d1c1q1 vgnd vnb p_tspc_d1c1q1 p_tspc_d1c1q1 tuvex__dff_tspc_1
c_tspc_d1c1q1 q_tspc_d1c1q1 0 1e-14

.control
set num_threads=1
tran 1e-10 0.0010000091 0 1e-05
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata hold.txt v(vref) v(q_tg_d0c0q0) v(xtg_d0c0q0.s1) v(xtg_d0c0q0.s2) v(xtg_d0c0q0.sf) v(xtg_d0c0q0.m1) v(xtg_d0c0q0.m2) v(xtg_d0c0q0.mf) i(vp_tg_d0c0q0) v(q_tg_d0c0q1) v(xtg_d0c0q1.s1) v(xtg_d0c0q1.s2) v(xtg_d0c0q1.sf) v(xtg_d0c0q1.m1) v(xtg_d0c0q1.m2) v(xtg_d0c0q1.mf) i(vp_tg_d0c0q1) v(q_tg_d0c1q0) v(xtg_d0c1q0.s1) v(xtg_d0c1q0.s2) v(xtg_d0c1q0.sf) v(xtg_d0c1q0.m1) v(xtg_d0c1q0.m2) v(xtg_d0c1q0.mf) i(vp_tg_d0c1q0) v(q_tg_d0c1q1) v(xtg_d0c1q1.s1) v(xtg_d0c1q1.s2) v(xtg_d0c1q1.sf) v(xtg_d0c1q1.m1) v(xtg_d0c1q1.m2) v(xtg_d0c1q1.mf) i(vp_tg_d0c1q1) v(q_tg_d1c0q0) v(xtg_d1c0q0.s1) v(xtg_d1c0q0.s2) v(xtg_d1c0q0.sf) v(xtg_d1c0q0.m1) v(xtg_d1c0q0.m2) v(xtg_d1c0q0.mf) i(vp_tg_d1c0q0) v(q_tg_d1c0q1) v(xtg_d1c0q1.s1) v(xtg_d1c0q1.s2) v(xtg_d1c0q1.sf) v(xtg_d1c0q1.m1) v(xtg_d1c0q1.m2) v(xtg_d1c0q1.mf) i(vp_tg_d1c0q1) v(q_tg_d1c1q0) v(xtg_d1c1q0.s1) v(xtg_d1c1q0.s2) v(xtg_d1c1q0.sf) v(xtg_d1c1q0.m1) v(xtg_d1c1q0.m2) v(xtg_d1c1q0.mf) i(vp_tg_d1c1q0) v(q_tg_d1c1q1) v(xtg_d1c1q1.s1) v(xtg_d1c1q1.s2) v(xtg_d1c1q1.sf) v(xtg_d1c1q1.m1) v(xtg_d1c1q1.m2) v(xtg_d1c1q1.mf) i(vp_tg_d1c1q1) v(q_c2mos_d0c0q0) v(xc2mos_d0c0q0.s1) v(xc2mos_d0c0q0.s2) v(xc2mos_d0c0q0.m1) v(xc2mos_d0c0q0.m2) i(vp_c2mos_d0c0q0) v(q_c2mos_d0c0q1) v(xc2mos_d0c0q1.s1) v(xc2mos_d0c0q1.s2) v(xc2mos_d0c0q1.m1) v(xc2mos_d0c0q1.m2) i(vp_c2mos_d0c0q1) v(q_c2mos_d0c1q0) v(xc2mos_d0c1q0.s1) v(xc2mos_d0c1q0.s2) v(xc2mos_d0c1q0.m1) v(xc2mos_d0c1q0.m2) i(vp_c2mos_d0c1q0) v(q_c2mos_d0c1q1) v(xc2mos_d0c1q1.s1) v(xc2mos_d0c1q1.s2) v(xc2mos_d0c1q1.m1) v(xc2mos_d0c1q1.m2) i(vp_c2mos_d0c1q1) v(q_c2mos_d1c0q0) v(xc2mos_d1c0q0.s1) v(xc2mos_d1c0q0.s2) v(xc2mos_d1c0q0.m1) v(xc2mos_d1c0q0.m2) i(vp_c2mos_d1c0q0) v(q_c2mos_d1c0q1) v(xc2mos_d1c0q1.s1) v(xc2mos_d1c0q1.s2) v(xc2mos_d1c0q1.m1) v(xc2mos_d1c0q1.m2) i(vp_c2mos_d1c0q1) v(q_c2mos_d1c1q0) v(xc2mos_d1c1q0.s1) v(xc2mos_d1c1q0.s2) v(xc2mos_d1c1q0.m1) v(xc2mos_d1c1q0.m2) i(vp_c2mos_d1c1q0) v(q_c2mos_d1c1q1) v(xc2mos_d1c1q1.s1) v(xc2mos_d1c1q1.s2) v(xc2mos_d1c1q1.m1) v(xc2mos_d1c1q1.m2) i(vp_c2mos_d1c1q1) v(q_tspc_d0c0q0) v(xtspc_d0c0q0.qb) v(xtspc_d0c0q0.x) v(xtspc_d0c0q0.y) v(xtspc_d0c0q0.clkb) v(xtspc_d0c0q0.clki) i(vp_tspc_d0c0q0) v(q_tspc_d0c0q1) v(xtspc_d0c0q1.qb) v(xtspc_d0c0q1.x) v(xtspc_d0c0q1.y) v(xtspc_d0c0q1.clkb) v(xtspc_d0c0q1.clki) i(vp_tspc_d0c0q1) v(q_tspc_d0c1q0) v(xtspc_d0c1q0.qb) v(xtspc_d0c1q0.y) v(xtspc_d0c1q0.clkb) v(xtspc_d0c1q0.clki) i(vp_tspc_d0c1q0) v(q_tspc_d0c1q1) v(xtspc_d0c1q1.qb) v(xtspc_d0c1q1.x) v(xtspc_d0c1q1.y) v(xtspc_d0c1q1.clkb) v(xtspc_d0c1q1.clki) i(vp_tspc_d0c1q1) v(q_tspc_d1c0q0) v(xtspc_d1c0q0.qb) v(xtspc_d1c0q0.x) v(xtspc_d1c0q0.y) v(xtspc_d1c0q0.clkb) v(xtspc_d1c0q0.clki) i(vp_tspc_d1c0q0) v(q_tspc_d1c0q1) v(xtspc_d1c0q1.qb) v(xtspc_d1c0q1.x) v(xtspc_d1c0q1.y) v(xtspc_d1c0q1.clkb) v(xtspc_d1c0q1.clki) i(vp_tspc_d1c0q1) v(q_tspc_d1c1q0) v(xtspc_d1c1q0.qb) v(xtspc_d1c1q0.x) v(xtspc_d1c1q0.y) v(xtspc_d1c1q0.clkb) v(xtspc_d1c1q0.clki) i(vp_tspc_d1c1q0) v(q_tspc_d1c1q1) v(xtspc_d1c1q1.qb) v(xtspc_d1c1q1.x) v(xtspc_d1c1q1.y) v(xtspc_d1c1q1.clkb) v(xtspc_d1c1q1.clki) i(vp_tspc_d1c1q1)
.endc
.end
