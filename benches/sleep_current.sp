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

* a storage node holds under 1 fC, so the step is kept short in the hold
.tran 1u {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.vcell) i(vdd) i(vddr) i(vbias_sup)
run
rusage time
let vcell = v(xdut.vcell)
let ivdd = -i(vdd)
let ivddr = -i(vddr)
let ibias = -i(vbias_sup)
wrdata sleep_current_0.dat all
* reset drops the save list, and the probes of the stimulus file alone would remain
alterparam supply_pass=1
reset
save v(clk) v(xdut.vcell) i(vdd) i(vddr) i(vbias_sup)
run
rusage time
let vcell = v(xdut.vcell)
let ivdd = -i(vdd)
let ivddr = -i(vddr)
let ibias = -i(vbias_sup)
wrdata sleep_current_1.dat all
.endc
.end
