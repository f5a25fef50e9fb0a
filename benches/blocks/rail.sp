Cell rail through sleep entry, discharge, regulation and wake
.param vdd=1.2
.param process_id=0
.include design/trim.spice
.param level = {0.45 + 0.025*(trim_code - 1.5)}

* sequencer timing, outputs 0.3 ns after the clock edge
.param edge = 150p
.param t_block = 20.3n
.param t_open = 30.3n
.param t_discharge = 40.3n
.param t_retain = 80.3n
.param t_wake = 250.0003u
.param t_stop = 250.1u

* for the measures
.csparam level={level}
.csparam vdd={vdd}
.csparam t_retain={t_retain}
.csparam t_wake={t_wake}
.csparam t_stop={t_stop}

* supplies
VDDR vddr 0 {vdd}

* controls through poly
VREN ren_src 0 PWL(0 0 {t_block} 0 {t_block + edge} {vdd} {t_wake} {vdd} {t_wake + edge} 0)
XRREN ren_src reg_en 0 rppd w=1u l=0.5u
VHDR hdr_src 0 PWL(0 0 {t_open} 0 {t_open + edge} {vdd} {t_wake} {vdd} {t_wake + edge} 0)
XRHDR hdr_src hdr_off 0 rppd w=1u l=0.5u
VDIS dis_src 0 PWL(0 0 {t_discharge} 0 {t_discharge + edge} {vdd} {t_retain} {vdd} {t_retain + edge} 0)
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

* checkerboard
.ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c1.q)=0 v(xarray.xr0c2.q)={vdd} v(xarray.xr0c3.q)=0 v(xarray.xr0c4.q)={vdd} v(xarray.xr0c5.q)=0 v(xarray.xr0c6.q)={vdd} v(xarray.xr0c7.q)=0
+ v(xarray.xr0c8.q)={vdd} v(xarray.xr0c9.q)=0 v(xarray.xr0c10.q)={vdd} v(xarray.xr0c11.q)=0 v(xarray.xr0c12.q)={vdd} v(xarray.xr0c13.q)=0 v(xarray.xr0c14.q)={vdd} v(xarray.xr0c15.q)=0
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c1.q)={vdd} v(xarray.xr1c2.q)=0 v(xarray.xr1c3.q)={vdd} v(xarray.xr1c4.q)=0 v(xarray.xr1c5.q)={vdd} v(xarray.xr1c6.q)=0 v(xarray.xr1c7.q)={vdd}
+ v(xarray.xr1c8.q)=0 v(xarray.xr1c9.q)={vdd} v(xarray.xr1c10.q)=0 v(xarray.xr1c11.q)={vdd} v(xarray.xr1c12.q)=0 v(xarray.xr1c13.q)={vdd} v(xarray.xr1c14.q)=0 v(xarray.xr1c15.q)={vdd}
.ic v(xarray.xr2c0.q)={vdd} v(xarray.xr2c1.q)=0 v(xarray.xr2c2.q)={vdd} v(xarray.xr2c3.q)=0 v(xarray.xr2c4.q)={vdd} v(xarray.xr2c5.q)=0 v(xarray.xr2c6.q)={vdd} v(xarray.xr2c7.q)=0
+ v(xarray.xr2c8.q)={vdd} v(xarray.xr2c9.q)=0 v(xarray.xr2c10.q)={vdd} v(xarray.xr2c11.q)=0 v(xarray.xr2c12.q)={vdd} v(xarray.xr2c13.q)=0 v(xarray.xr2c14.q)={vdd} v(xarray.xr2c15.q)=0
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c1.q)={vdd} v(xarray.xr3c2.q)=0 v(xarray.xr3c3.q)={vdd} v(xarray.xr3c4.q)=0 v(xarray.xr3c5.q)={vdd} v(xarray.xr3c6.q)=0 v(xarray.xr3c7.q)={vdd}
+ v(xarray.xr3c8.q)=0 v(xarray.xr3c9.q)={vdd} v(xarray.xr3c10.q)=0 v(xarray.xr3c11.q)={vdd} v(xarray.xr3c12.q)=0 v(xarray.xr3c13.q)={vdd} v(xarray.xr3c14.q)=0 v(xarray.xr3c15.q)={vdd}
.ic v(xarray.xr4c0.q)={vdd} v(xarray.xr4c1.q)=0 v(xarray.xr4c2.q)={vdd} v(xarray.xr4c3.q)=0 v(xarray.xr4c4.q)={vdd} v(xarray.xr4c5.q)=0 v(xarray.xr4c6.q)={vdd} v(xarray.xr4c7.q)=0
+ v(xarray.xr4c8.q)={vdd} v(xarray.xr4c9.q)=0 v(xarray.xr4c10.q)={vdd} v(xarray.xr4c11.q)=0 v(xarray.xr4c12.q)={vdd} v(xarray.xr4c13.q)=0 v(xarray.xr4c14.q)={vdd} v(xarray.xr4c15.q)=0
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c1.q)={vdd} v(xarray.xr5c2.q)=0 v(xarray.xr5c3.q)={vdd} v(xarray.xr5c4.q)=0 v(xarray.xr5c5.q)={vdd} v(xarray.xr5c6.q)=0 v(xarray.xr5c7.q)={vdd}
+ v(xarray.xr5c8.q)=0 v(xarray.xr5c9.q)={vdd} v(xarray.xr5c10.q)=0 v(xarray.xr5c11.q)={vdd} v(xarray.xr5c12.q)=0 v(xarray.xr5c13.q)={vdd} v(xarray.xr5c14.q)=0 v(xarray.xr5c15.q)={vdd}
.ic v(xarray.xr6c0.q)={vdd} v(xarray.xr6c1.q)=0 v(xarray.xr6c2.q)={vdd} v(xarray.xr6c3.q)=0 v(xarray.xr6c4.q)={vdd} v(xarray.xr6c5.q)=0 v(xarray.xr6c6.q)={vdd} v(xarray.xr6c7.q)=0
+ v(xarray.xr6c8.q)={vdd} v(xarray.xr6c9.q)=0 v(xarray.xr6c10.q)={vdd} v(xarray.xr6c11.q)=0 v(xarray.xr6c12.q)={vdd} v(xarray.xr6c13.q)=0 v(xarray.xr6c14.q)={vdd} v(xarray.xr6c15.q)=0
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c1.q)={vdd} v(xarray.xr7c2.q)=0 v(xarray.xr7c3.q)={vdd} v(xarray.xr7c4.q)=0 v(xarray.xr7c5.q)={vdd} v(xarray.xr7c6.q)=0 v(xarray.xr7c7.q)={vdd}
+ v(xarray.xr7c8.q)=0 v(xarray.xr7c9.q)={vdd} v(xarray.xr7c10.q)=0 v(xarray.xr7c11.q)={vdd} v(xarray.xr7c12.q)=0 v(xarray.xr7c13.q)={vdd} v(xarray.xr7c14.q)=0 v(xarray.xr7c15.q)={vdd}
.ic v(xarray.xr8c0.q)={vdd} v(xarray.xr8c1.q)=0 v(xarray.xr8c2.q)={vdd} v(xarray.xr8c3.q)=0 v(xarray.xr8c4.q)={vdd} v(xarray.xr8c5.q)=0 v(xarray.xr8c6.q)={vdd} v(xarray.xr8c7.q)=0
+ v(xarray.xr8c8.q)={vdd} v(xarray.xr8c9.q)=0 v(xarray.xr8c10.q)={vdd} v(xarray.xr8c11.q)=0 v(xarray.xr8c12.q)={vdd} v(xarray.xr8c13.q)=0 v(xarray.xr8c14.q)={vdd} v(xarray.xr8c15.q)=0
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c1.q)={vdd} v(xarray.xr9c2.q)=0 v(xarray.xr9c3.q)={vdd} v(xarray.xr9c4.q)=0 v(xarray.xr9c5.q)={vdd} v(xarray.xr9c6.q)=0 v(xarray.xr9c7.q)={vdd}
+ v(xarray.xr9c8.q)=0 v(xarray.xr9c9.q)={vdd} v(xarray.xr9c10.q)=0 v(xarray.xr9c11.q)={vdd} v(xarray.xr9c12.q)=0 v(xarray.xr9c13.q)={vdd} v(xarray.xr9c14.q)=0 v(xarray.xr9c15.q)={vdd}
.ic v(xarray.xr10c0.q)={vdd} v(xarray.xr10c1.q)=0 v(xarray.xr10c2.q)={vdd} v(xarray.xr10c3.q)=0 v(xarray.xr10c4.q)={vdd} v(xarray.xr10c5.q)=0 v(xarray.xr10c6.q)={vdd} v(xarray.xr10c7.q)=0
+ v(xarray.xr10c8.q)={vdd} v(xarray.xr10c9.q)=0 v(xarray.xr10c10.q)={vdd} v(xarray.xr10c11.q)=0 v(xarray.xr10c12.q)={vdd} v(xarray.xr10c13.q)=0 v(xarray.xr10c14.q)={vdd} v(xarray.xr10c15.q)=0
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c1.q)={vdd} v(xarray.xr11c2.q)=0 v(xarray.xr11c3.q)={vdd} v(xarray.xr11c4.q)=0 v(xarray.xr11c5.q)={vdd} v(xarray.xr11c6.q)=0 v(xarray.xr11c7.q)={vdd}
+ v(xarray.xr11c8.q)=0 v(xarray.xr11c9.q)={vdd} v(xarray.xr11c10.q)=0 v(xarray.xr11c11.q)={vdd} v(xarray.xr11c12.q)=0 v(xarray.xr11c13.q)={vdd} v(xarray.xr11c14.q)=0 v(xarray.xr11c15.q)={vdd}
.ic v(xarray.xr12c0.q)={vdd} v(xarray.xr12c1.q)=0 v(xarray.xr12c2.q)={vdd} v(xarray.xr12c3.q)=0 v(xarray.xr12c4.q)={vdd} v(xarray.xr12c5.q)=0 v(xarray.xr12c6.q)={vdd} v(xarray.xr12c7.q)=0
+ v(xarray.xr12c8.q)={vdd} v(xarray.xr12c9.q)=0 v(xarray.xr12c10.q)={vdd} v(xarray.xr12c11.q)=0 v(xarray.xr12c12.q)={vdd} v(xarray.xr12c13.q)=0 v(xarray.xr12c14.q)={vdd} v(xarray.xr12c15.q)=0
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c1.q)={vdd} v(xarray.xr13c2.q)=0 v(xarray.xr13c3.q)={vdd} v(xarray.xr13c4.q)=0 v(xarray.xr13c5.q)={vdd} v(xarray.xr13c6.q)=0 v(xarray.xr13c7.q)={vdd}
+ v(xarray.xr13c8.q)=0 v(xarray.xr13c9.q)={vdd} v(xarray.xr13c10.q)=0 v(xarray.xr13c11.q)={vdd} v(xarray.xr13c12.q)=0 v(xarray.xr13c13.q)={vdd} v(xarray.xr13c14.q)=0 v(xarray.xr13c15.q)={vdd}
.ic v(xarray.xr14c0.q)={vdd} v(xarray.xr14c1.q)=0 v(xarray.xr14c2.q)={vdd} v(xarray.xr14c3.q)=0 v(xarray.xr14c4.q)={vdd} v(xarray.xr14c5.q)=0 v(xarray.xr14c6.q)={vdd} v(xarray.xr14c7.q)=0
+ v(xarray.xr14c8.q)={vdd} v(xarray.xr14c9.q)=0 v(xarray.xr14c10.q)={vdd} v(xarray.xr14c11.q)=0 v(xarray.xr14c12.q)={vdd} v(xarray.xr14c13.q)=0 v(xarray.xr14c14.q)={vdd} v(xarray.xr14c15.q)=0
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c1.q)={vdd} v(xarray.xr15c2.q)=0 v(xarray.xr15c3.q)={vdd} v(xarray.xr15c4.q)=0 v(xarray.xr15c5.q)={vdd} v(xarray.xr15c6.q)=0 v(xarray.xr15c7.q)={vdd}
+ v(xarray.xr15c8.q)=0 v(xarray.xr15c9.q)={vdd} v(xarray.xr15c10.q)=0 v(xarray.xr15c11.q)={vdd} v(xarray.xr15c12.q)=0 v(xarray.xr15c13.q)={vdd} v(xarray.xr15c14.q)=0 v(xarray.xr15c15.q)={vdd}

.option method=gear reltol=1e-4
* a storage node holds under 1 fC, so the step is kept short in the hold
.tran 1n {t_stop} 0 100n

.control
set num_threads=1
save v(vcell) v(hdr_off) v(dis) v(reg_en) i(vddr)
save v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb)
save v(xarray.xr15c0.q) v(xarray.xr15c0.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
run

* smallest signed margin of the corner cells, negative once one of them flips
let ones_0 = vecmin(v(xarray.xr0c0.q) - v(xarray.xr0c0.qb))
let zeros_0 = vecmin(v(xarray.xr0c1.qb) - v(xarray.xr0c1.q))
let zeros_15 = vecmin(v(xarray.xr15c0.qb) - v(xarray.xr15c0.q))
let ones_15 = vecmin(v(xarray.xr15c15.q) - v(xarray.xr15c15.qb))
compose margins values $&ones_0 $&zeros_0 $&zeros_15 $&ones_15
let margin_mv = 1000*vecmin(margins)

* discharge and sleep
meas tran rail_after_discharge_v find v(vcell) at=$&t_retain
meas tran rail_min_v min v(vcell) from=$&t_retain to=$&t_wake
let settled_v = level + 0.02
meas tran t_settled when v(vcell)=$&settled_v fall=1 td=$&t_retain
let settle_us = (t_settled - t_retain)*1e6
meas tran rail_end_v find v(vcell) at=$&t_wake
let level_error_mv = (rail_end_v - level)*1000

* rebound above the settled rail, after the last approach to within 0.2 mV of the sleep minimum
let floor_v = rail_min_v + 2e-4
meas tran t_floor when v(vcell)=$&floor_v fall=last from=$&t_retain to=$&t_wake
meas tran rail_rebound_v max v(vcell) from=$&t_floor to=$&t_wake
let overshoot_mv = (rail_rebound_v - rail_end_v)*1000

* wake, from HDR_OFF falling to the rail within 30 mV of VDDR, where READY may rise
let restored_v = vdd - 0.03
let header_on_v = vdd/2
* Taken as one trigger and target, because two absolute times near 250 us keep only 0.1 ns.
meas tran restore_time trig v(hdr_off) val=$&header_on_v fall=1 td=$&t_wake targ v(vcell) val=$&restored_v rise=1 td=$&t_wake
let restore_ns = restore_time*1e9

* in-rush, peak current drawn from VDDR in the restore
meas tran vddr_peak min i(vddr) from=$&t_wake to=$&t_stop
let inrush_ma = -vddr_peak*1000
print settle_us level_error_mv overshoot_mv restore_ns inrush_ma margin_mv
.endc
