#!/bin/bash
# ==================================================================
# run_c1_op.sh  write a state by transient, then seeded op
# ==================================================================
set -e
corner=$1; cell=$2
if [ "$corner" = tt ]; then temp=25; vdd=3.3; else temp=100; vdd=3.0; fi
nodes="xff.a1 xff.x xff.y xff.a2 xff.qb xff.a3 q d clk"

# write deck
write=c1_write_${cell}_${corner}
cat > $write.sp <<DECK
* $write.sp  write D=1 with CLK stopped high, then D=0, 20 ns
.include corner_$corner.spice
.include devices.spice
.include $cell.spice
.temp $temp
.option gmin=1e-18 method=gear reltol=1e-4
.param vdd=$vdd

vdd  vdd 0 {vdd}
vclk clk 0 pwl(0 0  5n 0  5.1n {vdd})
vd   d   0 pwl(0 {vdd}  10n {vdd}  10.1n 0)

xff d clk q vdd 0 $cell
cq  q 0 10f

.control
set num_threads=1
tran 10p 20n
let last = length(time)-1
$(for n in $nodes; do echo "print v($n)[last]"; done)
print -i(vdd)[last]
.endc
.end
DECK
ngspice -b $write.sp > $write.log 2>&1

# seeded operating point deck
op=c1_op_${cell}_${corner}
{
echo "* $op.sp  op seeded by .nodeset from the end of $write"
echo ".include corner_$corner.spice"
echo ".include devices.spice"
echo ".include $cell.spice"
echo ".temp $temp"
echo ".option gmin=1e-18"
echo ".param vdd=$vdd"
echo
echo "vdd  vdd 0 {vdd}"
echo "vclk clk 0 {vdd}"
echo "vd   d   0 0"
echo
echo "xff d clk q vdd 0 $cell"
echo "cq  q 0 10f"
echo
for n in $nodes; do
  value=$(awk -v n="v($n)[last]" '$1==n{print $3}' $write.log)
  case $n in d|clk) ;; *) echo ".nodeset v($n)=$value";; esac
done
echo
echo ".control"
echo "set num_threads=1"
echo "op"
for n in $nodes; do echo "print v($n)"; done
echo "print -i(vdd)"
echo ".endc"
echo ".end"
} > $op.sp
ngspice -b $op.sp > $op.log 2>&1
paste <(grep "^v(\|^-i" $write.log | awk '{print $1, $3}') <(grep "^v(\|^-i" $op.log | awk '{print $3}') | column -t
