rsram function: checkerboard and its inverse written and read back
.param vdd=1.2
.param pattern=0
.include macro.inc
.include function.stim

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

* KLU finds the operating point of the whole macro in seconds, where the default solver takes
* minutes. Trapezoidal steps, even damped with xmu=0.3, let fF storage nodes ring until whole rows
* of cells flipped as the step grew in a hold, and collapsed the step in a clocked run; gear does not.
.option klu vntol=1e-5 method=gear
.tran 0.5n {tstop} 0 0.5n

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
wrdata function.dat v(clk) v(ready) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
.endc
.end
