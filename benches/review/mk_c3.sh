#!/bin/bash
# ==================================================================
# mk_c3.sh  write the eight-state leakage deck for one corner
# ==================================================================
corner=$1; cell=$2; deck=$3; extra=$4
if [ "$corner" = tt ]; then temp=25; vdd=3.3; else temp=100; vdd=3.0; fi
{
echo "* $deck.sp  $cell static power in all eight states, $corner"
echo ".include corner_$corner.spice"
echo ".include devices.spice"
echo ".include $cell.spice"
echo ".temp $temp"
echo ".option gmin=1e-18 method=gear reltol=1e-4"
echo ".param vdd=$vdd"
echo
echo "* Each state has its own flip-flop and sources. The bit is captured at"
echo "* 5 ns, CLK falls at 10 ns where the state needs it, D moves at 15 ns."
for d in 0 1; do for k in 0 1; do for b in 0 1; do
  s=d${d}c${k}q${b}
  clk="pwl(0 0  5n 0  5.1n {vdd}"
  [ $k = 0 ] && clk="$clk  10n {vdd}  10.1n 0"
  clk="$clk)"
  dsrc="pwl(0 {$b*vdd}  15n {$b*vdd}  15.1n {$d*vdd})"
  echo
  echo "vdd_$s  vdd_$s  0 {vdd}"
  echo "vclk_$s clk_$s  0 $clk"
  echo "vd_$s   d_$s    0 $dsrc"
  echo "x$s d_$s clk_$s q_$s vdd_$s 0 $cell $extra"
  echo "cq_$s q_$s 0 10f"
done; done; done
echo
echo ".control"
echo "set num_threads=1"
echo "tran 10p 20u 0 200n"
echo "let last = length(time)-1"
echo "let half = last"
for d in 0 1; do for k in 0 1; do for b in 0 1; do
  s=d${d}c${k}q${b}
  echo "let p_$s = -(v(vdd_$s)*i(vdd_$s) + v(clk_$s)*i(vclk_$s) + v(d_$s)*i(vd_$s))"
  echo "meas tran pw_$s find p_$s at=20u"
  echo "meas tran pw10_$s find p_$s at=10u"
  echo "meas tran q_$s find v(q_$s) at=20u"
  echo "meas tran s1_$s find v(x$s.s1) at=20u"
  echo "meas tran m1_$s find v(x$s.m1) at=20u"
done; done; done
echo ".endc"
echo ".end"
} > $deck.sp
