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

* 1 loads the level passes with the whole array as well as the column
.param array=0
.param array_load={array == 1 && ramp == 0}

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

* With array=1 the level passes also carry the rest of the array, the rail's load in the macro.
* It is placed after every other device, so the draws above stay the same in every pass. The
* checkerboard is held through 1 MOhm on both nodes of each cell, which costs far less in the
* operating point than .ic on 256 more cells.
.if (array_load == 1)
XARRAY vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vcell vddr vss rs_array
RQ0C0 vcell xarray.xr0c0.q 1meg
RQB0C0 xarray.xr0c0.qb vss 1meg
RQ0C1 xarray.xr0c1.q vss 1meg
RQB0C1 vcell xarray.xr0c1.qb 1meg
RQ0C2 vcell xarray.xr0c2.q 1meg
RQB0C2 xarray.xr0c2.qb vss 1meg
RQ0C3 xarray.xr0c3.q vss 1meg
RQB0C3 vcell xarray.xr0c3.qb 1meg
RQ0C4 vcell xarray.xr0c4.q 1meg
RQB0C4 xarray.xr0c4.qb vss 1meg
RQ0C5 xarray.xr0c5.q vss 1meg
RQB0C5 vcell xarray.xr0c5.qb 1meg
RQ0C6 vcell xarray.xr0c6.q 1meg
RQB0C6 xarray.xr0c6.qb vss 1meg
RQ0C7 xarray.xr0c7.q vss 1meg
RQB0C7 vcell xarray.xr0c7.qb 1meg
RQ0C8 vcell xarray.xr0c8.q 1meg
RQB0C8 xarray.xr0c8.qb vss 1meg
RQ0C9 xarray.xr0c9.q vss 1meg
RQB0C9 vcell xarray.xr0c9.qb 1meg
RQ0C10 vcell xarray.xr0c10.q 1meg
RQB0C10 xarray.xr0c10.qb vss 1meg
RQ0C11 xarray.xr0c11.q vss 1meg
RQB0C11 vcell xarray.xr0c11.qb 1meg
RQ0C12 vcell xarray.xr0c12.q 1meg
RQB0C12 xarray.xr0c12.qb vss 1meg
RQ0C13 xarray.xr0c13.q vss 1meg
RQB0C13 vcell xarray.xr0c13.qb 1meg
RQ0C14 vcell xarray.xr0c14.q 1meg
RQB0C14 xarray.xr0c14.qb vss 1meg
RQ0C15 xarray.xr0c15.q vss 1meg
RQB0C15 vcell xarray.xr0c15.qb 1meg
RQ1C0 xarray.xr1c0.q vss 1meg
RQB1C0 vcell xarray.xr1c0.qb 1meg
RQ1C1 vcell xarray.xr1c1.q 1meg
RQB1C1 xarray.xr1c1.qb vss 1meg
RQ1C2 xarray.xr1c2.q vss 1meg
RQB1C2 vcell xarray.xr1c2.qb 1meg
RQ1C3 vcell xarray.xr1c3.q 1meg
RQB1C3 xarray.xr1c3.qb vss 1meg
RQ1C4 xarray.xr1c4.q vss 1meg
RQB1C4 vcell xarray.xr1c4.qb 1meg
RQ1C5 vcell xarray.xr1c5.q 1meg
RQB1C5 xarray.xr1c5.qb vss 1meg
RQ1C6 xarray.xr1c6.q vss 1meg
RQB1C6 vcell xarray.xr1c6.qb 1meg
RQ1C7 vcell xarray.xr1c7.q 1meg
RQB1C7 xarray.xr1c7.qb vss 1meg
RQ1C8 xarray.xr1c8.q vss 1meg
RQB1C8 vcell xarray.xr1c8.qb 1meg
RQ1C9 vcell xarray.xr1c9.q 1meg
RQB1C9 xarray.xr1c9.qb vss 1meg
RQ1C10 xarray.xr1c10.q vss 1meg
RQB1C10 vcell xarray.xr1c10.qb 1meg
RQ1C11 vcell xarray.xr1c11.q 1meg
RQB1C11 xarray.xr1c11.qb vss 1meg
RQ1C12 xarray.xr1c12.q vss 1meg
RQB1C12 vcell xarray.xr1c12.qb 1meg
RQ1C13 vcell xarray.xr1c13.q 1meg
RQB1C13 xarray.xr1c13.qb vss 1meg
RQ1C14 xarray.xr1c14.q vss 1meg
RQB1C14 vcell xarray.xr1c14.qb 1meg
RQ1C15 vcell xarray.xr1c15.q 1meg
RQB1C15 xarray.xr1c15.qb vss 1meg
RQ2C0 vcell xarray.xr2c0.q 1meg
RQB2C0 xarray.xr2c0.qb vss 1meg
RQ2C1 xarray.xr2c1.q vss 1meg
RQB2C1 vcell xarray.xr2c1.qb 1meg
RQ2C2 vcell xarray.xr2c2.q 1meg
RQB2C2 xarray.xr2c2.qb vss 1meg
RQ2C3 xarray.xr2c3.q vss 1meg
RQB2C3 vcell xarray.xr2c3.qb 1meg
RQ2C4 vcell xarray.xr2c4.q 1meg
RQB2C4 xarray.xr2c4.qb vss 1meg
RQ2C5 xarray.xr2c5.q vss 1meg
RQB2C5 vcell xarray.xr2c5.qb 1meg
RQ2C6 vcell xarray.xr2c6.q 1meg
RQB2C6 xarray.xr2c6.qb vss 1meg
RQ2C7 xarray.xr2c7.q vss 1meg
RQB2C7 vcell xarray.xr2c7.qb 1meg
RQ2C8 vcell xarray.xr2c8.q 1meg
RQB2C8 xarray.xr2c8.qb vss 1meg
RQ2C9 xarray.xr2c9.q vss 1meg
RQB2C9 vcell xarray.xr2c9.qb 1meg
RQ2C10 vcell xarray.xr2c10.q 1meg
RQB2C10 xarray.xr2c10.qb vss 1meg
RQ2C11 xarray.xr2c11.q vss 1meg
RQB2C11 vcell xarray.xr2c11.qb 1meg
RQ2C12 vcell xarray.xr2c12.q 1meg
RQB2C12 xarray.xr2c12.qb vss 1meg
RQ2C13 xarray.xr2c13.q vss 1meg
RQB2C13 vcell xarray.xr2c13.qb 1meg
RQ2C14 vcell xarray.xr2c14.q 1meg
RQB2C14 xarray.xr2c14.qb vss 1meg
RQ2C15 xarray.xr2c15.q vss 1meg
RQB2C15 vcell xarray.xr2c15.qb 1meg
RQ3C0 xarray.xr3c0.q vss 1meg
RQB3C0 vcell xarray.xr3c0.qb 1meg
RQ3C1 vcell xarray.xr3c1.q 1meg
RQB3C1 xarray.xr3c1.qb vss 1meg
RQ3C2 xarray.xr3c2.q vss 1meg
RQB3C2 vcell xarray.xr3c2.qb 1meg
RQ3C3 vcell xarray.xr3c3.q 1meg
RQB3C3 xarray.xr3c3.qb vss 1meg
RQ3C4 xarray.xr3c4.q vss 1meg
RQB3C4 vcell xarray.xr3c4.qb 1meg
RQ3C5 vcell xarray.xr3c5.q 1meg
RQB3C5 xarray.xr3c5.qb vss 1meg
RQ3C6 xarray.xr3c6.q vss 1meg
RQB3C6 vcell xarray.xr3c6.qb 1meg
RQ3C7 vcell xarray.xr3c7.q 1meg
RQB3C7 xarray.xr3c7.qb vss 1meg
RQ3C8 xarray.xr3c8.q vss 1meg
RQB3C8 vcell xarray.xr3c8.qb 1meg
RQ3C9 vcell xarray.xr3c9.q 1meg
RQB3C9 xarray.xr3c9.qb vss 1meg
RQ3C10 xarray.xr3c10.q vss 1meg
RQB3C10 vcell xarray.xr3c10.qb 1meg
RQ3C11 vcell xarray.xr3c11.q 1meg
RQB3C11 xarray.xr3c11.qb vss 1meg
RQ3C12 xarray.xr3c12.q vss 1meg
RQB3C12 vcell xarray.xr3c12.qb 1meg
RQ3C13 vcell xarray.xr3c13.q 1meg
RQB3C13 xarray.xr3c13.qb vss 1meg
RQ3C14 xarray.xr3c14.q vss 1meg
RQB3C14 vcell xarray.xr3c14.qb 1meg
RQ3C15 vcell xarray.xr3c15.q 1meg
RQB3C15 xarray.xr3c15.qb vss 1meg
RQ4C0 vcell xarray.xr4c0.q 1meg
RQB4C0 xarray.xr4c0.qb vss 1meg
RQ4C1 xarray.xr4c1.q vss 1meg
RQB4C1 vcell xarray.xr4c1.qb 1meg
RQ4C2 vcell xarray.xr4c2.q 1meg
RQB4C2 xarray.xr4c2.qb vss 1meg
RQ4C3 xarray.xr4c3.q vss 1meg
RQB4C3 vcell xarray.xr4c3.qb 1meg
RQ4C4 vcell xarray.xr4c4.q 1meg
RQB4C4 xarray.xr4c4.qb vss 1meg
RQ4C5 xarray.xr4c5.q vss 1meg
RQB4C5 vcell xarray.xr4c5.qb 1meg
RQ4C6 vcell xarray.xr4c6.q 1meg
RQB4C6 xarray.xr4c6.qb vss 1meg
RQ4C7 xarray.xr4c7.q vss 1meg
RQB4C7 vcell xarray.xr4c7.qb 1meg
RQ4C8 vcell xarray.xr4c8.q 1meg
RQB4C8 xarray.xr4c8.qb vss 1meg
RQ4C9 xarray.xr4c9.q vss 1meg
RQB4C9 vcell xarray.xr4c9.qb 1meg
RQ4C10 vcell xarray.xr4c10.q 1meg
RQB4C10 xarray.xr4c10.qb vss 1meg
RQ4C11 xarray.xr4c11.q vss 1meg
RQB4C11 vcell xarray.xr4c11.qb 1meg
RQ4C12 vcell xarray.xr4c12.q 1meg
RQB4C12 xarray.xr4c12.qb vss 1meg
RQ4C13 xarray.xr4c13.q vss 1meg
RQB4C13 vcell xarray.xr4c13.qb 1meg
RQ4C14 vcell xarray.xr4c14.q 1meg
RQB4C14 xarray.xr4c14.qb vss 1meg
RQ4C15 xarray.xr4c15.q vss 1meg
RQB4C15 vcell xarray.xr4c15.qb 1meg
RQ5C0 xarray.xr5c0.q vss 1meg
RQB5C0 vcell xarray.xr5c0.qb 1meg
RQ5C1 vcell xarray.xr5c1.q 1meg
RQB5C1 xarray.xr5c1.qb vss 1meg
RQ5C2 xarray.xr5c2.q vss 1meg
RQB5C2 vcell xarray.xr5c2.qb 1meg
RQ5C3 vcell xarray.xr5c3.q 1meg
RQB5C3 xarray.xr5c3.qb vss 1meg
RQ5C4 xarray.xr5c4.q vss 1meg
RQB5C4 vcell xarray.xr5c4.qb 1meg
RQ5C5 vcell xarray.xr5c5.q 1meg
RQB5C5 xarray.xr5c5.qb vss 1meg
RQ5C6 xarray.xr5c6.q vss 1meg
RQB5C6 vcell xarray.xr5c6.qb 1meg
RQ5C7 vcell xarray.xr5c7.q 1meg
RQB5C7 xarray.xr5c7.qb vss 1meg
RQ5C8 xarray.xr5c8.q vss 1meg
RQB5C8 vcell xarray.xr5c8.qb 1meg
RQ5C9 vcell xarray.xr5c9.q 1meg
RQB5C9 xarray.xr5c9.qb vss 1meg
RQ5C10 xarray.xr5c10.q vss 1meg
RQB5C10 vcell xarray.xr5c10.qb 1meg
RQ5C11 vcell xarray.xr5c11.q 1meg
RQB5C11 xarray.xr5c11.qb vss 1meg
RQ5C12 xarray.xr5c12.q vss 1meg
RQB5C12 vcell xarray.xr5c12.qb 1meg
RQ5C13 vcell xarray.xr5c13.q 1meg
RQB5C13 xarray.xr5c13.qb vss 1meg
RQ5C14 xarray.xr5c14.q vss 1meg
RQB5C14 vcell xarray.xr5c14.qb 1meg
RQ5C15 vcell xarray.xr5c15.q 1meg
RQB5C15 xarray.xr5c15.qb vss 1meg
RQ6C0 vcell xarray.xr6c0.q 1meg
RQB6C0 xarray.xr6c0.qb vss 1meg
RQ6C1 xarray.xr6c1.q vss 1meg
RQB6C1 vcell xarray.xr6c1.qb 1meg
RQ6C2 vcell xarray.xr6c2.q 1meg
RQB6C2 xarray.xr6c2.qb vss 1meg
RQ6C3 xarray.xr6c3.q vss 1meg
RQB6C3 vcell xarray.xr6c3.qb 1meg
RQ6C4 vcell xarray.xr6c4.q 1meg
RQB6C4 xarray.xr6c4.qb vss 1meg
RQ6C5 xarray.xr6c5.q vss 1meg
RQB6C5 vcell xarray.xr6c5.qb 1meg
RQ6C6 vcell xarray.xr6c6.q 1meg
RQB6C6 xarray.xr6c6.qb vss 1meg
RQ6C7 xarray.xr6c7.q vss 1meg
RQB6C7 vcell xarray.xr6c7.qb 1meg
RQ6C8 vcell xarray.xr6c8.q 1meg
RQB6C8 xarray.xr6c8.qb vss 1meg
RQ6C9 xarray.xr6c9.q vss 1meg
RQB6C9 vcell xarray.xr6c9.qb 1meg
RQ6C10 vcell xarray.xr6c10.q 1meg
RQB6C10 xarray.xr6c10.qb vss 1meg
RQ6C11 xarray.xr6c11.q vss 1meg
RQB6C11 vcell xarray.xr6c11.qb 1meg
RQ6C12 vcell xarray.xr6c12.q 1meg
RQB6C12 xarray.xr6c12.qb vss 1meg
RQ6C13 xarray.xr6c13.q vss 1meg
RQB6C13 vcell xarray.xr6c13.qb 1meg
RQ6C14 vcell xarray.xr6c14.q 1meg
RQB6C14 xarray.xr6c14.qb vss 1meg
RQ6C15 xarray.xr6c15.q vss 1meg
RQB6C15 vcell xarray.xr6c15.qb 1meg
RQ7C0 xarray.xr7c0.q vss 1meg
RQB7C0 vcell xarray.xr7c0.qb 1meg
RQ7C1 vcell xarray.xr7c1.q 1meg
RQB7C1 xarray.xr7c1.qb vss 1meg
RQ7C2 xarray.xr7c2.q vss 1meg
RQB7C2 vcell xarray.xr7c2.qb 1meg
RQ7C3 vcell xarray.xr7c3.q 1meg
RQB7C3 xarray.xr7c3.qb vss 1meg
RQ7C4 xarray.xr7c4.q vss 1meg
RQB7C4 vcell xarray.xr7c4.qb 1meg
RQ7C5 vcell xarray.xr7c5.q 1meg
RQB7C5 xarray.xr7c5.qb vss 1meg
RQ7C6 xarray.xr7c6.q vss 1meg
RQB7C6 vcell xarray.xr7c6.qb 1meg
RQ7C7 vcell xarray.xr7c7.q 1meg
RQB7C7 xarray.xr7c7.qb vss 1meg
RQ7C8 xarray.xr7c8.q vss 1meg
RQB7C8 vcell xarray.xr7c8.qb 1meg
RQ7C9 vcell xarray.xr7c9.q 1meg
RQB7C9 xarray.xr7c9.qb vss 1meg
RQ7C10 xarray.xr7c10.q vss 1meg
RQB7C10 vcell xarray.xr7c10.qb 1meg
RQ7C11 vcell xarray.xr7c11.q 1meg
RQB7C11 xarray.xr7c11.qb vss 1meg
RQ7C12 xarray.xr7c12.q vss 1meg
RQB7C12 vcell xarray.xr7c12.qb 1meg
RQ7C13 vcell xarray.xr7c13.q 1meg
RQB7C13 xarray.xr7c13.qb vss 1meg
RQ7C14 xarray.xr7c14.q vss 1meg
RQB7C14 vcell xarray.xr7c14.qb 1meg
RQ7C15 vcell xarray.xr7c15.q 1meg
RQB7C15 xarray.xr7c15.qb vss 1meg
RQ8C0 vcell xarray.xr8c0.q 1meg
RQB8C0 xarray.xr8c0.qb vss 1meg
RQ8C1 xarray.xr8c1.q vss 1meg
RQB8C1 vcell xarray.xr8c1.qb 1meg
RQ8C2 vcell xarray.xr8c2.q 1meg
RQB8C2 xarray.xr8c2.qb vss 1meg
RQ8C3 xarray.xr8c3.q vss 1meg
RQB8C3 vcell xarray.xr8c3.qb 1meg
RQ8C4 vcell xarray.xr8c4.q 1meg
RQB8C4 xarray.xr8c4.qb vss 1meg
RQ8C5 xarray.xr8c5.q vss 1meg
RQB8C5 vcell xarray.xr8c5.qb 1meg
RQ8C6 vcell xarray.xr8c6.q 1meg
RQB8C6 xarray.xr8c6.qb vss 1meg
RQ8C7 xarray.xr8c7.q vss 1meg
RQB8C7 vcell xarray.xr8c7.qb 1meg
RQ8C8 vcell xarray.xr8c8.q 1meg
RQB8C8 xarray.xr8c8.qb vss 1meg
RQ8C9 xarray.xr8c9.q vss 1meg
RQB8C9 vcell xarray.xr8c9.qb 1meg
RQ8C10 vcell xarray.xr8c10.q 1meg
RQB8C10 xarray.xr8c10.qb vss 1meg
RQ8C11 xarray.xr8c11.q vss 1meg
RQB8C11 vcell xarray.xr8c11.qb 1meg
RQ8C12 vcell xarray.xr8c12.q 1meg
RQB8C12 xarray.xr8c12.qb vss 1meg
RQ8C13 xarray.xr8c13.q vss 1meg
RQB8C13 vcell xarray.xr8c13.qb 1meg
RQ8C14 vcell xarray.xr8c14.q 1meg
RQB8C14 xarray.xr8c14.qb vss 1meg
RQ8C15 xarray.xr8c15.q vss 1meg
RQB8C15 vcell xarray.xr8c15.qb 1meg
RQ9C0 xarray.xr9c0.q vss 1meg
RQB9C0 vcell xarray.xr9c0.qb 1meg
RQ9C1 vcell xarray.xr9c1.q 1meg
RQB9C1 xarray.xr9c1.qb vss 1meg
RQ9C2 xarray.xr9c2.q vss 1meg
RQB9C2 vcell xarray.xr9c2.qb 1meg
RQ9C3 vcell xarray.xr9c3.q 1meg
RQB9C3 xarray.xr9c3.qb vss 1meg
RQ9C4 xarray.xr9c4.q vss 1meg
RQB9C4 vcell xarray.xr9c4.qb 1meg
RQ9C5 vcell xarray.xr9c5.q 1meg
RQB9C5 xarray.xr9c5.qb vss 1meg
RQ9C6 xarray.xr9c6.q vss 1meg
RQB9C6 vcell xarray.xr9c6.qb 1meg
RQ9C7 vcell xarray.xr9c7.q 1meg
RQB9C7 xarray.xr9c7.qb vss 1meg
RQ9C8 xarray.xr9c8.q vss 1meg
RQB9C8 vcell xarray.xr9c8.qb 1meg
RQ9C9 vcell xarray.xr9c9.q 1meg
RQB9C9 xarray.xr9c9.qb vss 1meg
RQ9C10 xarray.xr9c10.q vss 1meg
RQB9C10 vcell xarray.xr9c10.qb 1meg
RQ9C11 vcell xarray.xr9c11.q 1meg
RQB9C11 xarray.xr9c11.qb vss 1meg
RQ9C12 xarray.xr9c12.q vss 1meg
RQB9C12 vcell xarray.xr9c12.qb 1meg
RQ9C13 vcell xarray.xr9c13.q 1meg
RQB9C13 xarray.xr9c13.qb vss 1meg
RQ9C14 xarray.xr9c14.q vss 1meg
RQB9C14 vcell xarray.xr9c14.qb 1meg
RQ9C15 vcell xarray.xr9c15.q 1meg
RQB9C15 xarray.xr9c15.qb vss 1meg
RQ10C0 vcell xarray.xr10c0.q 1meg
RQB10C0 xarray.xr10c0.qb vss 1meg
RQ10C1 xarray.xr10c1.q vss 1meg
RQB10C1 vcell xarray.xr10c1.qb 1meg
RQ10C2 vcell xarray.xr10c2.q 1meg
RQB10C2 xarray.xr10c2.qb vss 1meg
RQ10C3 xarray.xr10c3.q vss 1meg
RQB10C3 vcell xarray.xr10c3.qb 1meg
RQ10C4 vcell xarray.xr10c4.q 1meg
RQB10C4 xarray.xr10c4.qb vss 1meg
RQ10C5 xarray.xr10c5.q vss 1meg
RQB10C5 vcell xarray.xr10c5.qb 1meg
RQ10C6 vcell xarray.xr10c6.q 1meg
RQB10C6 xarray.xr10c6.qb vss 1meg
RQ10C7 xarray.xr10c7.q vss 1meg
RQB10C7 vcell xarray.xr10c7.qb 1meg
RQ10C8 vcell xarray.xr10c8.q 1meg
RQB10C8 xarray.xr10c8.qb vss 1meg
RQ10C9 xarray.xr10c9.q vss 1meg
RQB10C9 vcell xarray.xr10c9.qb 1meg
RQ10C10 vcell xarray.xr10c10.q 1meg
RQB10C10 xarray.xr10c10.qb vss 1meg
RQ10C11 xarray.xr10c11.q vss 1meg
RQB10C11 vcell xarray.xr10c11.qb 1meg
RQ10C12 vcell xarray.xr10c12.q 1meg
RQB10C12 xarray.xr10c12.qb vss 1meg
RQ10C13 xarray.xr10c13.q vss 1meg
RQB10C13 vcell xarray.xr10c13.qb 1meg
RQ10C14 vcell xarray.xr10c14.q 1meg
RQB10C14 xarray.xr10c14.qb vss 1meg
RQ10C15 xarray.xr10c15.q vss 1meg
RQB10C15 vcell xarray.xr10c15.qb 1meg
RQ11C0 xarray.xr11c0.q vss 1meg
RQB11C0 vcell xarray.xr11c0.qb 1meg
RQ11C1 vcell xarray.xr11c1.q 1meg
RQB11C1 xarray.xr11c1.qb vss 1meg
RQ11C2 xarray.xr11c2.q vss 1meg
RQB11C2 vcell xarray.xr11c2.qb 1meg
RQ11C3 vcell xarray.xr11c3.q 1meg
RQB11C3 xarray.xr11c3.qb vss 1meg
RQ11C4 xarray.xr11c4.q vss 1meg
RQB11C4 vcell xarray.xr11c4.qb 1meg
RQ11C5 vcell xarray.xr11c5.q 1meg
RQB11C5 xarray.xr11c5.qb vss 1meg
RQ11C6 xarray.xr11c6.q vss 1meg
RQB11C6 vcell xarray.xr11c6.qb 1meg
RQ11C7 vcell xarray.xr11c7.q 1meg
RQB11C7 xarray.xr11c7.qb vss 1meg
RQ11C8 xarray.xr11c8.q vss 1meg
RQB11C8 vcell xarray.xr11c8.qb 1meg
RQ11C9 vcell xarray.xr11c9.q 1meg
RQB11C9 xarray.xr11c9.qb vss 1meg
RQ11C10 xarray.xr11c10.q vss 1meg
RQB11C10 vcell xarray.xr11c10.qb 1meg
RQ11C11 vcell xarray.xr11c11.q 1meg
RQB11C11 xarray.xr11c11.qb vss 1meg
RQ11C12 xarray.xr11c12.q vss 1meg
RQB11C12 vcell xarray.xr11c12.qb 1meg
RQ11C13 vcell xarray.xr11c13.q 1meg
RQB11C13 xarray.xr11c13.qb vss 1meg
RQ11C14 xarray.xr11c14.q vss 1meg
RQB11C14 vcell xarray.xr11c14.qb 1meg
RQ11C15 vcell xarray.xr11c15.q 1meg
RQB11C15 xarray.xr11c15.qb vss 1meg
RQ12C0 vcell xarray.xr12c0.q 1meg
RQB12C0 xarray.xr12c0.qb vss 1meg
RQ12C1 xarray.xr12c1.q vss 1meg
RQB12C1 vcell xarray.xr12c1.qb 1meg
RQ12C2 vcell xarray.xr12c2.q 1meg
RQB12C2 xarray.xr12c2.qb vss 1meg
RQ12C3 xarray.xr12c3.q vss 1meg
RQB12C3 vcell xarray.xr12c3.qb 1meg
RQ12C4 vcell xarray.xr12c4.q 1meg
RQB12C4 xarray.xr12c4.qb vss 1meg
RQ12C5 xarray.xr12c5.q vss 1meg
RQB12C5 vcell xarray.xr12c5.qb 1meg
RQ12C6 vcell xarray.xr12c6.q 1meg
RQB12C6 xarray.xr12c6.qb vss 1meg
RQ12C7 xarray.xr12c7.q vss 1meg
RQB12C7 vcell xarray.xr12c7.qb 1meg
RQ12C8 vcell xarray.xr12c8.q 1meg
RQB12C8 xarray.xr12c8.qb vss 1meg
RQ12C9 xarray.xr12c9.q vss 1meg
RQB12C9 vcell xarray.xr12c9.qb 1meg
RQ12C10 vcell xarray.xr12c10.q 1meg
RQB12C10 xarray.xr12c10.qb vss 1meg
RQ12C11 xarray.xr12c11.q vss 1meg
RQB12C11 vcell xarray.xr12c11.qb 1meg
RQ12C12 vcell xarray.xr12c12.q 1meg
RQB12C12 xarray.xr12c12.qb vss 1meg
RQ12C13 xarray.xr12c13.q vss 1meg
RQB12C13 vcell xarray.xr12c13.qb 1meg
RQ12C14 vcell xarray.xr12c14.q 1meg
RQB12C14 xarray.xr12c14.qb vss 1meg
RQ12C15 xarray.xr12c15.q vss 1meg
RQB12C15 vcell xarray.xr12c15.qb 1meg
RQ13C0 xarray.xr13c0.q vss 1meg
RQB13C0 vcell xarray.xr13c0.qb 1meg
RQ13C1 vcell xarray.xr13c1.q 1meg
RQB13C1 xarray.xr13c1.qb vss 1meg
RQ13C2 xarray.xr13c2.q vss 1meg
RQB13C2 vcell xarray.xr13c2.qb 1meg
RQ13C3 vcell xarray.xr13c3.q 1meg
RQB13C3 xarray.xr13c3.qb vss 1meg
RQ13C4 xarray.xr13c4.q vss 1meg
RQB13C4 vcell xarray.xr13c4.qb 1meg
RQ13C5 vcell xarray.xr13c5.q 1meg
RQB13C5 xarray.xr13c5.qb vss 1meg
RQ13C6 xarray.xr13c6.q vss 1meg
RQB13C6 vcell xarray.xr13c6.qb 1meg
RQ13C7 vcell xarray.xr13c7.q 1meg
RQB13C7 xarray.xr13c7.qb vss 1meg
RQ13C8 xarray.xr13c8.q vss 1meg
RQB13C8 vcell xarray.xr13c8.qb 1meg
RQ13C9 vcell xarray.xr13c9.q 1meg
RQB13C9 xarray.xr13c9.qb vss 1meg
RQ13C10 xarray.xr13c10.q vss 1meg
RQB13C10 vcell xarray.xr13c10.qb 1meg
RQ13C11 vcell xarray.xr13c11.q 1meg
RQB13C11 xarray.xr13c11.qb vss 1meg
RQ13C12 xarray.xr13c12.q vss 1meg
RQB13C12 vcell xarray.xr13c12.qb 1meg
RQ13C13 vcell xarray.xr13c13.q 1meg
RQB13C13 xarray.xr13c13.qb vss 1meg
RQ13C14 xarray.xr13c14.q vss 1meg
RQB13C14 vcell xarray.xr13c14.qb 1meg
RQ13C15 vcell xarray.xr13c15.q 1meg
RQB13C15 xarray.xr13c15.qb vss 1meg
RQ14C0 vcell xarray.xr14c0.q 1meg
RQB14C0 xarray.xr14c0.qb vss 1meg
RQ14C1 xarray.xr14c1.q vss 1meg
RQB14C1 vcell xarray.xr14c1.qb 1meg
RQ14C2 vcell xarray.xr14c2.q 1meg
RQB14C2 xarray.xr14c2.qb vss 1meg
RQ14C3 xarray.xr14c3.q vss 1meg
RQB14C3 vcell xarray.xr14c3.qb 1meg
RQ14C4 vcell xarray.xr14c4.q 1meg
RQB14C4 xarray.xr14c4.qb vss 1meg
RQ14C5 xarray.xr14c5.q vss 1meg
RQB14C5 vcell xarray.xr14c5.qb 1meg
RQ14C6 vcell xarray.xr14c6.q 1meg
RQB14C6 xarray.xr14c6.qb vss 1meg
RQ14C7 xarray.xr14c7.q vss 1meg
RQB14C7 vcell xarray.xr14c7.qb 1meg
RQ14C8 vcell xarray.xr14c8.q 1meg
RQB14C8 xarray.xr14c8.qb vss 1meg
RQ14C9 xarray.xr14c9.q vss 1meg
RQB14C9 vcell xarray.xr14c9.qb 1meg
RQ14C10 vcell xarray.xr14c10.q 1meg
RQB14C10 xarray.xr14c10.qb vss 1meg
RQ14C11 xarray.xr14c11.q vss 1meg
RQB14C11 vcell xarray.xr14c11.qb 1meg
RQ14C12 vcell xarray.xr14c12.q 1meg
RQB14C12 xarray.xr14c12.qb vss 1meg
RQ14C13 xarray.xr14c13.q vss 1meg
RQB14C13 vcell xarray.xr14c13.qb 1meg
RQ14C14 vcell xarray.xr14c14.q 1meg
RQB14C14 xarray.xr14c14.qb vss 1meg
RQ14C15 xarray.xr14c15.q vss 1meg
RQB14C15 vcell xarray.xr14c15.qb 1meg
RQ15C0 xarray.xr15c0.q vss 1meg
RQB15C0 vcell xarray.xr15c0.qb 1meg
RQ15C1 vcell xarray.xr15c1.q 1meg
RQB15C1 xarray.xr15c1.qb vss 1meg
RQ15C2 xarray.xr15c2.q vss 1meg
RQB15C2 vcell xarray.xr15c2.qb 1meg
RQ15C3 vcell xarray.xr15c3.q 1meg
RQB15C3 xarray.xr15c3.qb vss 1meg
RQ15C4 xarray.xr15c4.q vss 1meg
RQB15C4 vcell xarray.xr15c4.qb 1meg
RQ15C5 vcell xarray.xr15c5.q 1meg
RQB15C5 xarray.xr15c5.qb vss 1meg
RQ15C6 xarray.xr15c6.q vss 1meg
RQB15C6 vcell xarray.xr15c6.qb 1meg
RQ15C7 vcell xarray.xr15c7.q 1meg
RQB15C7 xarray.xr15c7.qb vss 1meg
RQ15C8 xarray.xr15c8.q vss 1meg
RQB15C8 vcell xarray.xr15c8.qb 1meg
RQ15C9 vcell xarray.xr15c9.q 1meg
RQB15C9 xarray.xr15c9.qb vss 1meg
RQ15C10 xarray.xr15c10.q vss 1meg
RQB15C10 vcell xarray.xr15c10.qb 1meg
RQ15C11 vcell xarray.xr15c11.q 1meg
RQB15C11 xarray.xr15c11.qb vss 1meg
RQ15C12 xarray.xr15c12.q vss 1meg
RQB15C12 vcell xarray.xr15c12.qb 1meg
RQ15C13 vcell xarray.xr15c13.q 1meg
RQB15C13 xarray.xr15c13.qb vss 1meg
RQ15C14 xarray.xr15c14.q vss 1meg
RQB15C14 vcell xarray.xr15c14.qb 1meg
RQ15C15 vcell xarray.xr15c15.q 1meg
RQB15C15 xarray.xr15c15.qb vss 1meg
.endif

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
