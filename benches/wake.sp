rsram wake: sleep released just after the edge that enters each state, then the first read
.param vdd=1.2
.param pattern=0
.include macro.inc
.include wake.stim

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

* a storage node holds under 1 fC, so the step is kept short in the hold
.tran 1u {tstop} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(sleep) v(xdut.vcell) v(xdut.hdr_off) v(xdut.dis) v(xdut.reg_en) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
rusage time
let vcell = v(xdut.vcell)
wrdata wake.dat all
.endc
.end
