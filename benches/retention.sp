rsram retention: one pattern held on the regulated rail, woken and read back
.param vdd=1.2
.param pattern=0
.include macro.inc
.include retention.stim

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}

* A storage node holds under 1 fC, below the charge that the step control counts, so a long step
* in the hold can land every cell in its other state unseen. TMAX 100 ns keeps the step short.
.tran 1u {tstop} 0 100n

.control
set wr_singlescale
set wr_vecnames
echo "level_v = $&level_v" > retention.params
echo "pattern = $&pattern_run" >> retention.params
save v(clk) v(ready) v(sleep) v(xdut.vcell) v(xdut.dis) v(xdut.hdr_off) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) 
run
rusage time
let vcell = v(xdut.vcell)
let dis = v(xdut.dis)
let hdr_off = v(xdut.hdr_off)
* everything saved, the probed cells of the stimulus file too
wrdata retention.dat all
.endc
.end
