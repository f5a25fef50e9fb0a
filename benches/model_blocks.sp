Model parameters: array and header leakage at 1.2 V and the level, regulator at two trim codes
.param vdd=1.2
.param process_id=0
.include ../design/trim.spice
.param trim_next = {trim_code == 3 ? 2 : trim_code + 1}
.param level = {0.45 + 0.025*(trim_code - 1.5)}
.param level_next = {0.45 + 0.025*(trim_next - 1.5)}

* forced rail: 1.2 V, then a 1 us ramp to the level of the trim code
.param t_ramp = 2u
.param t_stop = 8u
.csparam level={level}
.csparam trim_code={trim_code}
.csparam trim_next={trim_next}
.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}

* array alone, word lines and bitlines low, VCELL and n-wells from their own supplies
VCA vca_src 0 PWL(0 1.2 {t_ramp} 1.2 {t_ramp + 1u} {level})
XRCA vca_src vcell_a 0 rppd w=1u l=0.5u
VDA vda 0 PWL(0 1.2 {t_ramp} 1.2 {t_ramp + 1u} {vdd})
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcell_a vda 0 rs_array

* rail alone with the header off, on the same forced rail
VCH vch_src 0 PWL(0 1.2 {t_ramp} 1.2 {t_ramp + 1u} {level})
XRCH vch_src vcell_h 0 rppd w=1u l=0.5u
VDH vdh 0 {vdd}
XRHH vdh hdr_h 0 rppd w=1u l=0.5u
XRDH 0 dis_h 0 rppd w=1u l=0.5u
XCWHH hdr_h 0 cparasitic c=6f
XCWDH dis_h 0 cparasitic c=6f
XRAILH hdr_h dis_h vdh vcell_h 0 rs_rail

* reference through 10 kOhm, shared by the two regulators
VREF vref_src 0 0.45
XRREF1 vref_src vref1 0 rhigh w=0.5u l=3.5u
XRREF2 vref_src vref2 0 rhigh w=0.5u l=3.5u

* regulator at the corner's code, holding the rail with the header off
VDG1 vdg1 0 {vdd}
VBG1 vbg1 0 {vdd}
IBG1 vbg1 ibias1 10n
RBG1 vbg1 ibias1 1g
XREN1 vdg1 ren1 0 rppd w=1u l=0.5u
XRHD1 vdg1 hdr1 0 rppd w=1u l=0.5u
XRDS1 0 dis1 0 rppd w=1u l=0.5u
VT01 t01_src 0 {vdd*(trim_code - 2*floor(trim_code/2))}
XRT01 t01_src t01 0 rppd w=1u l=0.5u
VT11 t11_src 0 {vdd*floor(trim_code/2)}
XRT11 t11_src t11 0 rppd w=1u l=0.5u
XCWR1 ren1 0 cparasitic c=6f
XCWH1 hdr1 0 cparasitic c=6f
XCWD1 dis1 0 cparasitic c=6f
XRAIL1 hdr1 dis1 vdg1 vcell1 0 rs_rail
XREG1 vref1 ibias1 t01 t11 ren1 vdg1 vcell1 0 rs_reg

* the same at the neighbouring code, for the trim step
VDG2 vdg2 0 {vdd}
VBG2 vbg2 0 {vdd}
IBG2 vbg2 ibias2 10n
RBG2 vbg2 ibias2 1g
XREN2 vdg2 ren2 0 rppd w=1u l=0.5u
XRHD2 vdg2 hdr2 0 rppd w=1u l=0.5u
XRDS2 0 dis2 0 rppd w=1u l=0.5u
VT02 t02_src 0 {vdd*(trim_next - 2*floor(trim_next/2))}
XRT02 t02_src t02 0 rppd w=1u l=0.5u
VT12 t12_src 0 {vdd*floor(trim_next/2)}
XRT12 t12_src t12 0 rppd w=1u l=0.5u
XCWR2 ren2 0 cparasitic c=6f
XCWH2 hdr2 0 cparasitic c=6f
XCWD2 dis2 0 cparasitic c=6f
XRAIL2 hdr2 dis2 vdg2 vcell2 0 rs_rail
XREG2 vref2 ibias2 t02 t12 ren2 vdg2 vcell2 0 rs_reg

* The regulated rails start from the operating point. A rail started above its level would take
* tens of microseconds to come down on the 20 nA sink, and one started below it overshoots.

* checkerboard, pattern 0 of the macro benches
.ic v(xarray.xr0c0_q)=0 v(xarray.xr0c1_q)=1.2 v(xarray.xr0c2_q)=0 v(xarray.xr0c3_q)=1.2 v(xarray.xr0c4_q)=0 v(xarray.xr0c5_q)=1.2 v(xarray.xr0c6_q)=0 v(xarray.xr0c7_q)=1.2
+ v(xarray.xr0c8_q)=0 v(xarray.xr0c9_q)=1.2 v(xarray.xr0c10_q)=0 v(xarray.xr0c11_q)=1.2 v(xarray.xr0c12_q)=0 v(xarray.xr0c13_q)=1.2 v(xarray.xr0c14_q)=0 v(xarray.xr0c15_q)=1.2
.ic v(xarray.xr1c0_q)=1.2 v(xarray.xr1c1_q)=0 v(xarray.xr1c2_q)=1.2 v(xarray.xr1c3_q)=0 v(xarray.xr1c4_q)=1.2 v(xarray.xr1c5_q)=0 v(xarray.xr1c6_q)=1.2 v(xarray.xr1c7_q)=0
+ v(xarray.xr1c8_q)=1.2 v(xarray.xr1c9_q)=0 v(xarray.xr1c10_q)=1.2 v(xarray.xr1c11_q)=0 v(xarray.xr1c12_q)=1.2 v(xarray.xr1c13_q)=0 v(xarray.xr1c14_q)=1.2 v(xarray.xr1c15_q)=0
.ic v(xarray.xr2c0_q)=0 v(xarray.xr2c1_q)=1.2 v(xarray.xr2c2_q)=0 v(xarray.xr2c3_q)=1.2 v(xarray.xr2c4_q)=0 v(xarray.xr2c5_q)=1.2 v(xarray.xr2c6_q)=0 v(xarray.xr2c7_q)=1.2
+ v(xarray.xr2c8_q)=0 v(xarray.xr2c9_q)=1.2 v(xarray.xr2c10_q)=0 v(xarray.xr2c11_q)=1.2 v(xarray.xr2c12_q)=0 v(xarray.xr2c13_q)=1.2 v(xarray.xr2c14_q)=0 v(xarray.xr2c15_q)=1.2
.ic v(xarray.xr3c0_q)=1.2 v(xarray.xr3c1_q)=0 v(xarray.xr3c2_q)=1.2 v(xarray.xr3c3_q)=0 v(xarray.xr3c4_q)=1.2 v(xarray.xr3c5_q)=0 v(xarray.xr3c6_q)=1.2 v(xarray.xr3c7_q)=0
+ v(xarray.xr3c8_q)=1.2 v(xarray.xr3c9_q)=0 v(xarray.xr3c10_q)=1.2 v(xarray.xr3c11_q)=0 v(xarray.xr3c12_q)=1.2 v(xarray.xr3c13_q)=0 v(xarray.xr3c14_q)=1.2 v(xarray.xr3c15_q)=0
.ic v(xarray.xr4c0_q)=0 v(xarray.xr4c1_q)=1.2 v(xarray.xr4c2_q)=0 v(xarray.xr4c3_q)=1.2 v(xarray.xr4c4_q)=0 v(xarray.xr4c5_q)=1.2 v(xarray.xr4c6_q)=0 v(xarray.xr4c7_q)=1.2
+ v(xarray.xr4c8_q)=0 v(xarray.xr4c9_q)=1.2 v(xarray.xr4c10_q)=0 v(xarray.xr4c11_q)=1.2 v(xarray.xr4c12_q)=0 v(xarray.xr4c13_q)=1.2 v(xarray.xr4c14_q)=0 v(xarray.xr4c15_q)=1.2
.ic v(xarray.xr5c0_q)=1.2 v(xarray.xr5c1_q)=0 v(xarray.xr5c2_q)=1.2 v(xarray.xr5c3_q)=0 v(xarray.xr5c4_q)=1.2 v(xarray.xr5c5_q)=0 v(xarray.xr5c6_q)=1.2 v(xarray.xr5c7_q)=0
+ v(xarray.xr5c8_q)=1.2 v(xarray.xr5c9_q)=0 v(xarray.xr5c10_q)=1.2 v(xarray.xr5c11_q)=0 v(xarray.xr5c12_q)=1.2 v(xarray.xr5c13_q)=0 v(xarray.xr5c14_q)=1.2 v(xarray.xr5c15_q)=0
.ic v(xarray.xr6c0_q)=0 v(xarray.xr6c1_q)=1.2 v(xarray.xr6c2_q)=0 v(xarray.xr6c3_q)=1.2 v(xarray.xr6c4_q)=0 v(xarray.xr6c5_q)=1.2 v(xarray.xr6c6_q)=0 v(xarray.xr6c7_q)=1.2
+ v(xarray.xr6c8_q)=0 v(xarray.xr6c9_q)=1.2 v(xarray.xr6c10_q)=0 v(xarray.xr6c11_q)=1.2 v(xarray.xr6c12_q)=0 v(xarray.xr6c13_q)=1.2 v(xarray.xr6c14_q)=0 v(xarray.xr6c15_q)=1.2
.ic v(xarray.xr7c0_q)=1.2 v(xarray.xr7c1_q)=0 v(xarray.xr7c2_q)=1.2 v(xarray.xr7c3_q)=0 v(xarray.xr7c4_q)=1.2 v(xarray.xr7c5_q)=0 v(xarray.xr7c6_q)=1.2 v(xarray.xr7c7_q)=0
+ v(xarray.xr7c8_q)=1.2 v(xarray.xr7c9_q)=0 v(xarray.xr7c10_q)=1.2 v(xarray.xr7c11_q)=0 v(xarray.xr7c12_q)=1.2 v(xarray.xr7c13_q)=0 v(xarray.xr7c14_q)=1.2 v(xarray.xr7c15_q)=0
.ic v(xarray.xr8c0_q)=0 v(xarray.xr8c1_q)=1.2 v(xarray.xr8c2_q)=0 v(xarray.xr8c3_q)=1.2 v(xarray.xr8c4_q)=0 v(xarray.xr8c5_q)=1.2 v(xarray.xr8c6_q)=0 v(xarray.xr8c7_q)=1.2
+ v(xarray.xr8c8_q)=0 v(xarray.xr8c9_q)=1.2 v(xarray.xr8c10_q)=0 v(xarray.xr8c11_q)=1.2 v(xarray.xr8c12_q)=0 v(xarray.xr8c13_q)=1.2 v(xarray.xr8c14_q)=0 v(xarray.xr8c15_q)=1.2
.ic v(xarray.xr9c0_q)=1.2 v(xarray.xr9c1_q)=0 v(xarray.xr9c2_q)=1.2 v(xarray.xr9c3_q)=0 v(xarray.xr9c4_q)=1.2 v(xarray.xr9c5_q)=0 v(xarray.xr9c6_q)=1.2 v(xarray.xr9c7_q)=0
+ v(xarray.xr9c8_q)=1.2 v(xarray.xr9c9_q)=0 v(xarray.xr9c10_q)=1.2 v(xarray.xr9c11_q)=0 v(xarray.xr9c12_q)=1.2 v(xarray.xr9c13_q)=0 v(xarray.xr9c14_q)=1.2 v(xarray.xr9c15_q)=0
.ic v(xarray.xr10c0_q)=0 v(xarray.xr10c1_q)=1.2 v(xarray.xr10c2_q)=0 v(xarray.xr10c3_q)=1.2 v(xarray.xr10c4_q)=0 v(xarray.xr10c5_q)=1.2 v(xarray.xr10c6_q)=0 v(xarray.xr10c7_q)=1.2
+ v(xarray.xr10c8_q)=0 v(xarray.xr10c9_q)=1.2 v(xarray.xr10c10_q)=0 v(xarray.xr10c11_q)=1.2 v(xarray.xr10c12_q)=0 v(xarray.xr10c13_q)=1.2 v(xarray.xr10c14_q)=0 v(xarray.xr10c15_q)=1.2
.ic v(xarray.xr11c0_q)=1.2 v(xarray.xr11c1_q)=0 v(xarray.xr11c2_q)=1.2 v(xarray.xr11c3_q)=0 v(xarray.xr11c4_q)=1.2 v(xarray.xr11c5_q)=0 v(xarray.xr11c6_q)=1.2 v(xarray.xr11c7_q)=0
+ v(xarray.xr11c8_q)=1.2 v(xarray.xr11c9_q)=0 v(xarray.xr11c10_q)=1.2 v(xarray.xr11c11_q)=0 v(xarray.xr11c12_q)=1.2 v(xarray.xr11c13_q)=0 v(xarray.xr11c14_q)=1.2 v(xarray.xr11c15_q)=0
.ic v(xarray.xr12c0_q)=0 v(xarray.xr12c1_q)=1.2 v(xarray.xr12c2_q)=0 v(xarray.xr12c3_q)=1.2 v(xarray.xr12c4_q)=0 v(xarray.xr12c5_q)=1.2 v(xarray.xr12c6_q)=0 v(xarray.xr12c7_q)=1.2
+ v(xarray.xr12c8_q)=0 v(xarray.xr12c9_q)=1.2 v(xarray.xr12c10_q)=0 v(xarray.xr12c11_q)=1.2 v(xarray.xr12c12_q)=0 v(xarray.xr12c13_q)=1.2 v(xarray.xr12c14_q)=0 v(xarray.xr12c15_q)=1.2
.ic v(xarray.xr13c0_q)=1.2 v(xarray.xr13c1_q)=0 v(xarray.xr13c2_q)=1.2 v(xarray.xr13c3_q)=0 v(xarray.xr13c4_q)=1.2 v(xarray.xr13c5_q)=0 v(xarray.xr13c6_q)=1.2 v(xarray.xr13c7_q)=0
+ v(xarray.xr13c8_q)=1.2 v(xarray.xr13c9_q)=0 v(xarray.xr13c10_q)=1.2 v(xarray.xr13c11_q)=0 v(xarray.xr13c12_q)=1.2 v(xarray.xr13c13_q)=0 v(xarray.xr13c14_q)=1.2 v(xarray.xr13c15_q)=0
.ic v(xarray.xr14c0_q)=0 v(xarray.xr14c1_q)=1.2 v(xarray.xr14c2_q)=0 v(xarray.xr14c3_q)=1.2 v(xarray.xr14c4_q)=0 v(xarray.xr14c5_q)=1.2 v(xarray.xr14c6_q)=0 v(xarray.xr14c7_q)=1.2
+ v(xarray.xr14c8_q)=0 v(xarray.xr14c9_q)=1.2 v(xarray.xr14c10_q)=0 v(xarray.xr14c11_q)=1.2 v(xarray.xr14c12_q)=0 v(xarray.xr14c13_q)=1.2 v(xarray.xr14c14_q)=0 v(xarray.xr14c15_q)=1.2
.ic v(xarray.xr15c0_q)=1.2 v(xarray.xr15c1_q)=0 v(xarray.xr15c2_q)=1.2 v(xarray.xr15c3_q)=0 v(xarray.xr15c4_q)=1.2 v(xarray.xr15c5_q)=0 v(xarray.xr15c6_q)=1.2 v(xarray.xr15c7_q)=0
+ v(xarray.xr15c8_q)=1.2 v(xarray.xr15c9_q)=0 v(xarray.xr15c10_q)=1.2 v(xarray.xr15c11_q)=0 v(xarray.xr15c12_q)=1.2 v(xarray.xr15c13_q)=0 v(xarray.xr15c14_q)=1.2 v(xarray.xr15c15_q)=0

.option method=gear reltol=1e-4
* a storage node holds under 1 fC, so the step is kept short
.tran 10n {t_stop} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "level_v = $&level" > model_blocks.params
echo "trim_code = $&trim_code" >> model_blocks.params
echo "trim_next = $&trim_next" >> model_blocks.params
echo "t_ramp = $&t_ramp" >> model_blocks.params
save v(vcell_a) v(vcell_h) v(vcell1) v(vcell2) i(vca) i(vda) i(vch) i(vdg1) i(vbg1) i(vdg2) i(vbg2)
* both diagonals, as in the macro benches
save v(xarray.xr0c0_q) v(xarray.xr0c0_qb) v(xarray.xr1c1_q) v(xarray.xr1c1_qb) v(xarray.xr2c2_q)
save v(xarray.xr2c2_qb) v(xarray.xr3c3_q) v(xarray.xr3c3_qb) v(xarray.xr4c4_q) v(xarray.xr4c4_qb)
save v(xarray.xr5c5_q) v(xarray.xr5c5_qb) v(xarray.xr6c6_q) v(xarray.xr6c6_qb) v(xarray.xr7c7_q)
save v(xarray.xr7c7_qb) v(xarray.xr8c8_q) v(xarray.xr8c8_qb) v(xarray.xr9c9_q) v(xarray.xr9c9_qb)
save v(xarray.xr10c10_q) v(xarray.xr10c10_qb) v(xarray.xr11c11_q) v(xarray.xr11c11_qb)
save v(xarray.xr12c12_q) v(xarray.xr12c12_qb) v(xarray.xr13c13_q) v(xarray.xr13c13_qb)
save v(xarray.xr14c14_q) v(xarray.xr14c14_qb) v(xarray.xr15c15_q) v(xarray.xr15c15_qb)
save v(xarray.xr0c15_q) v(xarray.xr0c15_qb) v(xarray.xr1c14_q) v(xarray.xr1c14_qb)
save v(xarray.xr2c13_q) v(xarray.xr2c13_qb) v(xarray.xr3c12_q) v(xarray.xr3c12_qb)
save v(xarray.xr4c11_q) v(xarray.xr4c11_qb) v(xarray.xr5c10_q) v(xarray.xr5c10_qb) v(xarray.xr6c9_q)
save v(xarray.xr6c9_qb) v(xarray.xr7c8_q) v(xarray.xr7c8_qb) v(xarray.xr8c7_q) v(xarray.xr8c7_qb)
save v(xarray.xr9c6_q) v(xarray.xr9c6_qb) v(xarray.xr10c5_q) v(xarray.xr10c5_qb) v(xarray.xr11c4_q)
save v(xarray.xr11c4_qb) v(xarray.xr12c3_q) v(xarray.xr12c3_qb) v(xarray.xr13c2_q)
save v(xarray.xr13c2_qb) v(xarray.xr14c1_q) v(xarray.xr14c1_qb) v(xarray.xr15c0_q)
save v(xarray.xr15c0_qb)
run
rusage time
let iarray = -i(vca) - i(vda)
let iheader = i(vch)
let ireg1 = -i(vdg1) - i(vbg1)
let ibias1 = -i(vbg1)
let ireg2 = -i(vdg2) - i(vbg2)
wrdata model_blocks.dat all
.endc
.end
