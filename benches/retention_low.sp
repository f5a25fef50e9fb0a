rsram retention one trim step low: one pattern held on the regulated rail, woken, two rows read back
.param vdd=1.2
* One transient a run saves ten transients in the whole of CI: the checkerboard at the low supply and
* its inverse at the high supply, so each process corner holds both patterns once.
.param pattern={vdd > 1.2 ? 1 : 0}
.include macro.inc
.include retention_low.stim
.param trim_offset=-1

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

* a storage node holds under 1 fC, so the step is kept short in the hold
.tran 1u {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
echo "level_v = $&level_v" > retention_low.params
echo "pattern = $&pattern_run" >> retention_low.params
save v(clk) v(ready) v(sleep) v(xdut.vcell) v(xdut.dis) v(xdut.hdr_off) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
rusage time
let vcell = v(xdut.vcell)
let dis = v(xdut.dis)
let hdr_off = v(xdut.hdr_off)
wrdata retention_low.dat v(clk) v(ready) v(sleep) vcell dis hdr_off v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 

* every cell on the 1 us grid of the .tran line, for the state check after wake
linearize
wrdata retention_low_cells.dat all
.endc
.end
