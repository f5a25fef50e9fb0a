rsram retention one trim step low: one pattern held on the regulated rail, woken and read back
.param vdd=1.2
* One transient a run saves ten transients in the whole of CI: the checkerboard at the low supply and
* its inverse at the high supply, so each process corner holds both patterns once.
.param pattern={vdd > 1.2 ? 1 : 0}
.csparam pattern_held={pattern}
.include macro.inc
.include retention.stim
.param trim_offset=-1

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

* KLU finds the operating point of the whole macro in seconds, where the default solver takes
* minutes. Trapezoidal steps, even damped with xmu=0.3, let fF storage nodes ring until whole rows
* of cells flipped as the step grew in a hold, and collapsed the step in a clocked run; gear does not.
.option klu vntol=1e-5 method=gear
.tran 1u {tstop} 0 1u

.control
set wr_singlescale
set wr_vecnames
echo "level_v = $&level_v" > retention_low.params
echo "pattern = $&pattern_held" >> retention_low.params
save v(clk) v(ready) v(sleep) v(xdut.vcell) v(xdut.dis) v(xdut.hdr_off) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
let vcell = v(xdut.vcell)
let dis = v(xdut.dis)
let hdr_off = v(xdut.hdr_off)
wrdata retention_low.dat v(clk) v(ready) v(sleep) vcell dis hdr_off v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
.endc
.end
