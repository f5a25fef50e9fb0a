drv: data retention voltage of 16 cells against the level of their own regulator
.param vdd=1.2
.param process_id=0
.include design/trim.spice

* nominal level of this corner's trim code
.param level = {0.45 + 0.025*(trim_code - 1.5)}
.csparam level={level}
.csparam trim_code={trim_code}

* ramp 0 finds the regulator's level, ramp 1 the cells' DRV on a falling rail
.param ramp=0

* array 1 puts the whole array on the rail of a level pass, the rail's load in the macro
.param array=0
.param array_load={array == 1 && ramp == 0}

* rail start of the DRV ramp, above every trim level, and the stored state of every cell
.param top=0.5 state=1

* The column's level passes start the rail 60 mV above the nominal level, several offset sigmas,
* so that the sink brings it down onto the level from above, as after a discharge in the macro.
* rail_start, the column's level, is where Newton starts the array's passes.
.param start={level + 0.06}
.param rail_start=0.5

* KLU, because with SPARSE the 256 .ic nodes of the array took most of each operating point.
* noopiter cut that point further but stopped one ramp pass at sf 0 C with "timestep too small"
* as a cell flipped near 90 mV of rail, and an option cannot be taken back between passes.
.option klu

* retention supply and n-well, run at both ends of the VDDR range
.param nwell=1.08
VSS vss 0 0
VNW vddr 0 {nwell}

* REG_EN rises 0.1 us into a column's level pass, is high from the start in an array's pass and
* stays low in the DRV passes
.param ren_high={ramp == 1 ? 0 : nwell}
.param ren_low={array_load == 1 ? nwell : 0}
VREN ren_src 0 pwl(0 {ren_low} 0.1u {ren_low} 0.10015u {ren_high})
XRREN ren_src reg_en vss rppd w=1u l=0.5u

* header off, discharge off, trim from the corner
VHDR hdr_src 0 {nwell}
XRHDR hdr_src hdr_off vss rppd w=1u l=0.5u
VDIS dis_src 0 0
XRDIS dis_src dis vss rppd w=1u l=0.5u
VT0 t0_src 0 {nwell*(trim_code - 2*floor(trim_code/2))}
XRT0 t0_src trim0 vss rppd w=1u l=0.5u
VT1 t1_src 0 {nwell*floor(trim_code/2)}
XRT1 t1_src trim1 vss rppd w=1u l=0.5u

* reference through 10 kOhm, bias current with its 1 GOhm output resistance
VREF vref_src 0 0.45
XRREF vref_src vref vss rhigh w=0.5u l=3.5u
IBIAS vddr ibias 10n
RBIAS vddr ibias 1g

* regulator and rail of the macro
XREG vref ibias trim0 trim1 reg_en vddr vcell vss rs_reg
XRAIL hdr_off dis vddr vcell vss rs_rail

* Rail ramp of the DRV passes, 50 mV/s. At ss 0 C a cell near its DRV moves on a
* millisecond scale, and a ten times faster ramp reads about 10 mV low.
* The source is attached in the DRV passes alone. Every device is present in every pass, so the
* regulator and the cells keep the same mismatch draws from pass to pass.
.if (ramp == 1)
VRAIL vcell 0 pwl(0 {top} 20m {top} 10 0)
.endif

* Word lines and bitlines sit on VSS, as the sleep clamps hold them. Through a
* resistor, their picosecond time constants stall the solver seconds into the
* ramp, where double precision cannot resolve the step.

* one instance per cell, so that each draws its own mismatch
X0 vss vss vss vss vss vcell vddr vss rs_bitcell
X1 vss vss vss vss vss vcell vddr vss rs_bitcell
X2 vss vss vss vss vss vcell vddr vss rs_bitcell
X3 vss vss vss vss vss vcell vddr vss rs_bitcell
X4 vss vss vss vss vss vcell vddr vss rs_bitcell
X5 vss vss vss vss vss vcell vddr vss rs_bitcell
X6 vss vss vss vss vss vcell vddr vss rs_bitcell
X7 vss vss vss vss vss vcell vddr vss rs_bitcell
X8 vss vss vss vss vss vcell vddr vss rs_bitcell
X9 vss vss vss vss vss vcell vddr vss rs_bitcell
X10 vss vss vss vss vss vcell vddr vss rs_bitcell
X11 vss vss vss vss vss vcell vddr vss rs_bitcell
X12 vss vss vss vss vss vcell vddr vss rs_bitcell
X13 vss vss vss vss vss vcell vddr vss rs_bitcell
X14 vss vss vss vss vss vcell vddr vss rs_bitcell
X15 vss vss vss vss vss vcell vddr vss rs_bitcell

.if (array_load == 0)
.ic v(vcell)={ramp == 1 ? top : start}
.ic v(x0.q)={top*state} v(x0.qb)={top*(1-state)}
.ic v(x1.q)={top*state} v(x1.qb)={top*(1-state)}
.ic v(x2.q)={top*state} v(x2.qb)={top*(1-state)}
.ic v(x3.q)={top*state} v(x3.qb)={top*(1-state)}
.ic v(x4.q)={top*state} v(x4.qb)={top*(1-state)}
.ic v(x5.q)={top*state} v(x5.qb)={top*(1-state)}
.ic v(x6.q)={top*state} v(x6.qb)={top*(1-state)}
.ic v(x7.q)={top*state} v(x7.qb)={top*(1-state)}
.ic v(x8.q)={top*state} v(x8.qb)={top*(1-state)}
.ic v(x9.q)={top*state} v(x9.qb)={top*(1-state)}
.ic v(x10.q)={top*state} v(x10.qb)={top*(1-state)}
.ic v(x11.q)={top*state} v(x11.qb)={top*(1-state)}
.ic v(x12.q)={top*state} v(x12.qb)={top*(1-state)}
.ic v(x13.q)={top*state} v(x13.qb)={top*(1-state)}
.ic v(x14.q)={top*state} v(x14.qb)={top*(1-state)}
.ic v(x15.q)={top*state} v(x15.qb)={top*(1-state)}
.endif

* The array is the last instance, so that every device above draws the same mismatch whether it is
* present or not. Its passes take the level from the operating point of the closed loop, with
* REG_EN high and Newton started from the column's level, and then hold it for a few microseconds.
* Every cell is preloaded by .ic on its low node alone, the column holding 1 and the array a
* checkerboard, so that the high nodes follow the rail and no .ic source feeds it. Held through
* 1 MOhm instead, Newton left every cell of some samples between its states, fighting the holds,
* and the first time step failed.
.if (array_load == 1)
XARRAY vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vcell vddr vss rs_array
.nodeset v(vcell)={rail_start} v(xreg.fb)={rail_start}
.ic v(x0.qb)=0 v(x1.qb)=0 v(x2.qb)=0 v(x3.qb)=0 v(x4.qb)=0 v(x5.qb)=0 v(x6.qb)=0 v(x7.qb)=0
+ v(x8.qb)=0 v(x9.qb)=0 v(x10.qb)=0 v(x11.qb)=0 v(x12.qb)=0 v(x13.qb)=0 v(x14.qb)=0 v(x15.qb)=0
.ic v(xarray.xr0c0.qb)=0 v(xarray.xr0c1.q)=0 v(xarray.xr0c2.qb)=0 v(xarray.xr0c3.q)=0 v(xarray.xr0c4.qb)=0 v(xarray.xr0c5.q)=0 v(xarray.xr0c6.qb)=0 v(xarray.xr0c7.q)=0
+ v(xarray.xr0c8.qb)=0 v(xarray.xr0c9.q)=0 v(xarray.xr0c10.qb)=0 v(xarray.xr0c11.q)=0 v(xarray.xr0c12.qb)=0 v(xarray.xr0c13.q)=0 v(xarray.xr0c14.qb)=0 v(xarray.xr0c15.q)=0
.ic v(xarray.xr1c0.q)=0 v(xarray.xr1c1.qb)=0 v(xarray.xr1c2.q)=0 v(xarray.xr1c3.qb)=0 v(xarray.xr1c4.q)=0 v(xarray.xr1c5.qb)=0 v(xarray.xr1c6.q)=0 v(xarray.xr1c7.qb)=0
+ v(xarray.xr1c8.q)=0 v(xarray.xr1c9.qb)=0 v(xarray.xr1c10.q)=0 v(xarray.xr1c11.qb)=0 v(xarray.xr1c12.q)=0 v(xarray.xr1c13.qb)=0 v(xarray.xr1c14.q)=0 v(xarray.xr1c15.qb)=0
.ic v(xarray.xr2c0.qb)=0 v(xarray.xr2c1.q)=0 v(xarray.xr2c2.qb)=0 v(xarray.xr2c3.q)=0 v(xarray.xr2c4.qb)=0 v(xarray.xr2c5.q)=0 v(xarray.xr2c6.qb)=0 v(xarray.xr2c7.q)=0
+ v(xarray.xr2c8.qb)=0 v(xarray.xr2c9.q)=0 v(xarray.xr2c10.qb)=0 v(xarray.xr2c11.q)=0 v(xarray.xr2c12.qb)=0 v(xarray.xr2c13.q)=0 v(xarray.xr2c14.qb)=0 v(xarray.xr2c15.q)=0
.ic v(xarray.xr3c0.q)=0 v(xarray.xr3c1.qb)=0 v(xarray.xr3c2.q)=0 v(xarray.xr3c3.qb)=0 v(xarray.xr3c4.q)=0 v(xarray.xr3c5.qb)=0 v(xarray.xr3c6.q)=0 v(xarray.xr3c7.qb)=0
+ v(xarray.xr3c8.q)=0 v(xarray.xr3c9.qb)=0 v(xarray.xr3c10.q)=0 v(xarray.xr3c11.qb)=0 v(xarray.xr3c12.q)=0 v(xarray.xr3c13.qb)=0 v(xarray.xr3c14.q)=0 v(xarray.xr3c15.qb)=0
.ic v(xarray.xr4c0.qb)=0 v(xarray.xr4c1.q)=0 v(xarray.xr4c2.qb)=0 v(xarray.xr4c3.q)=0 v(xarray.xr4c4.qb)=0 v(xarray.xr4c5.q)=0 v(xarray.xr4c6.qb)=0 v(xarray.xr4c7.q)=0
+ v(xarray.xr4c8.qb)=0 v(xarray.xr4c9.q)=0 v(xarray.xr4c10.qb)=0 v(xarray.xr4c11.q)=0 v(xarray.xr4c12.qb)=0 v(xarray.xr4c13.q)=0 v(xarray.xr4c14.qb)=0 v(xarray.xr4c15.q)=0
.ic v(xarray.xr5c0.q)=0 v(xarray.xr5c1.qb)=0 v(xarray.xr5c2.q)=0 v(xarray.xr5c3.qb)=0 v(xarray.xr5c4.q)=0 v(xarray.xr5c5.qb)=0 v(xarray.xr5c6.q)=0 v(xarray.xr5c7.qb)=0
+ v(xarray.xr5c8.q)=0 v(xarray.xr5c9.qb)=0 v(xarray.xr5c10.q)=0 v(xarray.xr5c11.qb)=0 v(xarray.xr5c12.q)=0 v(xarray.xr5c13.qb)=0 v(xarray.xr5c14.q)=0 v(xarray.xr5c15.qb)=0
.ic v(xarray.xr6c0.qb)=0 v(xarray.xr6c1.q)=0 v(xarray.xr6c2.qb)=0 v(xarray.xr6c3.q)=0 v(xarray.xr6c4.qb)=0 v(xarray.xr6c5.q)=0 v(xarray.xr6c6.qb)=0 v(xarray.xr6c7.q)=0
+ v(xarray.xr6c8.qb)=0 v(xarray.xr6c9.q)=0 v(xarray.xr6c10.qb)=0 v(xarray.xr6c11.q)=0 v(xarray.xr6c12.qb)=0 v(xarray.xr6c13.q)=0 v(xarray.xr6c14.qb)=0 v(xarray.xr6c15.q)=0
.ic v(xarray.xr7c0.q)=0 v(xarray.xr7c1.qb)=0 v(xarray.xr7c2.q)=0 v(xarray.xr7c3.qb)=0 v(xarray.xr7c4.q)=0 v(xarray.xr7c5.qb)=0 v(xarray.xr7c6.q)=0 v(xarray.xr7c7.qb)=0
+ v(xarray.xr7c8.q)=0 v(xarray.xr7c9.qb)=0 v(xarray.xr7c10.q)=0 v(xarray.xr7c11.qb)=0 v(xarray.xr7c12.q)=0 v(xarray.xr7c13.qb)=0 v(xarray.xr7c14.q)=0 v(xarray.xr7c15.qb)=0
.ic v(xarray.xr8c0.qb)=0 v(xarray.xr8c1.q)=0 v(xarray.xr8c2.qb)=0 v(xarray.xr8c3.q)=0 v(xarray.xr8c4.qb)=0 v(xarray.xr8c5.q)=0 v(xarray.xr8c6.qb)=0 v(xarray.xr8c7.q)=0
+ v(xarray.xr8c8.qb)=0 v(xarray.xr8c9.q)=0 v(xarray.xr8c10.qb)=0 v(xarray.xr8c11.q)=0 v(xarray.xr8c12.qb)=0 v(xarray.xr8c13.q)=0 v(xarray.xr8c14.qb)=0 v(xarray.xr8c15.q)=0
.ic v(xarray.xr9c0.q)=0 v(xarray.xr9c1.qb)=0 v(xarray.xr9c2.q)=0 v(xarray.xr9c3.qb)=0 v(xarray.xr9c4.q)=0 v(xarray.xr9c5.qb)=0 v(xarray.xr9c6.q)=0 v(xarray.xr9c7.qb)=0
+ v(xarray.xr9c8.q)=0 v(xarray.xr9c9.qb)=0 v(xarray.xr9c10.q)=0 v(xarray.xr9c11.qb)=0 v(xarray.xr9c12.q)=0 v(xarray.xr9c13.qb)=0 v(xarray.xr9c14.q)=0 v(xarray.xr9c15.qb)=0
.ic v(xarray.xr10c0.qb)=0 v(xarray.xr10c1.q)=0 v(xarray.xr10c2.qb)=0 v(xarray.xr10c3.q)=0 v(xarray.xr10c4.qb)=0 v(xarray.xr10c5.q)=0 v(xarray.xr10c6.qb)=0 v(xarray.xr10c7.q)=0
+ v(xarray.xr10c8.qb)=0 v(xarray.xr10c9.q)=0 v(xarray.xr10c10.qb)=0 v(xarray.xr10c11.q)=0 v(xarray.xr10c12.qb)=0 v(xarray.xr10c13.q)=0 v(xarray.xr10c14.qb)=0 v(xarray.xr10c15.q)=0
.ic v(xarray.xr11c0.q)=0 v(xarray.xr11c1.qb)=0 v(xarray.xr11c2.q)=0 v(xarray.xr11c3.qb)=0 v(xarray.xr11c4.q)=0 v(xarray.xr11c5.qb)=0 v(xarray.xr11c6.q)=0 v(xarray.xr11c7.qb)=0
+ v(xarray.xr11c8.q)=0 v(xarray.xr11c9.qb)=0 v(xarray.xr11c10.q)=0 v(xarray.xr11c11.qb)=0 v(xarray.xr11c12.q)=0 v(xarray.xr11c13.qb)=0 v(xarray.xr11c14.q)=0 v(xarray.xr11c15.qb)=0
.ic v(xarray.xr12c0.qb)=0 v(xarray.xr12c1.q)=0 v(xarray.xr12c2.qb)=0 v(xarray.xr12c3.q)=0 v(xarray.xr12c4.qb)=0 v(xarray.xr12c5.q)=0 v(xarray.xr12c6.qb)=0 v(xarray.xr12c7.q)=0
+ v(xarray.xr12c8.qb)=0 v(xarray.xr12c9.q)=0 v(xarray.xr12c10.qb)=0 v(xarray.xr12c11.q)=0 v(xarray.xr12c12.qb)=0 v(xarray.xr12c13.q)=0 v(xarray.xr12c14.qb)=0 v(xarray.xr12c15.q)=0
.ic v(xarray.xr13c0.q)=0 v(xarray.xr13c1.qb)=0 v(xarray.xr13c2.q)=0 v(xarray.xr13c3.qb)=0 v(xarray.xr13c4.q)=0 v(xarray.xr13c5.qb)=0 v(xarray.xr13c6.q)=0 v(xarray.xr13c7.qb)=0
+ v(xarray.xr13c8.q)=0 v(xarray.xr13c9.qb)=0 v(xarray.xr13c10.q)=0 v(xarray.xr13c11.qb)=0 v(xarray.xr13c12.q)=0 v(xarray.xr13c13.qb)=0 v(xarray.xr13c14.q)=0 v(xarray.xr13c15.qb)=0
.ic v(xarray.xr14c0.qb)=0 v(xarray.xr14c1.q)=0 v(xarray.xr14c2.qb)=0 v(xarray.xr14c3.q)=0 v(xarray.xr14c4.qb)=0 v(xarray.xr14c5.q)=0 v(xarray.xr14c6.qb)=0 v(xarray.xr14c7.q)=0
+ v(xarray.xr14c8.qb)=0 v(xarray.xr14c9.q)=0 v(xarray.xr14c10.qb)=0 v(xarray.xr14c11.q)=0 v(xarray.xr14c12.qb)=0 v(xarray.xr14c13.q)=0 v(xarray.xr14c14.qb)=0 v(xarray.xr14c15.q)=0
.ic v(xarray.xr15c0.q)=0 v(xarray.xr15c1.qb)=0 v(xarray.xr15c2.q)=0 v(xarray.xr15c3.qb)=0 v(xarray.xr15c4.q)=0 v(xarray.xr15c5.qb)=0 v(xarray.xr15c6.q)=0 v(xarray.xr15c7.qb)=0
+ v(xarray.xr15c8.q)=0 v(xarray.xr15c9.qb)=0 v(xarray.xr15c10.q)=0 v(xarray.xr15c11.qb)=0 v(xarray.xr15c12.q)=0 v(xarray.xr15c13.qb)=0 v(xarray.xr15c14.q)=0 v(xarray.xr15c15.qb)=0
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
echo "level_v = $&level" > drv.params
echo "trim_code = $&trim_code" >> drv.params
save v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

* the regulator's level at the column's load, the start of the array's passes
alterparam array=0
alterparam ramp=0
alterparam nwell=1.08
alterparam state=1
reset
tran 1u 50u 0 100n
rusage time
let column_108 = v(vcell)[length(v(vcell)) - 1]
echo "column_108_v = $&column_108" >> drv.params
set start_108 = $&column_108

alterparam array=0
alterparam ramp=0
alterparam nwell=1.32
alterparam state=1
reset
tran 1u 50u 0 100n
rusage time
let column_132 = v(vcell)[length(v(vcell)) - 1]
echo "column_132_v = $&column_132" >> drv.params
set start_132 = $&column_132

* the level at each supply with the whole array on the rail, the cells holding and the step bounded
save v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb) v(xarray.xr15c0.q) v(xarray.xr15c0.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)
alterparam array=1
alterparam ramp=0
alterparam nwell=1.08
alterparam state=1
alterparam rail_start=$start_108
reset
tran 1u 8u 0 100n
rusage time
let level_108 = v(vcell)[length(v(vcell)) - 1]
echo "level_108_v = $&level_108" >> drv.params
wrdata drv_level108.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb) v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb) v(xarray.xr15c0.q) v(xarray.xr15c0.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)

alterparam array=1
alterparam ramp=0
alterparam nwell=1.32
alterparam state=1
alterparam rail_start=$start_132
reset
tran 1u 8u 0 100n
rusage time
let level_132 = v(vcell)[length(v(vcell)) - 1]
echo "level_132_v = $&level_132" >> drv.params
wrdata drv_level132.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb) v(xarray.xr0c0.q) v(xarray.xr0c0.qb) v(xarray.xr0c1.q) v(xarray.xr0c1.qb) v(xarray.xr15c0.q) v(xarray.xr15c0.qb) v(xarray.xr15c15.q) v(xarray.xr15c15.qb)

* each cell holds 1, then 0, at each n-well supply, with the array left out
delete all
save v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)
alterparam array=0
alterparam ramp=1
alterparam nwell=1.08
alterparam state=1
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell108_q1.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam array=0
alterparam ramp=1
alterparam nwell=1.08
alterparam state=0
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell108_q0.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam array=0
alterparam ramp=1
alterparam nwell=1.32
alterparam state=1
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell132_q1.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam array=0
alterparam ramp=1
alterparam nwell=1.32
alterparam state=0
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell132_q0.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)
.endc
.end
