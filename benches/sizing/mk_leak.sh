#!/bin/bash
# ==============================================================================
# mk_leak.sh  write the eight-state leakage deck of the extracted flip-flop
# ==============================================================================
# usage: bash mk_leak.sh tt|ss > leak_CORNER.sp
corner=$1
case "$corner" in
    tt) temp=25;  vdd=3.3 ;;
    ss) temp=100; vdd=3.0 ;;
    *)  echo "mk_leak.sh: corner must be tt or ss" >&2; exit 1 ;;
esac

echo "* leak_$corner.sp  static power of the extracted flip-flop in all eight states, $corner $temp C $vdd V"
echo "* written by mk_leak.sh"
echo ".include corner_$corner.spice"
echo ".include flop.spice"
echo ".temp $temp"
echo ".option gmin=1e-18 method=gear reltol=1e-4"
echo ".param vdd=$vdd"
echo
echo "* Each state has its own copy and sources. The bit is captured at 5 ns,"
echo "* CLK falls at 10 ns where the state needs it, and D moves at 15 ns."
for d in 0 1; do for k in 0 1; do for b in 0 1; do
    s=d${d}c${k}q${b}
    clk="pwl(0 0  5n 0  5.1n {vdd}"
    [ $k = 0 ] && clk="$clk  10n {vdd}  10.1n 0"
    echo
    echo "vdd_$s  vdd_$s  0 {vdd}"
    echo "vclk_$s clk_$s  0 $clk)"
    echo "vd_$s   d_$s    0 pwl(0 {$b*vdd}  15n {$b*vdd}  15.1n {$d*vdd})"
    echo "x$s clk_$s d_$s q_$s 0 0 vdd_$s vdd_$s tuvex__dff_tg_1"
    echo "cq_$s q_$s 0 10f"
done; done; done
echo
echo ".control"
echo "set num_threads=1"
echo "tran 10p 20u 0 200n"
for d in 0 1; do for k in 0 1; do for b in 0 1; do
    s=d${d}c${k}q${b}
    echo "let p_$s = -(v(vdd_$s)*i(vdd_$s) + v(clk_$s)*i(vclk_$s) + v(d_$s)*i(vd_$s))"
    echo "meas tran pw_$s find p_$s at=20u"
    echo "meas tran q_$s find v(q_$s) at=20u"
done; done; done
echo ".endc"
echo ".end"
