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

* rail start of the DRV ramp, above every trim level, and the stored state of every cell
.param top=0.5 state=1

* The level passes start the rail 60 mV above the nominal level, several offset sigmas, so that
* the sink brings it down onto the level from above, as after a discharge in the macro.
.param start={level + 0.06}

* retention supply and n-well, run at both ends of the VDDR range
.param nwell=1.08
VSS vss 0 0
VNW vddr 0 {nwell}

* REG_EN rises 1 us into a level pass and stays low in the DRV passes
.param ren_high={ramp == 1 ? 0 : nwell}
VREN ren_src 0 pwl(0 0 1u 0 1.00015u {ren_high})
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
echo "level_v = $&level" > drv.params
echo "trim_code = $&trim_code" >> drv.params
save v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

* the regulator's level at each supply, with the cells holding and the step bounded for them
alterparam ramp=0
alterparam nwell=1.08
alterparam state=1
reset
tran 1u 80u 0 100n
rusage time
let level_108 = v(vcell)[length(v(vcell)) - 1]
echo "level_108_v = $&level_108" >> drv.params
wrdata drv_level108.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam ramp=0
alterparam nwell=1.32
alterparam state=1
reset
tran 1u 80u 0 100n
rusage time
let level_132 = v(vcell)[length(v(vcell)) - 1]
echo "level_132_v = $&level_132" >> drv.params
wrdata drv_level132.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

* each cell holds 1, then 0, at each n-well supply
alterparam ramp=1
alterparam nwell=1.08
alterparam state=1
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell108_q1.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam ramp=1
alterparam nwell=1.08
alterparam state=0
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell108_q0.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam ramp=1
alterparam nwell=1.32
alterparam state=1
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell132_q1.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)

alterparam ramp=1
alterparam nwell=1.32
alterparam state=0
reset
tran 20m 10 0 20m
rusage time
wrdata drv_nwell132_q0.txt v(vcell) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) v(x8.q) v(x8.qb) v(x9.q) v(x9.qb) v(x10.q) v(x10.qb) v(x11.q) v(x11.qb) v(x12.q) v(x12.qb) v(x13.q) v(x13.qb) v(x14.q) v(x14.qb) v(x15.q) v(x15.qb)
.endc
.end
