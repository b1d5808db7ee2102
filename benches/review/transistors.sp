* transistors review deck
* ==============================================================================
* transistors.sp  single g5v0d10v5 devices: off current, inverter transfer
* ==============================================================================

.include devices.spice

.param ioff=1 inv_dc=2
.param gmin=1e-18 w=0.42 l=0.5

* corner, bench and parameters of the case, written into its run folder
.include case.spice

.option gmin={gmin}

.csparam bench={bench}
.csparam ioff={ioff}
.csparam inv_dc={inv_dc}
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Off current
* ------------------------------------------------------------------------------

* Each device is off with its gate on its source and VDD across it: bare,
* with the junction areas of the wrappers, and at L = 4 um.
vdn   dn   0 {vdd}
vsp   sp   0 {vdd}
xn    dn   0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
xp    0 sp sp sp sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
vdnj  dnj  0 {vdd}
vspj  spj  0 {vdd}
xnj   dnj  0 0 0 nhv w={w} l={l}
xpj   0 spj spj spj phv w={w} l={l}
vdnl  dnl  0 {vdd}
vspl  spl  0 {vdd}
xnl   dnl  0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l=4
xpl   0 spl spl spl sky130_fd_pr__pfet_g5v0d10v5 w={w} l=4

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

vinv  vinv 0 {vdd}
vin   in   0 0
xni   out  in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
xpi   out  in vinv vinv sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* off current of each device
if bench = ioff
  op
  let ioff_n   = -i(vdn)
  let ioff_p   = -i(vsp)
  let ioff_nhv = -i(vdnj)
  let ioff_phv = -i(vspj)
  let ioff_nl4 = -i(vdnl)
  let ioff_pl4 = -i(vspl)
  print ioff_n ioff_p ioff_nhv ioff_phv ioff_nl4 ioff_pl4
end

* switching point, peak supply current and threshold voltages
if bench = inv_dc
  dc vin 0 $&supply 0.05
  let last = length(v(out))-1
  let ivdd = -i(vinv)
  meas dc v_switch when v(out)=v(in)
  meas dc i_peak max ivdd
  let out_in_low = v(out)[0]
  let out_in_high = v(out)[last]
  print out_in_low out_in_high
  op
  let vth_n = @m.xni.msky130_fd_pr__nfet_g5v0d10v5[vth]
  let vth_p = @m.xpi.msky130_fd_pr__pfet_g5v0d10v5[vth]
  print vth_n vth_p
end
.endc
.end
