rsram sleep current: idle awake at 1.2 V, then asleep, and the same again at the corner supply
.param vdd=1.2
.param pattern=0
.param supply_pass=0
.include macro.inc
.include sleep_current.stim
* the first pass runs every supply at 1.2 V for the awake reference, the second at the corner's vdd
.param vin={supply_pass == 0 ? 1.2 : vdd}

VDD VDD 0 {vin}
VDDR VDDR 0 {vin}

* KLU finds the operating point of the whole macro in seconds, where the default solver takes
* minutes. Trapezoidal steps, even damped with xmu=0.3, let fF storage nodes ring until whole rows
* of cells flipped as the step grew in a hold, and collapsed the step in a clocked run; gear does not.
.option klu vntol=1e-5 method=gear
.tran 1u {tstop} 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.vcell) i(vdd) i(vddr) i(vbias_sup)
run
let vcell = v(xdut.vcell)
let ivdd = -i(vdd)
let ivddr = -i(vddr)
let ibias = -i(vbias_sup)
wrdata sleep_current_0.dat v(clk) vcell ivdd ivddr ibias
alterparam supply_pass=1
reset
run
let vcell = v(xdut.vcell)
let ivdd = -i(vdd)
let ivddr = -i(vddr)
let ibias = -i(vbias_sup)
wrdata sleep_current_1.dat v(clk) vcell ivdd ivddr ibias
.endc
.end
