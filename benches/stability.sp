Retention regulator loop gain at the sleep load
.param vdd=1.2
.param process_id=0
.include design/trim.spice
.param level = {0.45 + 0.025*(trim_code - 1.5)}
.csparam level={level}

* supplies
VDDR vddr 0 {vdd}

* header off, discharge off, regulator on, trim from the corner
VHDR hdr_src 0 {vdd}
XRHDR hdr_src hdr_off 0 rppd w=1u l=0.5u
VDIS dis_src 0 0
XRDIS dis_src dis 0 rppd w=1u l=0.5u
VREN ren_src 0 {vdd}
XRREN ren_src reg_en 0 rppd w=1u l=0.5u
VT0 t0_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
XRT0 t0_src trim0 0 rppd w=1u l=0.5u
VT1 t1_src 0 {vdd*floor(trim_code/2)}
XRT1 t1_src trim1 0 rppd w=1u l=0.5u

* reference through 10 kOhm, bias current with its 1 GOhm output resistance
VREF vref_src 0 0.45
XRREF vref_src vref 0 rhigh w=0.5u l=3.5u
IBIAS vddr ibias 10n
RBIAS vddr ibias 1g

* regulator, rail and array, word lines and bitlines held low
XREG vref ibias trim0 trim1 reg_en vddr vcell 0 rs_reg
XRAIL hdr_off dis vddr vcell 0 rs_rail
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcell vddr 0 rs_array

* checkerboard held on both storage nodes through 1 MOhm while the operating point is found, so that
* no cell settles at its metastable point or in the other state; once resolved a hold carries well
* under 1% of a cell's leakage, and it is open at AC
RQ0C0 vcell xarray.xr0c0.q 1meg ac=1t
RQB0C0 xarray.xr0c0.qb 0 1meg ac=1t
RQ0C1 xarray.xr0c1.q 0 1meg ac=1t
RQB0C1 vcell xarray.xr0c1.qb 1meg ac=1t
RQ0C2 vcell xarray.xr0c2.q 1meg ac=1t
RQB0C2 xarray.xr0c2.qb 0 1meg ac=1t
RQ0C3 xarray.xr0c3.q 0 1meg ac=1t
RQB0C3 vcell xarray.xr0c3.qb 1meg ac=1t
RQ0C4 vcell xarray.xr0c4.q 1meg ac=1t
RQB0C4 xarray.xr0c4.qb 0 1meg ac=1t
RQ0C5 xarray.xr0c5.q 0 1meg ac=1t
RQB0C5 vcell xarray.xr0c5.qb 1meg ac=1t
RQ0C6 vcell xarray.xr0c6.q 1meg ac=1t
RQB0C6 xarray.xr0c6.qb 0 1meg ac=1t
RQ0C7 xarray.xr0c7.q 0 1meg ac=1t
RQB0C7 vcell xarray.xr0c7.qb 1meg ac=1t
RQ0C8 vcell xarray.xr0c8.q 1meg ac=1t
RQB0C8 xarray.xr0c8.qb 0 1meg ac=1t
RQ0C9 xarray.xr0c9.q 0 1meg ac=1t
RQB0C9 vcell xarray.xr0c9.qb 1meg ac=1t
RQ0C10 vcell xarray.xr0c10.q 1meg ac=1t
RQB0C10 xarray.xr0c10.qb 0 1meg ac=1t
RQ0C11 xarray.xr0c11.q 0 1meg ac=1t
RQB0C11 vcell xarray.xr0c11.qb 1meg ac=1t
RQ0C12 vcell xarray.xr0c12.q 1meg ac=1t
RQB0C12 xarray.xr0c12.qb 0 1meg ac=1t
RQ0C13 xarray.xr0c13.q 0 1meg ac=1t
RQB0C13 vcell xarray.xr0c13.qb 1meg ac=1t
RQ0C14 vcell xarray.xr0c14.q 1meg ac=1t
RQB0C14 xarray.xr0c14.qb 0 1meg ac=1t
RQ0C15 xarray.xr0c15.q 0 1meg ac=1t
RQB0C15 vcell xarray.xr0c15.qb 1meg ac=1t
RQ1C0 xarray.xr1c0.q 0 1meg ac=1t
RQB1C0 vcell xarray.xr1c0.qb 1meg ac=1t
RQ1C1 vcell xarray.xr1c1.q 1meg ac=1t
RQB1C1 xarray.xr1c1.qb 0 1meg ac=1t
RQ1C2 xarray.xr1c2.q 0 1meg ac=1t
RQB1C2 vcell xarray.xr1c2.qb 1meg ac=1t
RQ1C3 vcell xarray.xr1c3.q 1meg ac=1t
RQB1C3 xarray.xr1c3.qb 0 1meg ac=1t
RQ1C4 xarray.xr1c4.q 0 1meg ac=1t
RQB1C4 vcell xarray.xr1c4.qb 1meg ac=1t
RQ1C5 vcell xarray.xr1c5.q 1meg ac=1t
RQB1C5 xarray.xr1c5.qb 0 1meg ac=1t
RQ1C6 xarray.xr1c6.q 0 1meg ac=1t
RQB1C6 vcell xarray.xr1c6.qb 1meg ac=1t
RQ1C7 vcell xarray.xr1c7.q 1meg ac=1t
RQB1C7 xarray.xr1c7.qb 0 1meg ac=1t
RQ1C8 xarray.xr1c8.q 0 1meg ac=1t
RQB1C8 vcell xarray.xr1c8.qb 1meg ac=1t
RQ1C9 vcell xarray.xr1c9.q 1meg ac=1t
RQB1C9 xarray.xr1c9.qb 0 1meg ac=1t
RQ1C10 xarray.xr1c10.q 0 1meg ac=1t
RQB1C10 vcell xarray.xr1c10.qb 1meg ac=1t
RQ1C11 vcell xarray.xr1c11.q 1meg ac=1t
RQB1C11 xarray.xr1c11.qb 0 1meg ac=1t
RQ1C12 xarray.xr1c12.q 0 1meg ac=1t
RQB1C12 vcell xarray.xr1c12.qb 1meg ac=1t
RQ1C13 vcell xarray.xr1c13.q 1meg ac=1t
RQB1C13 xarray.xr1c13.qb 0 1meg ac=1t
RQ1C14 xarray.xr1c14.q 0 1meg ac=1t
RQB1C14 vcell xarray.xr1c14.qb 1meg ac=1t
RQ1C15 vcell xarray.xr1c15.q 1meg ac=1t
RQB1C15 xarray.xr1c15.qb 0 1meg ac=1t
RQ2C0 vcell xarray.xr2c0.q 1meg ac=1t
RQB2C0 xarray.xr2c0.qb 0 1meg ac=1t
RQ2C1 xarray.xr2c1.q 0 1meg ac=1t
RQB2C1 vcell xarray.xr2c1.qb 1meg ac=1t
RQ2C2 vcell xarray.xr2c2.q 1meg ac=1t
RQB2C2 xarray.xr2c2.qb 0 1meg ac=1t
RQ2C3 xarray.xr2c3.q 0 1meg ac=1t
RQB2C3 vcell xarray.xr2c3.qb 1meg ac=1t
RQ2C4 vcell xarray.xr2c4.q 1meg ac=1t
RQB2C4 xarray.xr2c4.qb 0 1meg ac=1t
RQ2C5 xarray.xr2c5.q 0 1meg ac=1t
RQB2C5 vcell xarray.xr2c5.qb 1meg ac=1t
RQ2C6 vcell xarray.xr2c6.q 1meg ac=1t
RQB2C6 xarray.xr2c6.qb 0 1meg ac=1t
RQ2C7 xarray.xr2c7.q 0 1meg ac=1t
RQB2C7 vcell xarray.xr2c7.qb 1meg ac=1t
RQ2C8 vcell xarray.xr2c8.q 1meg ac=1t
RQB2C8 xarray.xr2c8.qb 0 1meg ac=1t
RQ2C9 xarray.xr2c9.q 0 1meg ac=1t
RQB2C9 vcell xarray.xr2c9.qb 1meg ac=1t
RQ2C10 vcell xarray.xr2c10.q 1meg ac=1t
RQB2C10 xarray.xr2c10.qb 0 1meg ac=1t
RQ2C11 xarray.xr2c11.q 0 1meg ac=1t
RQB2C11 vcell xarray.xr2c11.qb 1meg ac=1t
RQ2C12 vcell xarray.xr2c12.q 1meg ac=1t
RQB2C12 xarray.xr2c12.qb 0 1meg ac=1t
RQ2C13 xarray.xr2c13.q 0 1meg ac=1t
RQB2C13 vcell xarray.xr2c13.qb 1meg ac=1t
RQ2C14 vcell xarray.xr2c14.q 1meg ac=1t
RQB2C14 xarray.xr2c14.qb 0 1meg ac=1t
RQ2C15 xarray.xr2c15.q 0 1meg ac=1t
RQB2C15 vcell xarray.xr2c15.qb 1meg ac=1t
RQ3C0 xarray.xr3c0.q 0 1meg ac=1t
RQB3C0 vcell xarray.xr3c0.qb 1meg ac=1t
RQ3C1 vcell xarray.xr3c1.q 1meg ac=1t
RQB3C1 xarray.xr3c1.qb 0 1meg ac=1t
RQ3C2 xarray.xr3c2.q 0 1meg ac=1t
RQB3C2 vcell xarray.xr3c2.qb 1meg ac=1t
RQ3C3 vcell xarray.xr3c3.q 1meg ac=1t
RQB3C3 xarray.xr3c3.qb 0 1meg ac=1t
RQ3C4 xarray.xr3c4.q 0 1meg ac=1t
RQB3C4 vcell xarray.xr3c4.qb 1meg ac=1t
RQ3C5 vcell xarray.xr3c5.q 1meg ac=1t
RQB3C5 xarray.xr3c5.qb 0 1meg ac=1t
RQ3C6 xarray.xr3c6.q 0 1meg ac=1t
RQB3C6 vcell xarray.xr3c6.qb 1meg ac=1t
RQ3C7 vcell xarray.xr3c7.q 1meg ac=1t
RQB3C7 xarray.xr3c7.qb 0 1meg ac=1t
RQ3C8 xarray.xr3c8.q 0 1meg ac=1t
RQB3C8 vcell xarray.xr3c8.qb 1meg ac=1t
RQ3C9 vcell xarray.xr3c9.q 1meg ac=1t
RQB3C9 xarray.xr3c9.qb 0 1meg ac=1t
RQ3C10 xarray.xr3c10.q 0 1meg ac=1t
RQB3C10 vcell xarray.xr3c10.qb 1meg ac=1t
RQ3C11 vcell xarray.xr3c11.q 1meg ac=1t
RQB3C11 xarray.xr3c11.qb 0 1meg ac=1t
RQ3C12 xarray.xr3c12.q 0 1meg ac=1t
RQB3C12 vcell xarray.xr3c12.qb 1meg ac=1t
RQ3C13 vcell xarray.xr3c13.q 1meg ac=1t
RQB3C13 xarray.xr3c13.qb 0 1meg ac=1t
RQ3C14 xarray.xr3c14.q 0 1meg ac=1t
RQB3C14 vcell xarray.xr3c14.qb 1meg ac=1t
RQ3C15 vcell xarray.xr3c15.q 1meg ac=1t
RQB3C15 xarray.xr3c15.qb 0 1meg ac=1t
RQ4C0 vcell xarray.xr4c0.q 1meg ac=1t
RQB4C0 xarray.xr4c0.qb 0 1meg ac=1t
RQ4C1 xarray.xr4c1.q 0 1meg ac=1t
RQB4C1 vcell xarray.xr4c1.qb 1meg ac=1t
RQ4C2 vcell xarray.xr4c2.q 1meg ac=1t
RQB4C2 xarray.xr4c2.qb 0 1meg ac=1t
RQ4C3 xarray.xr4c3.q 0 1meg ac=1t
RQB4C3 vcell xarray.xr4c3.qb 1meg ac=1t
RQ4C4 vcell xarray.xr4c4.q 1meg ac=1t
RQB4C4 xarray.xr4c4.qb 0 1meg ac=1t
RQ4C5 xarray.xr4c5.q 0 1meg ac=1t
RQB4C5 vcell xarray.xr4c5.qb 1meg ac=1t
RQ4C6 vcell xarray.xr4c6.q 1meg ac=1t
RQB4C6 xarray.xr4c6.qb 0 1meg ac=1t
RQ4C7 xarray.xr4c7.q 0 1meg ac=1t
RQB4C7 vcell xarray.xr4c7.qb 1meg ac=1t
RQ4C8 vcell xarray.xr4c8.q 1meg ac=1t
RQB4C8 xarray.xr4c8.qb 0 1meg ac=1t
RQ4C9 xarray.xr4c9.q 0 1meg ac=1t
RQB4C9 vcell xarray.xr4c9.qb 1meg ac=1t
RQ4C10 vcell xarray.xr4c10.q 1meg ac=1t
RQB4C10 xarray.xr4c10.qb 0 1meg ac=1t
RQ4C11 xarray.xr4c11.q 0 1meg ac=1t
RQB4C11 vcell xarray.xr4c11.qb 1meg ac=1t
RQ4C12 vcell xarray.xr4c12.q 1meg ac=1t
RQB4C12 xarray.xr4c12.qb 0 1meg ac=1t
RQ4C13 xarray.xr4c13.q 0 1meg ac=1t
RQB4C13 vcell xarray.xr4c13.qb 1meg ac=1t
RQ4C14 vcell xarray.xr4c14.q 1meg ac=1t
RQB4C14 xarray.xr4c14.qb 0 1meg ac=1t
RQ4C15 xarray.xr4c15.q 0 1meg ac=1t
RQB4C15 vcell xarray.xr4c15.qb 1meg ac=1t
RQ5C0 xarray.xr5c0.q 0 1meg ac=1t
RQB5C0 vcell xarray.xr5c0.qb 1meg ac=1t
RQ5C1 vcell xarray.xr5c1.q 1meg ac=1t
RQB5C1 xarray.xr5c1.qb 0 1meg ac=1t
RQ5C2 xarray.xr5c2.q 0 1meg ac=1t
RQB5C2 vcell xarray.xr5c2.qb 1meg ac=1t
RQ5C3 vcell xarray.xr5c3.q 1meg ac=1t
RQB5C3 xarray.xr5c3.qb 0 1meg ac=1t
RQ5C4 xarray.xr5c4.q 0 1meg ac=1t
RQB5C4 vcell xarray.xr5c4.qb 1meg ac=1t
RQ5C5 vcell xarray.xr5c5.q 1meg ac=1t
RQB5C5 xarray.xr5c5.qb 0 1meg ac=1t
RQ5C6 xarray.xr5c6.q 0 1meg ac=1t
RQB5C6 vcell xarray.xr5c6.qb 1meg ac=1t
RQ5C7 vcell xarray.xr5c7.q 1meg ac=1t
RQB5C7 xarray.xr5c7.qb 0 1meg ac=1t
RQ5C8 xarray.xr5c8.q 0 1meg ac=1t
RQB5C8 vcell xarray.xr5c8.qb 1meg ac=1t
RQ5C9 vcell xarray.xr5c9.q 1meg ac=1t
RQB5C9 xarray.xr5c9.qb 0 1meg ac=1t
RQ5C10 xarray.xr5c10.q 0 1meg ac=1t
RQB5C10 vcell xarray.xr5c10.qb 1meg ac=1t
RQ5C11 vcell xarray.xr5c11.q 1meg ac=1t
RQB5C11 xarray.xr5c11.qb 0 1meg ac=1t
RQ5C12 xarray.xr5c12.q 0 1meg ac=1t
RQB5C12 vcell xarray.xr5c12.qb 1meg ac=1t
RQ5C13 vcell xarray.xr5c13.q 1meg ac=1t
RQB5C13 xarray.xr5c13.qb 0 1meg ac=1t
RQ5C14 xarray.xr5c14.q 0 1meg ac=1t
RQB5C14 vcell xarray.xr5c14.qb 1meg ac=1t
RQ5C15 vcell xarray.xr5c15.q 1meg ac=1t
RQB5C15 xarray.xr5c15.qb 0 1meg ac=1t
RQ6C0 vcell xarray.xr6c0.q 1meg ac=1t
RQB6C0 xarray.xr6c0.qb 0 1meg ac=1t
RQ6C1 xarray.xr6c1.q 0 1meg ac=1t
RQB6C1 vcell xarray.xr6c1.qb 1meg ac=1t
RQ6C2 vcell xarray.xr6c2.q 1meg ac=1t
RQB6C2 xarray.xr6c2.qb 0 1meg ac=1t
RQ6C3 xarray.xr6c3.q 0 1meg ac=1t
RQB6C3 vcell xarray.xr6c3.qb 1meg ac=1t
RQ6C4 vcell xarray.xr6c4.q 1meg ac=1t
RQB6C4 xarray.xr6c4.qb 0 1meg ac=1t
RQ6C5 xarray.xr6c5.q 0 1meg ac=1t
RQB6C5 vcell xarray.xr6c5.qb 1meg ac=1t
RQ6C6 vcell xarray.xr6c6.q 1meg ac=1t
RQB6C6 xarray.xr6c6.qb 0 1meg ac=1t
RQ6C7 xarray.xr6c7.q 0 1meg ac=1t
RQB6C7 vcell xarray.xr6c7.qb 1meg ac=1t
RQ6C8 vcell xarray.xr6c8.q 1meg ac=1t
RQB6C8 xarray.xr6c8.qb 0 1meg ac=1t
RQ6C9 xarray.xr6c9.q 0 1meg ac=1t
RQB6C9 vcell xarray.xr6c9.qb 1meg ac=1t
RQ6C10 vcell xarray.xr6c10.q 1meg ac=1t
RQB6C10 xarray.xr6c10.qb 0 1meg ac=1t
RQ6C11 xarray.xr6c11.q 0 1meg ac=1t
RQB6C11 vcell xarray.xr6c11.qb 1meg ac=1t
RQ6C12 vcell xarray.xr6c12.q 1meg ac=1t
RQB6C12 xarray.xr6c12.qb 0 1meg ac=1t
RQ6C13 xarray.xr6c13.q 0 1meg ac=1t
RQB6C13 vcell xarray.xr6c13.qb 1meg ac=1t
RQ6C14 vcell xarray.xr6c14.q 1meg ac=1t
RQB6C14 xarray.xr6c14.qb 0 1meg ac=1t
RQ6C15 xarray.xr6c15.q 0 1meg ac=1t
RQB6C15 vcell xarray.xr6c15.qb 1meg ac=1t
RQ7C0 xarray.xr7c0.q 0 1meg ac=1t
RQB7C0 vcell xarray.xr7c0.qb 1meg ac=1t
RQ7C1 vcell xarray.xr7c1.q 1meg ac=1t
RQB7C1 xarray.xr7c1.qb 0 1meg ac=1t
RQ7C2 xarray.xr7c2.q 0 1meg ac=1t
RQB7C2 vcell xarray.xr7c2.qb 1meg ac=1t
RQ7C3 vcell xarray.xr7c3.q 1meg ac=1t
RQB7C3 xarray.xr7c3.qb 0 1meg ac=1t
RQ7C4 xarray.xr7c4.q 0 1meg ac=1t
RQB7C4 vcell xarray.xr7c4.qb 1meg ac=1t
RQ7C5 vcell xarray.xr7c5.q 1meg ac=1t
RQB7C5 xarray.xr7c5.qb 0 1meg ac=1t
RQ7C6 xarray.xr7c6.q 0 1meg ac=1t
RQB7C6 vcell xarray.xr7c6.qb 1meg ac=1t
RQ7C7 vcell xarray.xr7c7.q 1meg ac=1t
RQB7C7 xarray.xr7c7.qb 0 1meg ac=1t
RQ7C8 xarray.xr7c8.q 0 1meg ac=1t
RQB7C8 vcell xarray.xr7c8.qb 1meg ac=1t
RQ7C9 vcell xarray.xr7c9.q 1meg ac=1t
RQB7C9 xarray.xr7c9.qb 0 1meg ac=1t
RQ7C10 xarray.xr7c10.q 0 1meg ac=1t
RQB7C10 vcell xarray.xr7c10.qb 1meg ac=1t
RQ7C11 vcell xarray.xr7c11.q 1meg ac=1t
RQB7C11 xarray.xr7c11.qb 0 1meg ac=1t
RQ7C12 xarray.xr7c12.q 0 1meg ac=1t
RQB7C12 vcell xarray.xr7c12.qb 1meg ac=1t
RQ7C13 vcell xarray.xr7c13.q 1meg ac=1t
RQB7C13 xarray.xr7c13.qb 0 1meg ac=1t
RQ7C14 xarray.xr7c14.q 0 1meg ac=1t
RQB7C14 vcell xarray.xr7c14.qb 1meg ac=1t
RQ7C15 vcell xarray.xr7c15.q 1meg ac=1t
RQB7C15 xarray.xr7c15.qb 0 1meg ac=1t
RQ8C0 vcell xarray.xr8c0.q 1meg ac=1t
RQB8C0 xarray.xr8c0.qb 0 1meg ac=1t
RQ8C1 xarray.xr8c1.q 0 1meg ac=1t
RQB8C1 vcell xarray.xr8c1.qb 1meg ac=1t
RQ8C2 vcell xarray.xr8c2.q 1meg ac=1t
RQB8C2 xarray.xr8c2.qb 0 1meg ac=1t
RQ8C3 xarray.xr8c3.q 0 1meg ac=1t
RQB8C3 vcell xarray.xr8c3.qb 1meg ac=1t
RQ8C4 vcell xarray.xr8c4.q 1meg ac=1t
RQB8C4 xarray.xr8c4.qb 0 1meg ac=1t
RQ8C5 xarray.xr8c5.q 0 1meg ac=1t
RQB8C5 vcell xarray.xr8c5.qb 1meg ac=1t
RQ8C6 vcell xarray.xr8c6.q 1meg ac=1t
RQB8C6 xarray.xr8c6.qb 0 1meg ac=1t
RQ8C7 xarray.xr8c7.q 0 1meg ac=1t
RQB8C7 vcell xarray.xr8c7.qb 1meg ac=1t
RQ8C8 vcell xarray.xr8c8.q 1meg ac=1t
RQB8C8 xarray.xr8c8.qb 0 1meg ac=1t
RQ8C9 xarray.xr8c9.q 0 1meg ac=1t
RQB8C9 vcell xarray.xr8c9.qb 1meg ac=1t
RQ8C10 vcell xarray.xr8c10.q 1meg ac=1t
RQB8C10 xarray.xr8c10.qb 0 1meg ac=1t
RQ8C11 xarray.xr8c11.q 0 1meg ac=1t
RQB8C11 vcell xarray.xr8c11.qb 1meg ac=1t
RQ8C12 vcell xarray.xr8c12.q 1meg ac=1t
RQB8C12 xarray.xr8c12.qb 0 1meg ac=1t
RQ8C13 xarray.xr8c13.q 0 1meg ac=1t
RQB8C13 vcell xarray.xr8c13.qb 1meg ac=1t
RQ8C14 vcell xarray.xr8c14.q 1meg ac=1t
RQB8C14 xarray.xr8c14.qb 0 1meg ac=1t
RQ8C15 xarray.xr8c15.q 0 1meg ac=1t
RQB8C15 vcell xarray.xr8c15.qb 1meg ac=1t
RQ9C0 xarray.xr9c0.q 0 1meg ac=1t
RQB9C0 vcell xarray.xr9c0.qb 1meg ac=1t
RQ9C1 vcell xarray.xr9c1.q 1meg ac=1t
RQB9C1 xarray.xr9c1.qb 0 1meg ac=1t
RQ9C2 xarray.xr9c2.q 0 1meg ac=1t
RQB9C2 vcell xarray.xr9c2.qb 1meg ac=1t
RQ9C3 vcell xarray.xr9c3.q 1meg ac=1t
RQB9C3 xarray.xr9c3.qb 0 1meg ac=1t
RQ9C4 xarray.xr9c4.q 0 1meg ac=1t
RQB9C4 vcell xarray.xr9c4.qb 1meg ac=1t
RQ9C5 vcell xarray.xr9c5.q 1meg ac=1t
RQB9C5 xarray.xr9c5.qb 0 1meg ac=1t
RQ9C6 xarray.xr9c6.q 0 1meg ac=1t
RQB9C6 vcell xarray.xr9c6.qb 1meg ac=1t
RQ9C7 vcell xarray.xr9c7.q 1meg ac=1t
RQB9C7 xarray.xr9c7.qb 0 1meg ac=1t
RQ9C8 xarray.xr9c8.q 0 1meg ac=1t
RQB9C8 vcell xarray.xr9c8.qb 1meg ac=1t
RQ9C9 vcell xarray.xr9c9.q 1meg ac=1t
RQB9C9 xarray.xr9c9.qb 0 1meg ac=1t
RQ9C10 xarray.xr9c10.q 0 1meg ac=1t
RQB9C10 vcell xarray.xr9c10.qb 1meg ac=1t
RQ9C11 vcell xarray.xr9c11.q 1meg ac=1t
RQB9C11 xarray.xr9c11.qb 0 1meg ac=1t
RQ9C12 xarray.xr9c12.q 0 1meg ac=1t
RQB9C12 vcell xarray.xr9c12.qb 1meg ac=1t
RQ9C13 vcell xarray.xr9c13.q 1meg ac=1t
RQB9C13 xarray.xr9c13.qb 0 1meg ac=1t
RQ9C14 xarray.xr9c14.q 0 1meg ac=1t
RQB9C14 vcell xarray.xr9c14.qb 1meg ac=1t
RQ9C15 vcell xarray.xr9c15.q 1meg ac=1t
RQB9C15 xarray.xr9c15.qb 0 1meg ac=1t
RQ10C0 vcell xarray.xr10c0.q 1meg ac=1t
RQB10C0 xarray.xr10c0.qb 0 1meg ac=1t
RQ10C1 xarray.xr10c1.q 0 1meg ac=1t
RQB10C1 vcell xarray.xr10c1.qb 1meg ac=1t
RQ10C2 vcell xarray.xr10c2.q 1meg ac=1t
RQB10C2 xarray.xr10c2.qb 0 1meg ac=1t
RQ10C3 xarray.xr10c3.q 0 1meg ac=1t
RQB10C3 vcell xarray.xr10c3.qb 1meg ac=1t
RQ10C4 vcell xarray.xr10c4.q 1meg ac=1t
RQB10C4 xarray.xr10c4.qb 0 1meg ac=1t
RQ10C5 xarray.xr10c5.q 0 1meg ac=1t
RQB10C5 vcell xarray.xr10c5.qb 1meg ac=1t
RQ10C6 vcell xarray.xr10c6.q 1meg ac=1t
RQB10C6 xarray.xr10c6.qb 0 1meg ac=1t
RQ10C7 xarray.xr10c7.q 0 1meg ac=1t
RQB10C7 vcell xarray.xr10c7.qb 1meg ac=1t
RQ10C8 vcell xarray.xr10c8.q 1meg ac=1t
RQB10C8 xarray.xr10c8.qb 0 1meg ac=1t
RQ10C9 xarray.xr10c9.q 0 1meg ac=1t
RQB10C9 vcell xarray.xr10c9.qb 1meg ac=1t
RQ10C10 vcell xarray.xr10c10.q 1meg ac=1t
RQB10C10 xarray.xr10c10.qb 0 1meg ac=1t
RQ10C11 xarray.xr10c11.q 0 1meg ac=1t
RQB10C11 vcell xarray.xr10c11.qb 1meg ac=1t
RQ10C12 vcell xarray.xr10c12.q 1meg ac=1t
RQB10C12 xarray.xr10c12.qb 0 1meg ac=1t
RQ10C13 xarray.xr10c13.q 0 1meg ac=1t
RQB10C13 vcell xarray.xr10c13.qb 1meg ac=1t
RQ10C14 vcell xarray.xr10c14.q 1meg ac=1t
RQB10C14 xarray.xr10c14.qb 0 1meg ac=1t
RQ10C15 xarray.xr10c15.q 0 1meg ac=1t
RQB10C15 vcell xarray.xr10c15.qb 1meg ac=1t
RQ11C0 xarray.xr11c0.q 0 1meg ac=1t
RQB11C0 vcell xarray.xr11c0.qb 1meg ac=1t
RQ11C1 vcell xarray.xr11c1.q 1meg ac=1t
RQB11C1 xarray.xr11c1.qb 0 1meg ac=1t
RQ11C2 xarray.xr11c2.q 0 1meg ac=1t
RQB11C2 vcell xarray.xr11c2.qb 1meg ac=1t
RQ11C3 vcell xarray.xr11c3.q 1meg ac=1t
RQB11C3 xarray.xr11c3.qb 0 1meg ac=1t
RQ11C4 xarray.xr11c4.q 0 1meg ac=1t
RQB11C4 vcell xarray.xr11c4.qb 1meg ac=1t
RQ11C5 vcell xarray.xr11c5.q 1meg ac=1t
RQB11C5 xarray.xr11c5.qb 0 1meg ac=1t
RQ11C6 xarray.xr11c6.q 0 1meg ac=1t
RQB11C6 vcell xarray.xr11c6.qb 1meg ac=1t
RQ11C7 vcell xarray.xr11c7.q 1meg ac=1t
RQB11C7 xarray.xr11c7.qb 0 1meg ac=1t
RQ11C8 xarray.xr11c8.q 0 1meg ac=1t
RQB11C8 vcell xarray.xr11c8.qb 1meg ac=1t
RQ11C9 vcell xarray.xr11c9.q 1meg ac=1t
RQB11C9 xarray.xr11c9.qb 0 1meg ac=1t
RQ11C10 xarray.xr11c10.q 0 1meg ac=1t
RQB11C10 vcell xarray.xr11c10.qb 1meg ac=1t
RQ11C11 vcell xarray.xr11c11.q 1meg ac=1t
RQB11C11 xarray.xr11c11.qb 0 1meg ac=1t
RQ11C12 xarray.xr11c12.q 0 1meg ac=1t
RQB11C12 vcell xarray.xr11c12.qb 1meg ac=1t
RQ11C13 vcell xarray.xr11c13.q 1meg ac=1t
RQB11C13 xarray.xr11c13.qb 0 1meg ac=1t
RQ11C14 xarray.xr11c14.q 0 1meg ac=1t
RQB11C14 vcell xarray.xr11c14.qb 1meg ac=1t
RQ11C15 vcell xarray.xr11c15.q 1meg ac=1t
RQB11C15 xarray.xr11c15.qb 0 1meg ac=1t
RQ12C0 vcell xarray.xr12c0.q 1meg ac=1t
RQB12C0 xarray.xr12c0.qb 0 1meg ac=1t
RQ12C1 xarray.xr12c1.q 0 1meg ac=1t
RQB12C1 vcell xarray.xr12c1.qb 1meg ac=1t
RQ12C2 vcell xarray.xr12c2.q 1meg ac=1t
RQB12C2 xarray.xr12c2.qb 0 1meg ac=1t
RQ12C3 xarray.xr12c3.q 0 1meg ac=1t
RQB12C3 vcell xarray.xr12c3.qb 1meg ac=1t
RQ12C4 vcell xarray.xr12c4.q 1meg ac=1t
RQB12C4 xarray.xr12c4.qb 0 1meg ac=1t
RQ12C5 xarray.xr12c5.q 0 1meg ac=1t
RQB12C5 vcell xarray.xr12c5.qb 1meg ac=1t
RQ12C6 vcell xarray.xr12c6.q 1meg ac=1t
RQB12C6 xarray.xr12c6.qb 0 1meg ac=1t
RQ12C7 xarray.xr12c7.q 0 1meg ac=1t
RQB12C7 vcell xarray.xr12c7.qb 1meg ac=1t
RQ12C8 vcell xarray.xr12c8.q 1meg ac=1t
RQB12C8 xarray.xr12c8.qb 0 1meg ac=1t
RQ12C9 xarray.xr12c9.q 0 1meg ac=1t
RQB12C9 vcell xarray.xr12c9.qb 1meg ac=1t
RQ12C10 vcell xarray.xr12c10.q 1meg ac=1t
RQB12C10 xarray.xr12c10.qb 0 1meg ac=1t
RQ12C11 xarray.xr12c11.q 0 1meg ac=1t
RQB12C11 vcell xarray.xr12c11.qb 1meg ac=1t
RQ12C12 vcell xarray.xr12c12.q 1meg ac=1t
RQB12C12 xarray.xr12c12.qb 0 1meg ac=1t
RQ12C13 xarray.xr12c13.q 0 1meg ac=1t
RQB12C13 vcell xarray.xr12c13.qb 1meg ac=1t
RQ12C14 vcell xarray.xr12c14.q 1meg ac=1t
RQB12C14 xarray.xr12c14.qb 0 1meg ac=1t
RQ12C15 xarray.xr12c15.q 0 1meg ac=1t
RQB12C15 vcell xarray.xr12c15.qb 1meg ac=1t
RQ13C0 xarray.xr13c0.q 0 1meg ac=1t
RQB13C0 vcell xarray.xr13c0.qb 1meg ac=1t
RQ13C1 vcell xarray.xr13c1.q 1meg ac=1t
RQB13C1 xarray.xr13c1.qb 0 1meg ac=1t
RQ13C2 xarray.xr13c2.q 0 1meg ac=1t
RQB13C2 vcell xarray.xr13c2.qb 1meg ac=1t
RQ13C3 vcell xarray.xr13c3.q 1meg ac=1t
RQB13C3 xarray.xr13c3.qb 0 1meg ac=1t
RQ13C4 xarray.xr13c4.q 0 1meg ac=1t
RQB13C4 vcell xarray.xr13c4.qb 1meg ac=1t
RQ13C5 vcell xarray.xr13c5.q 1meg ac=1t
RQB13C5 xarray.xr13c5.qb 0 1meg ac=1t
RQ13C6 xarray.xr13c6.q 0 1meg ac=1t
RQB13C6 vcell xarray.xr13c6.qb 1meg ac=1t
RQ13C7 vcell xarray.xr13c7.q 1meg ac=1t
RQB13C7 xarray.xr13c7.qb 0 1meg ac=1t
RQ13C8 xarray.xr13c8.q 0 1meg ac=1t
RQB13C8 vcell xarray.xr13c8.qb 1meg ac=1t
RQ13C9 vcell xarray.xr13c9.q 1meg ac=1t
RQB13C9 xarray.xr13c9.qb 0 1meg ac=1t
RQ13C10 xarray.xr13c10.q 0 1meg ac=1t
RQB13C10 vcell xarray.xr13c10.qb 1meg ac=1t
RQ13C11 vcell xarray.xr13c11.q 1meg ac=1t
RQB13C11 xarray.xr13c11.qb 0 1meg ac=1t
RQ13C12 xarray.xr13c12.q 0 1meg ac=1t
RQB13C12 vcell xarray.xr13c12.qb 1meg ac=1t
RQ13C13 vcell xarray.xr13c13.q 1meg ac=1t
RQB13C13 xarray.xr13c13.qb 0 1meg ac=1t
RQ13C14 xarray.xr13c14.q 0 1meg ac=1t
RQB13C14 vcell xarray.xr13c14.qb 1meg ac=1t
RQ13C15 vcell xarray.xr13c15.q 1meg ac=1t
RQB13C15 xarray.xr13c15.qb 0 1meg ac=1t
RQ14C0 vcell xarray.xr14c0.q 1meg ac=1t
RQB14C0 xarray.xr14c0.qb 0 1meg ac=1t
RQ14C1 xarray.xr14c1.q 0 1meg ac=1t
RQB14C1 vcell xarray.xr14c1.qb 1meg ac=1t
RQ14C2 vcell xarray.xr14c2.q 1meg ac=1t
RQB14C2 xarray.xr14c2.qb 0 1meg ac=1t
RQ14C3 xarray.xr14c3.q 0 1meg ac=1t
RQB14C3 vcell xarray.xr14c3.qb 1meg ac=1t
RQ14C4 vcell xarray.xr14c4.q 1meg ac=1t
RQB14C4 xarray.xr14c4.qb 0 1meg ac=1t
RQ14C5 xarray.xr14c5.q 0 1meg ac=1t
RQB14C5 vcell xarray.xr14c5.qb 1meg ac=1t
RQ14C6 vcell xarray.xr14c6.q 1meg ac=1t
RQB14C6 xarray.xr14c6.qb 0 1meg ac=1t
RQ14C7 xarray.xr14c7.q 0 1meg ac=1t
RQB14C7 vcell xarray.xr14c7.qb 1meg ac=1t
RQ14C8 vcell xarray.xr14c8.q 1meg ac=1t
RQB14C8 xarray.xr14c8.qb 0 1meg ac=1t
RQ14C9 xarray.xr14c9.q 0 1meg ac=1t
RQB14C9 vcell xarray.xr14c9.qb 1meg ac=1t
RQ14C10 vcell xarray.xr14c10.q 1meg ac=1t
RQB14C10 xarray.xr14c10.qb 0 1meg ac=1t
RQ14C11 xarray.xr14c11.q 0 1meg ac=1t
RQB14C11 vcell xarray.xr14c11.qb 1meg ac=1t
RQ14C12 vcell xarray.xr14c12.q 1meg ac=1t
RQB14C12 xarray.xr14c12.qb 0 1meg ac=1t
RQ14C13 xarray.xr14c13.q 0 1meg ac=1t
RQB14C13 vcell xarray.xr14c13.qb 1meg ac=1t
RQ14C14 vcell xarray.xr14c14.q 1meg ac=1t
RQB14C14 xarray.xr14c14.qb 0 1meg ac=1t
RQ14C15 xarray.xr14c15.q 0 1meg ac=1t
RQB14C15 vcell xarray.xr14c15.qb 1meg ac=1t
RQ15C0 xarray.xr15c0.q 0 1meg ac=1t
RQB15C0 vcell xarray.xr15c0.qb 1meg ac=1t
RQ15C1 vcell xarray.xr15c1.q 1meg ac=1t
RQB15C1 xarray.xr15c1.qb 0 1meg ac=1t
RQ15C2 xarray.xr15c2.q 0 1meg ac=1t
RQB15C2 vcell xarray.xr15c2.qb 1meg ac=1t
RQ15C3 vcell xarray.xr15c3.q 1meg ac=1t
RQB15C3 xarray.xr15c3.qb 0 1meg ac=1t
RQ15C4 xarray.xr15c4.q 0 1meg ac=1t
RQB15C4 vcell xarray.xr15c4.qb 1meg ac=1t
RQ15C5 vcell xarray.xr15c5.q 1meg ac=1t
RQB15C5 xarray.xr15c5.qb 0 1meg ac=1t
RQ15C6 xarray.xr15c6.q 0 1meg ac=1t
RQB15C6 vcell xarray.xr15c6.qb 1meg ac=1t
RQ15C7 vcell xarray.xr15c7.q 1meg ac=1t
RQB15C7 xarray.xr15c7.qb 0 1meg ac=1t
RQ15C8 xarray.xr15c8.q 0 1meg ac=1t
RQB15C8 vcell xarray.xr15c8.qb 1meg ac=1t
RQ15C9 vcell xarray.xr15c9.q 1meg ac=1t
RQB15C9 xarray.xr15c9.qb 0 1meg ac=1t
RQ15C10 xarray.xr15c10.q 0 1meg ac=1t
RQB15C10 vcell xarray.xr15c10.qb 1meg ac=1t
RQ15C11 vcell xarray.xr15c11.q 1meg ac=1t
RQB15C11 xarray.xr15c11.qb 0 1meg ac=1t
RQ15C12 xarray.xr15c12.q 0 1meg ac=1t
RQB15C12 vcell xarray.xr15c12.qb 1meg ac=1t
RQ15C13 vcell xarray.xr15c13.q 1meg ac=1t
RQB15C13 xarray.xr15c13.qb 0 1meg ac=1t
RQ15C14 xarray.xr15c14.q 0 1meg ac=1t
RQB15C14 vcell xarray.xr15c14.qb 1meg ac=1t
RQ15C15 vcell xarray.xr15c15.q 1meg ac=1t
RQB15C15 xarray.xr15c15.qb 0 1meg ac=1t

* Newton starts from the nominal level. From zero it stalled in gmin stepping at ff 0 C code 2.
.nodeset v(vcell)={level} v(xreg.fb)={level}

* loop probe, a series voltage injection at the feedback gate written as its Norton pair across the sense link
IPROBEIN 0 xreg.fb dc 0 ac 1
IPROBEOUT vcell 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let dc_level_v = v(vcell)
let pass_current_na = 1e9*@n.xreg.xmps.nsg13_lv_pmos[ids]
let tail_drain_v = v(xreg.tail)
echo "dc_level_v = $&dc_level_v" > stability.params
echo "level_v = $&level" >> stability.params
echo "pass_current_na = $&pass_current_na" >> stability.params
echo "tail_drain_v = $&tail_drain_v" >> stability.params
ac dec 20 1 1g
let loop = -v(vcell)/v(xreg.fb)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability_ac.dat loop_re loop_im
.endc
.end
