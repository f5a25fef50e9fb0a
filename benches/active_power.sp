rsram active power: alternating writes and reads at 100 MHz
.param vdd=1.2
.param pattern=0
.include macro.inc
.include active_power.stim

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

.tran 1n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) i(vdd) i(vddr) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
rusage time
let ivdd = -i(vdd)
let ivddr = -i(vddr)
wrdata active_power.dat v(clk) v(ready) ivdd ivddr v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
.endc
.end
