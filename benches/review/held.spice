* ==============================================================================
* held.spice  held-state benches of the flip-flop decks
* ==============================================================================

* The deck defines the subcircuit flop (d clk q vdd vss) and its storage nodes
* in the control variable nodes. case.spice includes this file and then sets
* bench (hold, leakage or op) and the parameters below.

.param hold=1 leakage=2 op=3
.param gmin=1e-18 bit=1 clk_end=1 d_end=0 d_early=0 tstop=50u tsave=50n

.option gmin={gmin} method=gear reltol=1e-4

.csparam bench={bench}
.csparam hold={hold}
.csparam leakage={leakage}
.csparam op={op}
.csparam supply={vdd}
.csparam bit={bit}
.csparam tstop={tstop}
.csparam tsave={tsave}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* CLK rises at 5 ns and captures bit, then falls at 10 ns unless clk_end is 1.
* D moves from bit to d_end at 10 ns if d_early is 1, else at 15 ns. The dc
* values are the final levels, which an operating point uses.
.param d_mid = {d_early ? d_end*vdd : bit*vdd}

vdd  vdd 0 {vdd}
vclk clk 0 dc {clk_end*vdd} pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n {clk_end*vdd})
vd   d   0 dc {d_end*vdd} pwl(0 {bit*vdd}  10n {bit*vdd}  10.1n {d_mid}  15n {d_mid}  15.1n {d_end*vdd})
xff  d clk q vdd 0 flop
cq   q 0 10f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half = supply/2

* one state held until tstop: Q, storage nodes, power, device currents
if bench = hold
  tran 10p $&tstop 0 $&tsave
  let last = length(time)-1
  let power = -(v(vdd)*i(vdd) + v(clk)*i(vclk) + v(d)*i(vd))
  let q_end = v(q)[last]
  let p_end = power[last]
  print q_end p_end
  foreach node $nodes
    let v_{$node} = v(xff.{$node})[last]
    print v_{$node}
  end
  if bit = 1
    meas tran t_lost when v(q)=$&half fall=1
  else
    meas tran t_lost when v(q)=$&half rise=1
  end
  show m : id
end

* static power of the eight states of D, CLK and the stored bit after 20 us,
* one transient each
if bench = leakage
  foreach dv 0 1
    foreach cv 0 1
      foreach bv 0 1
        alterparam d_end = $dv
        alterparam clk_end = $cv
        alterparam bit = $bv
        reset
        tran 10p 20u 0 200n
        let last = length(time)-1
        let power = -(v(vdd)*i(vdd) + v(clk)*i(vclk) + v(d)*i(vd))
        let pw_d{$dv}c{$cv}q{$bv} = power[last]
        let q_d{$dv}c{$cv}q{$bv} = v(q)[last]
        meas tran early_d{$dv}c{$cv}q{$bv} find power at=200n
        print pw_d{$dv}c{$cv}q{$bv} q_d{$dv}c{$cv}q{$bv}
      end
    end
  end
end

* operating point at the final CLK and D levels, seeded by the .nodeset lines
* that case.spice may hold
if bench = op
  op
  let q_op = v(q)
  let i_op = -i(vdd)
  let p_op = -(v(vdd)*i(vdd) + v(clk)*i(vclk) + v(d)*i(vd))
  print q_op i_op p_op
end
.endc
