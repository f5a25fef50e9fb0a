Model reference: rail, regulator and array through one sleep, left to settle, and woken
.param vdd=1.2
.param process_id=0
.include ../design/trim.spice
.param level = {0.45 + 0.025*(trim_code - 1.5)}

* sequencer timing at 100 MHz, outputs 0.3 ns after each edge: awake, BLOCK, OPEN, four DISCHARGE
* cycles, RETAIN with the clock stopped, then WAKE
.param edge = 150p
.param t_block = 2.0003u
.param t_open = {t_block + 10n}
.param t_discharge = {t_block + 20n}
.param t_retain = {t_block + 60n}
.param t_wake = {t_block + 100u}
.param t_stop = {t_wake + 1u}
.param window = 10u
.csparam level={level}
.csparam trim_code={trim_code}
.csparam t_block={t_block}
.csparam t_discharge={t_discharge}
.csparam t_retain={t_retain}
.csparam t_wake={t_wake}
.csparam t_stop={t_stop}
.csparam window={window}

* supplies, the bias from its own so that its current counts apart
VDDR vddr 0 {vdd}
VBIAS_SUP vbias_sup 0 {vdd}

* sequencer outputs through poly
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
IBIAS vbias_sup ibias 10n
RBIAS vbias_sup ibias 1g

* rail, regulator and array, word lines and bitlines held low
XRAIL hdr_off dis vddr vcell 0 rs_rail
XREG vref ibias trim0 trim1 reg_en vddr vcell 0 rs_reg
XARRAY 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vcell vddr 0 rs_array

* checkerboard, pattern 0 of the macro benches
.ic v(xarray.xr0c0_q)=0 v(xarray.xr0c1_q)={vdd} v(xarray.xr0c2_q)=0 v(xarray.xr0c3_q)={vdd} v(xarray.xr0c4_q)=0 v(xarray.xr0c5_q)={vdd} v(xarray.xr0c6_q)=0 v(xarray.xr0c7_q)={vdd}
+ v(xarray.xr0c8_q)=0 v(xarray.xr0c9_q)={vdd} v(xarray.xr0c10_q)=0 v(xarray.xr0c11_q)={vdd} v(xarray.xr0c12_q)=0 v(xarray.xr0c13_q)={vdd} v(xarray.xr0c14_q)=0 v(xarray.xr0c15_q)={vdd}
.ic v(xarray.xr1c0_q)={vdd} v(xarray.xr1c1_q)=0 v(xarray.xr1c2_q)={vdd} v(xarray.xr1c3_q)=0 v(xarray.xr1c4_q)={vdd} v(xarray.xr1c5_q)=0 v(xarray.xr1c6_q)={vdd} v(xarray.xr1c7_q)=0
+ v(xarray.xr1c8_q)={vdd} v(xarray.xr1c9_q)=0 v(xarray.xr1c10_q)={vdd} v(xarray.xr1c11_q)=0 v(xarray.xr1c12_q)={vdd} v(xarray.xr1c13_q)=0 v(xarray.xr1c14_q)={vdd} v(xarray.xr1c15_q)=0
.ic v(xarray.xr2c0_q)=0 v(xarray.xr2c1_q)={vdd} v(xarray.xr2c2_q)=0 v(xarray.xr2c3_q)={vdd} v(xarray.xr2c4_q)=0 v(xarray.xr2c5_q)={vdd} v(xarray.xr2c6_q)=0 v(xarray.xr2c7_q)={vdd}
+ v(xarray.xr2c8_q)=0 v(xarray.xr2c9_q)={vdd} v(xarray.xr2c10_q)=0 v(xarray.xr2c11_q)={vdd} v(xarray.xr2c12_q)=0 v(xarray.xr2c13_q)={vdd} v(xarray.xr2c14_q)=0 v(xarray.xr2c15_q)={vdd}
.ic v(xarray.xr3c0_q)={vdd} v(xarray.xr3c1_q)=0 v(xarray.xr3c2_q)={vdd} v(xarray.xr3c3_q)=0 v(xarray.xr3c4_q)={vdd} v(xarray.xr3c5_q)=0 v(xarray.xr3c6_q)={vdd} v(xarray.xr3c7_q)=0
+ v(xarray.xr3c8_q)={vdd} v(xarray.xr3c9_q)=0 v(xarray.xr3c10_q)={vdd} v(xarray.xr3c11_q)=0 v(xarray.xr3c12_q)={vdd} v(xarray.xr3c13_q)=0 v(xarray.xr3c14_q)={vdd} v(xarray.xr3c15_q)=0
.ic v(xarray.xr4c0_q)=0 v(xarray.xr4c1_q)={vdd} v(xarray.xr4c2_q)=0 v(xarray.xr4c3_q)={vdd} v(xarray.xr4c4_q)=0 v(xarray.xr4c5_q)={vdd} v(xarray.xr4c6_q)=0 v(xarray.xr4c7_q)={vdd}
+ v(xarray.xr4c8_q)=0 v(xarray.xr4c9_q)={vdd} v(xarray.xr4c10_q)=0 v(xarray.xr4c11_q)={vdd} v(xarray.xr4c12_q)=0 v(xarray.xr4c13_q)={vdd} v(xarray.xr4c14_q)=0 v(xarray.xr4c15_q)={vdd}
.ic v(xarray.xr5c0_q)={vdd} v(xarray.xr5c1_q)=0 v(xarray.xr5c2_q)={vdd} v(xarray.xr5c3_q)=0 v(xarray.xr5c4_q)={vdd} v(xarray.xr5c5_q)=0 v(xarray.xr5c6_q)={vdd} v(xarray.xr5c7_q)=0
+ v(xarray.xr5c8_q)={vdd} v(xarray.xr5c9_q)=0 v(xarray.xr5c10_q)={vdd} v(xarray.xr5c11_q)=0 v(xarray.xr5c12_q)={vdd} v(xarray.xr5c13_q)=0 v(xarray.xr5c14_q)={vdd} v(xarray.xr5c15_q)=0
.ic v(xarray.xr6c0_q)=0 v(xarray.xr6c1_q)={vdd} v(xarray.xr6c2_q)=0 v(xarray.xr6c3_q)={vdd} v(xarray.xr6c4_q)=0 v(xarray.xr6c5_q)={vdd} v(xarray.xr6c6_q)=0 v(xarray.xr6c7_q)={vdd}
+ v(xarray.xr6c8_q)=0 v(xarray.xr6c9_q)={vdd} v(xarray.xr6c10_q)=0 v(xarray.xr6c11_q)={vdd} v(xarray.xr6c12_q)=0 v(xarray.xr6c13_q)={vdd} v(xarray.xr6c14_q)=0 v(xarray.xr6c15_q)={vdd}
.ic v(xarray.xr7c0_q)={vdd} v(xarray.xr7c1_q)=0 v(xarray.xr7c2_q)={vdd} v(xarray.xr7c3_q)=0 v(xarray.xr7c4_q)={vdd} v(xarray.xr7c5_q)=0 v(xarray.xr7c6_q)={vdd} v(xarray.xr7c7_q)=0
+ v(xarray.xr7c8_q)={vdd} v(xarray.xr7c9_q)=0 v(xarray.xr7c10_q)={vdd} v(xarray.xr7c11_q)=0 v(xarray.xr7c12_q)={vdd} v(xarray.xr7c13_q)=0 v(xarray.xr7c14_q)={vdd} v(xarray.xr7c15_q)=0
.ic v(xarray.xr8c0_q)=0 v(xarray.xr8c1_q)={vdd} v(xarray.xr8c2_q)=0 v(xarray.xr8c3_q)={vdd} v(xarray.xr8c4_q)=0 v(xarray.xr8c5_q)={vdd} v(xarray.xr8c6_q)=0 v(xarray.xr8c7_q)={vdd}
+ v(xarray.xr8c8_q)=0 v(xarray.xr8c9_q)={vdd} v(xarray.xr8c10_q)=0 v(xarray.xr8c11_q)={vdd} v(xarray.xr8c12_q)=0 v(xarray.xr8c13_q)={vdd} v(xarray.xr8c14_q)=0 v(xarray.xr8c15_q)={vdd}
.ic v(xarray.xr9c0_q)={vdd} v(xarray.xr9c1_q)=0 v(xarray.xr9c2_q)={vdd} v(xarray.xr9c3_q)=0 v(xarray.xr9c4_q)={vdd} v(xarray.xr9c5_q)=0 v(xarray.xr9c6_q)={vdd} v(xarray.xr9c7_q)=0
+ v(xarray.xr9c8_q)={vdd} v(xarray.xr9c9_q)=0 v(xarray.xr9c10_q)={vdd} v(xarray.xr9c11_q)=0 v(xarray.xr9c12_q)={vdd} v(xarray.xr9c13_q)=0 v(xarray.xr9c14_q)={vdd} v(xarray.xr9c15_q)=0
.ic v(xarray.xr10c0_q)=0 v(xarray.xr10c1_q)={vdd} v(xarray.xr10c2_q)=0 v(xarray.xr10c3_q)={vdd} v(xarray.xr10c4_q)=0 v(xarray.xr10c5_q)={vdd} v(xarray.xr10c6_q)=0 v(xarray.xr10c7_q)={vdd}
+ v(xarray.xr10c8_q)=0 v(xarray.xr10c9_q)={vdd} v(xarray.xr10c10_q)=0 v(xarray.xr10c11_q)={vdd} v(xarray.xr10c12_q)=0 v(xarray.xr10c13_q)={vdd} v(xarray.xr10c14_q)=0 v(xarray.xr10c15_q)={vdd}
.ic v(xarray.xr11c0_q)={vdd} v(xarray.xr11c1_q)=0 v(xarray.xr11c2_q)={vdd} v(xarray.xr11c3_q)=0 v(xarray.xr11c4_q)={vdd} v(xarray.xr11c5_q)=0 v(xarray.xr11c6_q)={vdd} v(xarray.xr11c7_q)=0
+ v(xarray.xr11c8_q)={vdd} v(xarray.xr11c9_q)=0 v(xarray.xr11c10_q)={vdd} v(xarray.xr11c11_q)=0 v(xarray.xr11c12_q)={vdd} v(xarray.xr11c13_q)=0 v(xarray.xr11c14_q)={vdd} v(xarray.xr11c15_q)=0
.ic v(xarray.xr12c0_q)=0 v(xarray.xr12c1_q)={vdd} v(xarray.xr12c2_q)=0 v(xarray.xr12c3_q)={vdd} v(xarray.xr12c4_q)=0 v(xarray.xr12c5_q)={vdd} v(xarray.xr12c6_q)=0 v(xarray.xr12c7_q)={vdd}
+ v(xarray.xr12c8_q)=0 v(xarray.xr12c9_q)={vdd} v(xarray.xr12c10_q)=0 v(xarray.xr12c11_q)={vdd} v(xarray.xr12c12_q)=0 v(xarray.xr12c13_q)={vdd} v(xarray.xr12c14_q)=0 v(xarray.xr12c15_q)={vdd}
.ic v(xarray.xr13c0_q)={vdd} v(xarray.xr13c1_q)=0 v(xarray.xr13c2_q)={vdd} v(xarray.xr13c3_q)=0 v(xarray.xr13c4_q)={vdd} v(xarray.xr13c5_q)=0 v(xarray.xr13c6_q)={vdd} v(xarray.xr13c7_q)=0
+ v(xarray.xr13c8_q)={vdd} v(xarray.xr13c9_q)=0 v(xarray.xr13c10_q)={vdd} v(xarray.xr13c11_q)=0 v(xarray.xr13c12_q)={vdd} v(xarray.xr13c13_q)=0 v(xarray.xr13c14_q)={vdd} v(xarray.xr13c15_q)=0
.ic v(xarray.xr14c0_q)=0 v(xarray.xr14c1_q)={vdd} v(xarray.xr14c2_q)=0 v(xarray.xr14c3_q)={vdd} v(xarray.xr14c4_q)=0 v(xarray.xr14c5_q)={vdd} v(xarray.xr14c6_q)=0 v(xarray.xr14c7_q)={vdd}
+ v(xarray.xr14c8_q)=0 v(xarray.xr14c9_q)={vdd} v(xarray.xr14c10_q)=0 v(xarray.xr14c11_q)={vdd} v(xarray.xr14c12_q)=0 v(xarray.xr14c13_q)={vdd} v(xarray.xr14c14_q)=0 v(xarray.xr14c15_q)={vdd}
.ic v(xarray.xr15c0_q)={vdd} v(xarray.xr15c1_q)=0 v(xarray.xr15c2_q)={vdd} v(xarray.xr15c3_q)=0 v(xarray.xr15c4_q)={vdd} v(xarray.xr15c5_q)=0 v(xarray.xr15c6_q)={vdd} v(xarray.xr15c7_q)=0
+ v(xarray.xr15c8_q)={vdd} v(xarray.xr15c9_q)=0 v(xarray.xr15c10_q)={vdd} v(xarray.xr15c11_q)=0 v(xarray.xr15c12_q)={vdd} v(xarray.xr15c13_q)=0 v(xarray.xr15c14_q)={vdd} v(xarray.xr15c15_q)=0

.option method=gear reltol=1e-4
* a storage node holds under 1 fC, so the step is kept short in the hold
.tran 1n {t_stop} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "level_v = $&level" > model_sleep.params
echo "trim_code = $&trim_code" >> model_sleep.params
echo "t_block = $&t_block" >> model_sleep.params
echo "t_discharge = $&t_discharge" >> model_sleep.params
echo "t_retain = $&t_retain" >> model_sleep.params
echo "t_wake = $&t_wake" >> model_sleep.params
echo "t_stop = $&t_stop" >> model_sleep.params
echo "window = $&window" >> model_sleep.params
save v(vcell) v(dis) v(hdr_off) v(reg_en) i(vddr) i(vbias_sup)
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
let ivddr = -i(vddr)
let ibias = -i(vbias_sup)
wrdata model_sleep.dat all
.endc
.end
