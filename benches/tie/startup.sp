* Tie cell start-up
* ==============================================================================
* startup.sp  tie cell power-up and wrong-state recovery
* ==============================================================================

* Junction gmin would add about 3 pA to every node, as much as the off
* nfet leaks, and the wrong state ends only by leakage.
.option gmin=1e-18 method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Power-up: supply ramps from 0 V in 1 us, every node starts at 0 V
* ------------------------------------------------------------------------------

vramp  vramp 0 pwl(0 0  1u {vdd})
xramp  0 0 vramp vramp hi_ramp lo_ramp tuvex__tie_1

* ------------------------------------------------------------------------------
* Wrong state: supply steady, HI starts at 0 V and LO at the supply
* ------------------------------------------------------------------------------

vheld  vheld 0 {vdd}
xheld  0 0 vheld vheld hi_held lo_held tuvex__tie_1
.ic v(hi_held)=0 v(lo_held)={vdd}

* ------------------------------------------------------------------------------
* Hand figure inputs: wrong state forced by sources
* ------------------------------------------------------------------------------

vforced  vforced 0 {vdd}
vlo      lo_forced 0 dc {vdd} ac 1
vhi      hi_forced 0 dc 0     ac 0
xforced  0 0 vforced vforced hi_forced lo_forced tuvex__tie_1

.control
set num_threads=1

* power-up, judged against the final supply over 5 us
tran 1n 5u 0 1n
let supply     = v(vramp)[length(time) - 1]
let wrong      = (v(hi_ramp) lt 0.9 * supply) or (v(lo_ramp) gt 0.1 * supply)
let last_wrong = vecmax(vector(length(time)) * wrong)
let powerup_us = time[min(last_wrong + 1, length(time) - 1)] * 1e6
print powerup_us

* Recovery reads the first sample after HI last stood below 90 % of the
* supply. A cell still in the wrong state at the stop time reads 2000 us.
tran 0.1u 2m 0 0.1u
let supply      = v(vheld)[length(time) - 1]
let wrong       = v(hi_held) lt 0.9 * supply
let last_wrong  = vecmax(vector(length(time)) * wrong)
let recovery_us = time[min(last_wrong + 1, length(time) - 1)] * 1e6
print recovery_us

* leakage of LO and HI, and with 0.1 V of gate drive
op
let lo_pa    = -i(vlo) * 1e12
let hi_pa    = i(vhi) * 1e12
let drive    = v(vforced) - 0.1
set drive    = "$&drive"
set supply   = "$&v(vforced)"
print lo_pa hi_pa
alter vhi dc = 0.1
op
let lo_on_pa = -i(vlo) * 1e12
print lo_on_pa
alter vhi dc = 0
alter vlo dc = $drive
op
let hi_on_pa = i(vhi) * 1e12
print hi_on_pa
alter vlo dc = $supply

* node and coupling capacitance at 1 MHz
ac lin 1 1meg 1meg
let lo_ff    = -imag(i(vlo)) / (2 * pi * 1e6) * 1e15
let cross_ff = imag(i(vhi)) / (2 * pi * 1e6) * 1e15
print lo_ff cross_ff
alter vlo ac = 0
alter vhi ac = 1
ac lin 1 1meg 1meg
let hi_ff    = -imag(i(vhi)) / (2 * pi * 1e6) * 1e15
print hi_ff
.endc
.end
