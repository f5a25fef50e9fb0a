Cell rail with DIS held high through a stopped clock, then released
.param vdd=1.2
.param process_id=0
.include ../design/trim.spice
.param level = {0.45 + 0.025*(trim_code - 1.5)}

* sequencer timing, outputs 0.3 ns after the clock edge, then the clock stops in DISCHARGE for 20 us
.param edge = 150p
.param t_block = 20.3n
.param t_open = 30.3n
.param t_discharge = 40.3n
.param t_release = 20.0403u
.param t_stop = 30.0403u
.csparam level={level}

* supplies
VDDR vddr 0 {vdd}

* controls through poly
VREN ren_src 0 PWL(0 0 {t_block} 0 {t_block + edge} {vdd})
XRREN ren_src reg_en 0 rppd w=1u l=0.5u
VHDR hdr_src 0 PWL(0 0 {t_open} 0 {t_open + edge} {vdd})
XRHDR hdr_src hdr_off 0 rppd w=1u l=0.5u
VDIS dis_src 0 PWL(0 0 {t_discharge} 0 {t_discharge + edge} {vdd} {t_release} {vdd} {t_release + edge} 0)
XRDIS dis_src dis 0 rppd w=1u l=0.5u
VT0 t0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
XRT0 t0_src trim0 0 rppd w=1u l=0.5u
VT1 t1_src 0 {vdd*floor(trim_code/2)}
XRT1 t1_src trim1 0 rppd w=1u l=0.5u

* sequencer output wire, about 40 um each
XCWREN reg_en 0 cparasitic c=6f
XCWHDR hdr_off 0 cparasitic c=6f
XCWDIS dis 0 cparasitic c=6f

* reference through 10 kOhm, bias current with its 1 GOhm output resistance
VREF vref_src 0 0.45
XRREF vref_src vref 0 rhigh w=0.5u l=3.5u
IBIAS vddr ibias 10n
RBIAS vddr ibias 1g

* rail, regulator and array, word lines and bitlines held low
XRAIL hdr_off dis vddr vcell 0 rs_rail
XREG vref ibias trim0 trim1 reg_en vddr vcell 0 rs_reg
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcell vddr 0 rs_array

* checkerboard, pattern 0 of the macro benches
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c1.q)={vdd} v(xarray.xr0c2.q)=0 v(xarray.xr0c3.q)={vdd} v(xarray.xr0c4.q)=0 v(xarray.xr0c5.q)={vdd} v(xarray.xr0c6.q)=0 v(xarray.xr0c7.q)={vdd}
+ v(xarray.xr0c8.q)=0 v(xarray.xr0c9.q)={vdd} v(xarray.xr0c10.q)=0 v(xarray.xr0c11.q)={vdd} v(xarray.xr0c12.q)=0 v(xarray.xr0c13.q)={vdd} v(xarray.xr0c14.q)=0 v(xarray.xr0c15.q)={vdd}
.ic v(xarray.xr1c0.q)={vdd} v(xarray.xr1c1.q)=0 v(xarray.xr1c2.q)={vdd} v(xarray.xr1c3.q)=0 v(xarray.xr1c4.q)={vdd} v(xarray.xr1c5.q)=0 v(xarray.xr1c6.q)={vdd} v(xarray.xr1c7.q)=0
+ v(xarray.xr1c8.q)={vdd} v(xarray.xr1c9.q)=0 v(xarray.xr1c10.q)={vdd} v(xarray.xr1c11.q)=0 v(xarray.xr1c12.q)={vdd} v(xarray.xr1c13.q)=0 v(xarray.xr1c14.q)={vdd} v(xarray.xr1c15.q)=0
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c1.q)={vdd} v(xarray.xr2c2.q)=0 v(xarray.xr2c3.q)={vdd} v(xarray.xr2c4.q)=0 v(xarray.xr2c5.q)={vdd} v(xarray.xr2c6.q)=0 v(xarray.xr2c7.q)={vdd}
+ v(xarray.xr2c8.q)=0 v(xarray.xr2c9.q)={vdd} v(xarray.xr2c10.q)=0 v(xarray.xr2c11.q)={vdd} v(xarray.xr2c12.q)=0 v(xarray.xr2c13.q)={vdd} v(xarray.xr2c14.q)=0 v(xarray.xr2c15.q)={vdd}
.ic v(xarray.xr3c0.q)={vdd} v(xarray.xr3c1.q)=0 v(xarray.xr3c2.q)={vdd} v(xarray.xr3c3.q)=0 v(xarray.xr3c4.q)={vdd} v(xarray.xr3c5.q)=0 v(xarray.xr3c6.q)={vdd} v(xarray.xr3c7.q)=0
+ v(xarray.xr3c8.q)={vdd} v(xarray.xr3c9.q)=0 v(xarray.xr3c10.q)={vdd} v(xarray.xr3c11.q)=0 v(xarray.xr3c12.q)={vdd} v(xarray.xr3c13.q)=0 v(xarray.xr3c14.q)={vdd} v(xarray.xr3c15.q)=0
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c1.q)={vdd} v(xarray.xr4c2.q)=0 v(xarray.xr4c3.q)={vdd} v(xarray.xr4c4.q)=0 v(xarray.xr4c5.q)={vdd} v(xarray.xr4c6.q)=0 v(xarray.xr4c7.q)={vdd}
+ v(xarray.xr4c8.q)=0 v(xarray.xr4c9.q)={vdd} v(xarray.xr4c10.q)=0 v(xarray.xr4c11.q)={vdd} v(xarray.xr4c12.q)=0 v(xarray.xr4c13.q)={vdd} v(xarray.xr4c14.q)=0 v(xarray.xr4c15.q)={vdd}
.ic v(xarray.xr5c0.q)={vdd} v(xarray.xr5c1.q)=0 v(xarray.xr5c2.q)={vdd} v(xarray.xr5c3.q)=0 v(xarray.xr5c4.q)={vdd} v(xarray.xr5c5.q)=0 v(xarray.xr5c6.q)={vdd} v(xarray.xr5c7.q)=0
+ v(xarray.xr5c8.q)={vdd} v(xarray.xr5c9.q)=0 v(xarray.xr5c10.q)={vdd} v(xarray.xr5c11.q)=0 v(xarray.xr5c12.q)={vdd} v(xarray.xr5c13.q)=0 v(xarray.xr5c14.q)={vdd} v(xarray.xr5c15.q)=0
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c1.q)={vdd} v(xarray.xr6c2.q)=0 v(xarray.xr6c3.q)={vdd} v(xarray.xr6c4.q)=0 v(xarray.xr6c5.q)={vdd} v(xarray.xr6c6.q)=0 v(xarray.xr6c7.q)={vdd}
+ v(xarray.xr6c8.q)=0 v(xarray.xr6c9.q)={vdd} v(xarray.xr6c10.q)=0 v(xarray.xr6c11.q)={vdd} v(xarray.xr6c12.q)=0 v(xarray.xr6c13.q)={vdd} v(xarray.xr6c14.q)=0 v(xarray.xr6c15.q)={vdd}
.ic v(xarray.xr7c0.q)={vdd} v(xarray.xr7c1.q)=0 v(xarray.xr7c2.q)={vdd} v(xarray.xr7c3.q)=0 v(xarray.xr7c4.q)={vdd} v(xarray.xr7c5.q)=0 v(xarray.xr7c6.q)={vdd} v(xarray.xr7c7.q)=0
+ v(xarray.xr7c8.q)={vdd} v(xarray.xr7c9.q)=0 v(xarray.xr7c10.q)={vdd} v(xarray.xr7c11.q)=0 v(xarray.xr7c12.q)={vdd} v(xarray.xr7c13.q)=0 v(xarray.xr7c14.q)={vdd} v(xarray.xr7c15.q)=0
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c1.q)={vdd} v(xarray.xr8c2.q)=0 v(xarray.xr8c3.q)={vdd} v(xarray.xr8c4.q)=0 v(xarray.xr8c5.q)={vdd} v(xarray.xr8c6.q)=0 v(xarray.xr8c7.q)={vdd}
+ v(xarray.xr8c8.q)=0 v(xarray.xr8c9.q)={vdd} v(xarray.xr8c10.q)=0 v(xarray.xr8c11.q)={vdd} v(xarray.xr8c12.q)=0 v(xarray.xr8c13.q)={vdd} v(xarray.xr8c14.q)=0 v(xarray.xr8c15.q)={vdd}
.ic v(xarray.xr9c0.q)={vdd} v(xarray.xr9c1.q)=0 v(xarray.xr9c2.q)={vdd} v(xarray.xr9c3.q)=0 v(xarray.xr9c4.q)={vdd} v(xarray.xr9c5.q)=0 v(xarray.xr9c6.q)={vdd} v(xarray.xr9c7.q)=0
+ v(xarray.xr9c8.q)={vdd} v(xarray.xr9c9.q)=0 v(xarray.xr9c10.q)={vdd} v(xarray.xr9c11.q)=0 v(xarray.xr9c12.q)={vdd} v(xarray.xr9c13.q)=0 v(xarray.xr9c14.q)={vdd} v(xarray.xr9c15.q)=0
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c1.q)={vdd} v(xarray.xr10c2.q)=0 v(xarray.xr10c3.q)={vdd} v(xarray.xr10c4.q)=0 v(xarray.xr10c5.q)={vdd} v(xarray.xr10c6.q)=0 v(xarray.xr10c7.q)={vdd}
+ v(xarray.xr10c8.q)=0 v(xarray.xr10c9.q)={vdd} v(xarray.xr10c10.q)=0 v(xarray.xr10c11.q)={vdd} v(xarray.xr10c12.q)=0 v(xarray.xr10c13.q)={vdd} v(xarray.xr10c14.q)=0 v(xarray.xr10c15.q)={vdd}
.ic v(xarray.xr11c0.q)={vdd} v(xarray.xr11c1.q)=0 v(xarray.xr11c2.q)={vdd} v(xarray.xr11c3.q)=0 v(xarray.xr11c4.q)={vdd} v(xarray.xr11c5.q)=0 v(xarray.xr11c6.q)={vdd} v(xarray.xr11c7.q)=0
+ v(xarray.xr11c8.q)={vdd} v(xarray.xr11c9.q)=0 v(xarray.xr11c10.q)={vdd} v(xarray.xr11c11.q)=0 v(xarray.xr11c12.q)={vdd} v(xarray.xr11c13.q)=0 v(xarray.xr11c14.q)={vdd} v(xarray.xr11c15.q)=0
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c1.q)={vdd} v(xarray.xr12c2.q)=0 v(xarray.xr12c3.q)={vdd} v(xarray.xr12c4.q)=0 v(xarray.xr12c5.q)={vdd} v(xarray.xr12c6.q)=0 v(xarray.xr12c7.q)={vdd}
+ v(xarray.xr12c8.q)=0 v(xarray.xr12c9.q)={vdd} v(xarray.xr12c10.q)=0 v(xarray.xr12c11.q)={vdd} v(xarray.xr12c12.q)=0 v(xarray.xr12c13.q)={vdd} v(xarray.xr12c14.q)=0 v(xarray.xr12c15.q)={vdd}
.ic v(xarray.xr13c0.q)={vdd} v(xarray.xr13c1.q)=0 v(xarray.xr13c2.q)={vdd} v(xarray.xr13c3.q)=0 v(xarray.xr13c4.q)={vdd} v(xarray.xr13c5.q)=0 v(xarray.xr13c6.q)={vdd} v(xarray.xr13c7.q)=0
+ v(xarray.xr13c8.q)={vdd} v(xarray.xr13c9.q)=0 v(xarray.xr13c10.q)={vdd} v(xarray.xr13c11.q)=0 v(xarray.xr13c12.q)={vdd} v(xarray.xr13c13.q)=0 v(xarray.xr13c14.q)={vdd} v(xarray.xr13c15.q)=0
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c1.q)={vdd} v(xarray.xr14c2.q)=0 v(xarray.xr14c3.q)={vdd} v(xarray.xr14c4.q)=0 v(xarray.xr14c5.q)={vdd} v(xarray.xr14c6.q)=0 v(xarray.xr14c7.q)={vdd}
+ v(xarray.xr14c8.q)=0 v(xarray.xr14c9.q)={vdd} v(xarray.xr14c10.q)=0 v(xarray.xr14c11.q)={vdd} v(xarray.xr14c12.q)=0 v(xarray.xr14c13.q)={vdd} v(xarray.xr14c14.q)=0 v(xarray.xr14c15.q)={vdd}
.ic v(xarray.xr15c0.q)={vdd} v(xarray.xr15c1.q)=0 v(xarray.xr15c2.q)={vdd} v(xarray.xr15c3.q)=0 v(xarray.xr15c4.q)={vdd} v(xarray.xr15c5.q)=0 v(xarray.xr15c6.q)={vdd} v(xarray.xr15c7.q)=0
+ v(xarray.xr15c8.q)={vdd} v(xarray.xr15c9.q)=0 v(xarray.xr15c10.q)={vdd} v(xarray.xr15c11.q)=0 v(xarray.xr15c12.q)={vdd} v(xarray.xr15c13.q)=0 v(xarray.xr15c14.q)={vdd} v(xarray.xr15c15.q)=0

* With SPARSE the operating point at ff 1.32 V 100 C hung in gmin stepping once the header grew
* to 48 um, and KLU finds it in seconds.
.option klu method=gear reltol=1e-4
* a storage node holds under 1 fC, so the step is kept short in the hold
.tran 1n {t_stop} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "level_v = $&level" > discharge.params
save v(vcell) v(dis) i(vddr)
* both diagonals, as in the macro benches
save v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr1c1.q) v(xarray.xr1c1.qb) v(xarray.xr2c2.q)
save v(xarray.xr2c2.qb) v(xarray.xr3c3.q) v(xarray.xr3c3.qb) v(xarray.xr4c4.q) v(xarray.xr4c4.qb)
save v(xarray.xr5c5.q) v(xarray.xr5c5.qb) v(xarray.xr6c6.q) v(xarray.xr6c6.qb) v(xarray.xr7c7.q)
save v(xarray.xr7c7.qb) v(xarray.xr8c8.q) v(xarray.xr8c8.qb) v(xarray.xr9c9.q) v(xarray.xr9c9.qb)
save v(xarray.xr10c10.q) v(xarray.xr10c10.qb) v(xarray.xr11c11.q) v(xarray.xr11c11.qb)
save v(xarray.xr12c12.q) v(xarray.xr12c12.qb) v(xarray.xr13c13.q) v(xarray.xr13c13.qb)
save v(xarray.xr14c14.q) v(xarray.xr14c14.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
save v(xarray.xr0c15.q) v(xarray.xr0c15.qb) v(xarray.xr1c14.q) v(xarray.xr1c14.qb)
save v(xarray.xr2c13.q) v(xarray.xr2c13.qb) v(xarray.xr3c12.q) v(xarray.xr3c12.qb)
save v(xarray.xr4c11.q) v(xarray.xr4c11.qb) v(xarray.xr5c10.q) v(xarray.xr5c10.qb) v(xarray.xr6c9.q)
save v(xarray.xr6c9.qb) v(xarray.xr7c8.q) v(xarray.xr7c8.qb) v(xarray.xr8c7.q) v(xarray.xr8c7.qb)
save v(xarray.xr9c6.q) v(xarray.xr9c6.qb) v(xarray.xr10c5.q) v(xarray.xr10c5.qb) v(xarray.xr11c4.q)
save v(xarray.xr11c4.qb) v(xarray.xr12c3.q) v(xarray.xr12c3.qb) v(xarray.xr13c2.q)
save v(xarray.xr13c2.qb) v(xarray.xr14c1.q) v(xarray.xr14c1.qb) v(xarray.xr15c0.q)
save v(xarray.xr15c0.qb)
run
rusage time
let ivddr = -i(vddr)
wrdata discharge.dat all
.endc
.end
