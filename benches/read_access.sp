rsram read access: ones over a column of zeros and zeros, read in turn
.param vdd=1.2
.param pattern=0
.include macro.inc
.include read_access.stim

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

.tran 1n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.pchb) v(xdut.ren) v(xdut.rwl14) v(xdut.rwl15)
run
rusage time
wrdata read_access.dat v(clk) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.pchb) v(xdut.ren) v(xdut.rwl14) v(xdut.rwl15)
.endc
.end
