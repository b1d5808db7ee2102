* ==============================================================================
* clocked.spice  free-running clock benches of the flip-flop decks
* ==============================================================================

* The deck defines the subcircuit flop (d clk q vdd vss). case.spice includes
* this file and then sets bench (ckq or pin) and the parameters below.

.param ckq=1 pin=2
.param gmin=1e-18 dbit=0

.option gmin={gmin} method=gear reltol=1e-4

.csparam bench={bench}
.csparam ckq={ckq}
.csparam pin={pin}
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* D toggles every 10 ns for ckq and holds dbit for pin. The times are written
* out, not computed, because a clock edge moved by rounding changes the time
* steps around it and the pin charge in the third digit.
.param d_low  = {bench == pin ? dbit*vdd : 0}
.param d_high = {bench == pin ? dbit*vdd : vdd}

vdd  vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vd   d   0 pulse({d_low} {d_high} 12.5n 0.1n 0.1n 9.9n 20n)
xff  d clk q vdd 0 flop
cq   q 0 10f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
let half = supply/2

* CLK to Q and toggle energy
if bench = ckq
  tran 2p 50n 0 5p
  let iclk = -i(vclk)
  let ivdd = -i(vdd)
  meas tran tq_rise trig v(clk) val=$&half rise=4 targ v(q) val=$&half td=35n rise=1
  meas tran tq_fall trig v(clk) val=$&half rise=5 targ v(q) val=$&half td=45n fall=1
  meas tran q_clk   integ iclk from=35n to=39.9n
  meas tran q_vdd   integ ivdd from=25n to=45n
  let e_toggle = (supply*q_vdd + 2*supply*q_clk)/2
  print e_toggle
end

* CLK pin charge over the edge and over the half cycle
if bench = pin
  tran 2p 40n 0 5p
  let iclk = -i(vclk)
  let ivdd = -i(vdd)
  meas tran q_rise_edge integ iclk from=25n to=25.1n
  meas tran q_fall_edge integ iclk from=30n to=30.1n
  meas tran q_rise_full integ iclk from=25n to=29.9n
  meas tran q_fall_full integ iclk from=30n to=34.9n
  meas tran q_vdd_cycle integ ivdd from=25n to=35n
  let c_edge = (q_rise_edge - q_fall_edge)/2/supply
  let c_full = (q_rise_full - q_fall_full)/2/supply
  let e_cycle = supply*q_vdd_cycle + supply*q_rise_full
  let p_clk = v(clk)*iclk
  meas tran e_clk_cycle integ p_clk from=25n to=35n
  let e_sources = supply*q_vdd_cycle + e_clk_cycle
  print c_edge c_full e_cycle e_sources
end
.endc
