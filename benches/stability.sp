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

* checkerboard held through 1 MOhm while the operating point is found, so that no cell settles at its
* metastable point and draws crowbar current; once resolved a hold carries well under 1% of a cell's
* leakage, and it is open at AC
RH0C0 vcell xarray.xr0c0.q 1meg ac=1t
RH0C1 xarray.xr0c1.q 0 1meg ac=1t
RH0C2 vcell xarray.xr0c2.q 1meg ac=1t
RH0C3 xarray.xr0c3.q 0 1meg ac=1t
RH0C4 vcell xarray.xr0c4.q 1meg ac=1t
RH0C5 xarray.xr0c5.q 0 1meg ac=1t
RH0C6 vcell xarray.xr0c6.q 1meg ac=1t
RH0C7 xarray.xr0c7.q 0 1meg ac=1t
RH0C8 vcell xarray.xr0c8.q 1meg ac=1t
RH0C9 xarray.xr0c9.q 0 1meg ac=1t
RH0C10 vcell xarray.xr0c10.q 1meg ac=1t
RH0C11 xarray.xr0c11.q 0 1meg ac=1t
RH0C12 vcell xarray.xr0c12.q 1meg ac=1t
RH0C13 xarray.xr0c13.q 0 1meg ac=1t
RH0C14 vcell xarray.xr0c14.q 1meg ac=1t
RH0C15 xarray.xr0c15.q 0 1meg ac=1t
RH1C0 xarray.xr1c0.q 0 1meg ac=1t
RH1C1 vcell xarray.xr1c1.q 1meg ac=1t
RH1C2 xarray.xr1c2.q 0 1meg ac=1t
RH1C3 vcell xarray.xr1c3.q 1meg ac=1t
RH1C4 xarray.xr1c4.q 0 1meg ac=1t
RH1C5 vcell xarray.xr1c5.q 1meg ac=1t
RH1C6 xarray.xr1c6.q 0 1meg ac=1t
RH1C7 vcell xarray.xr1c7.q 1meg ac=1t
RH1C8 xarray.xr1c8.q 0 1meg ac=1t
RH1C9 vcell xarray.xr1c9.q 1meg ac=1t
RH1C10 xarray.xr1c10.q 0 1meg ac=1t
RH1C11 vcell xarray.xr1c11.q 1meg ac=1t
RH1C12 xarray.xr1c12.q 0 1meg ac=1t
RH1C13 vcell xarray.xr1c13.q 1meg ac=1t
RH1C14 xarray.xr1c14.q 0 1meg ac=1t
RH1C15 vcell xarray.xr1c15.q 1meg ac=1t
RH2C0 vcell xarray.xr2c0.q 1meg ac=1t
RH2C1 xarray.xr2c1.q 0 1meg ac=1t
RH2C2 vcell xarray.xr2c2.q 1meg ac=1t
RH2C3 xarray.xr2c3.q 0 1meg ac=1t
RH2C4 vcell xarray.xr2c4.q 1meg ac=1t
RH2C5 xarray.xr2c5.q 0 1meg ac=1t
RH2C6 vcell xarray.xr2c6.q 1meg ac=1t
RH2C7 xarray.xr2c7.q 0 1meg ac=1t
RH2C8 vcell xarray.xr2c8.q 1meg ac=1t
RH2C9 xarray.xr2c9.q 0 1meg ac=1t
RH2C10 vcell xarray.xr2c10.q 1meg ac=1t
RH2C11 xarray.xr2c11.q 0 1meg ac=1t
RH2C12 vcell xarray.xr2c12.q 1meg ac=1t
RH2C13 xarray.xr2c13.q 0 1meg ac=1t
RH2C14 vcell xarray.xr2c14.q 1meg ac=1t
RH2C15 xarray.xr2c15.q 0 1meg ac=1t
RH3C0 xarray.xr3c0.q 0 1meg ac=1t
RH3C1 vcell xarray.xr3c1.q 1meg ac=1t
RH3C2 xarray.xr3c2.q 0 1meg ac=1t
RH3C3 vcell xarray.xr3c3.q 1meg ac=1t
RH3C4 xarray.xr3c4.q 0 1meg ac=1t
RH3C5 vcell xarray.xr3c5.q 1meg ac=1t
RH3C6 xarray.xr3c6.q 0 1meg ac=1t
RH3C7 vcell xarray.xr3c7.q 1meg ac=1t
RH3C8 xarray.xr3c8.q 0 1meg ac=1t
RH3C9 vcell xarray.xr3c9.q 1meg ac=1t
RH3C10 xarray.xr3c10.q 0 1meg ac=1t
RH3C11 vcell xarray.xr3c11.q 1meg ac=1t
RH3C12 xarray.xr3c12.q 0 1meg ac=1t
RH3C13 vcell xarray.xr3c13.q 1meg ac=1t
RH3C14 xarray.xr3c14.q 0 1meg ac=1t
RH3C15 vcell xarray.xr3c15.q 1meg ac=1t
RH4C0 vcell xarray.xr4c0.q 1meg ac=1t
RH4C1 xarray.xr4c1.q 0 1meg ac=1t
RH4C2 vcell xarray.xr4c2.q 1meg ac=1t
RH4C3 xarray.xr4c3.q 0 1meg ac=1t
RH4C4 vcell xarray.xr4c4.q 1meg ac=1t
RH4C5 xarray.xr4c5.q 0 1meg ac=1t
RH4C6 vcell xarray.xr4c6.q 1meg ac=1t
RH4C7 xarray.xr4c7.q 0 1meg ac=1t
RH4C8 vcell xarray.xr4c8.q 1meg ac=1t
RH4C9 xarray.xr4c9.q 0 1meg ac=1t
RH4C10 vcell xarray.xr4c10.q 1meg ac=1t
RH4C11 xarray.xr4c11.q 0 1meg ac=1t
RH4C12 vcell xarray.xr4c12.q 1meg ac=1t
RH4C13 xarray.xr4c13.q 0 1meg ac=1t
RH4C14 vcell xarray.xr4c14.q 1meg ac=1t
RH4C15 xarray.xr4c15.q 0 1meg ac=1t
RH5C0 xarray.xr5c0.q 0 1meg ac=1t
RH5C1 vcell xarray.xr5c1.q 1meg ac=1t
RH5C2 xarray.xr5c2.q 0 1meg ac=1t
RH5C3 vcell xarray.xr5c3.q 1meg ac=1t
RH5C4 xarray.xr5c4.q 0 1meg ac=1t
RH5C5 vcell xarray.xr5c5.q 1meg ac=1t
RH5C6 xarray.xr5c6.q 0 1meg ac=1t
RH5C7 vcell xarray.xr5c7.q 1meg ac=1t
RH5C8 xarray.xr5c8.q 0 1meg ac=1t
RH5C9 vcell xarray.xr5c9.q 1meg ac=1t
RH5C10 xarray.xr5c10.q 0 1meg ac=1t
RH5C11 vcell xarray.xr5c11.q 1meg ac=1t
RH5C12 xarray.xr5c12.q 0 1meg ac=1t
RH5C13 vcell xarray.xr5c13.q 1meg ac=1t
RH5C14 xarray.xr5c14.q 0 1meg ac=1t
RH5C15 vcell xarray.xr5c15.q 1meg ac=1t
RH6C0 vcell xarray.xr6c0.q 1meg ac=1t
RH6C1 xarray.xr6c1.q 0 1meg ac=1t
RH6C2 vcell xarray.xr6c2.q 1meg ac=1t
RH6C3 xarray.xr6c3.q 0 1meg ac=1t
RH6C4 vcell xarray.xr6c4.q 1meg ac=1t
RH6C5 xarray.xr6c5.q 0 1meg ac=1t
RH6C6 vcell xarray.xr6c6.q 1meg ac=1t
RH6C7 xarray.xr6c7.q 0 1meg ac=1t
RH6C8 vcell xarray.xr6c8.q 1meg ac=1t
RH6C9 xarray.xr6c9.q 0 1meg ac=1t
RH6C10 vcell xarray.xr6c10.q 1meg ac=1t
RH6C11 xarray.xr6c11.q 0 1meg ac=1t
RH6C12 vcell xarray.xr6c12.q 1meg ac=1t
RH6C13 xarray.xr6c13.q 0 1meg ac=1t
RH6C14 vcell xarray.xr6c14.q 1meg ac=1t
RH6C15 xarray.xr6c15.q 0 1meg ac=1t
RH7C0 xarray.xr7c0.q 0 1meg ac=1t
RH7C1 vcell xarray.xr7c1.q 1meg ac=1t
RH7C2 xarray.xr7c2.q 0 1meg ac=1t
RH7C3 vcell xarray.xr7c3.q 1meg ac=1t
RH7C4 xarray.xr7c4.q 0 1meg ac=1t
RH7C5 vcell xarray.xr7c5.q 1meg ac=1t
RH7C6 xarray.xr7c6.q 0 1meg ac=1t
RH7C7 vcell xarray.xr7c7.q 1meg ac=1t
RH7C8 xarray.xr7c8.q 0 1meg ac=1t
RH7C9 vcell xarray.xr7c9.q 1meg ac=1t
RH7C10 xarray.xr7c10.q 0 1meg ac=1t
RH7C11 vcell xarray.xr7c11.q 1meg ac=1t
RH7C12 xarray.xr7c12.q 0 1meg ac=1t
RH7C13 vcell xarray.xr7c13.q 1meg ac=1t
RH7C14 xarray.xr7c14.q 0 1meg ac=1t
RH7C15 vcell xarray.xr7c15.q 1meg ac=1t
RH8C0 vcell xarray.xr8c0.q 1meg ac=1t
RH8C1 xarray.xr8c1.q 0 1meg ac=1t
RH8C2 vcell xarray.xr8c2.q 1meg ac=1t
RH8C3 xarray.xr8c3.q 0 1meg ac=1t
RH8C4 vcell xarray.xr8c4.q 1meg ac=1t
RH8C5 xarray.xr8c5.q 0 1meg ac=1t
RH8C6 vcell xarray.xr8c6.q 1meg ac=1t
RH8C7 xarray.xr8c7.q 0 1meg ac=1t
RH8C8 vcell xarray.xr8c8.q 1meg ac=1t
RH8C9 xarray.xr8c9.q 0 1meg ac=1t
RH8C10 vcell xarray.xr8c10.q 1meg ac=1t
RH8C11 xarray.xr8c11.q 0 1meg ac=1t
RH8C12 vcell xarray.xr8c12.q 1meg ac=1t
RH8C13 xarray.xr8c13.q 0 1meg ac=1t
RH8C14 vcell xarray.xr8c14.q 1meg ac=1t
RH8C15 xarray.xr8c15.q 0 1meg ac=1t
RH9C0 xarray.xr9c0.q 0 1meg ac=1t
RH9C1 vcell xarray.xr9c1.q 1meg ac=1t
RH9C2 xarray.xr9c2.q 0 1meg ac=1t
RH9C3 vcell xarray.xr9c3.q 1meg ac=1t
RH9C4 xarray.xr9c4.q 0 1meg ac=1t
RH9C5 vcell xarray.xr9c5.q 1meg ac=1t
RH9C6 xarray.xr9c6.q 0 1meg ac=1t
RH9C7 vcell xarray.xr9c7.q 1meg ac=1t
RH9C8 xarray.xr9c8.q 0 1meg ac=1t
RH9C9 vcell xarray.xr9c9.q 1meg ac=1t
RH9C10 xarray.xr9c10.q 0 1meg ac=1t
RH9C11 vcell xarray.xr9c11.q 1meg ac=1t
RH9C12 xarray.xr9c12.q 0 1meg ac=1t
RH9C13 vcell xarray.xr9c13.q 1meg ac=1t
RH9C14 xarray.xr9c14.q 0 1meg ac=1t
RH9C15 vcell xarray.xr9c15.q 1meg ac=1t
RH10C0 vcell xarray.xr10c0.q 1meg ac=1t
RH10C1 xarray.xr10c1.q 0 1meg ac=1t
RH10C2 vcell xarray.xr10c2.q 1meg ac=1t
RH10C3 xarray.xr10c3.q 0 1meg ac=1t
RH10C4 vcell xarray.xr10c4.q 1meg ac=1t
RH10C5 xarray.xr10c5.q 0 1meg ac=1t
RH10C6 vcell xarray.xr10c6.q 1meg ac=1t
RH10C7 xarray.xr10c7.q 0 1meg ac=1t
RH10C8 vcell xarray.xr10c8.q 1meg ac=1t
RH10C9 xarray.xr10c9.q 0 1meg ac=1t
RH10C10 vcell xarray.xr10c10.q 1meg ac=1t
RH10C11 xarray.xr10c11.q 0 1meg ac=1t
RH10C12 vcell xarray.xr10c12.q 1meg ac=1t
RH10C13 xarray.xr10c13.q 0 1meg ac=1t
RH10C14 vcell xarray.xr10c14.q 1meg ac=1t
RH10C15 xarray.xr10c15.q 0 1meg ac=1t
RH11C0 xarray.xr11c0.q 0 1meg ac=1t
RH11C1 vcell xarray.xr11c1.q 1meg ac=1t
RH11C2 xarray.xr11c2.q 0 1meg ac=1t
RH11C3 vcell xarray.xr11c3.q 1meg ac=1t
RH11C4 xarray.xr11c4.q 0 1meg ac=1t
RH11C5 vcell xarray.xr11c5.q 1meg ac=1t
RH11C6 xarray.xr11c6.q 0 1meg ac=1t
RH11C7 vcell xarray.xr11c7.q 1meg ac=1t
RH11C8 xarray.xr11c8.q 0 1meg ac=1t
RH11C9 vcell xarray.xr11c9.q 1meg ac=1t
RH11C10 xarray.xr11c10.q 0 1meg ac=1t
RH11C11 vcell xarray.xr11c11.q 1meg ac=1t
RH11C12 xarray.xr11c12.q 0 1meg ac=1t
RH11C13 vcell xarray.xr11c13.q 1meg ac=1t
RH11C14 xarray.xr11c14.q 0 1meg ac=1t
RH11C15 vcell xarray.xr11c15.q 1meg ac=1t
RH12C0 vcell xarray.xr12c0.q 1meg ac=1t
RH12C1 xarray.xr12c1.q 0 1meg ac=1t
RH12C2 vcell xarray.xr12c2.q 1meg ac=1t
RH12C3 xarray.xr12c3.q 0 1meg ac=1t
RH12C4 vcell xarray.xr12c4.q 1meg ac=1t
RH12C5 xarray.xr12c5.q 0 1meg ac=1t
RH12C6 vcell xarray.xr12c6.q 1meg ac=1t
RH12C7 xarray.xr12c7.q 0 1meg ac=1t
RH12C8 vcell xarray.xr12c8.q 1meg ac=1t
RH12C9 xarray.xr12c9.q 0 1meg ac=1t
RH12C10 vcell xarray.xr12c10.q 1meg ac=1t
RH12C11 xarray.xr12c11.q 0 1meg ac=1t
RH12C12 vcell xarray.xr12c12.q 1meg ac=1t
RH12C13 xarray.xr12c13.q 0 1meg ac=1t
RH12C14 vcell xarray.xr12c14.q 1meg ac=1t
RH12C15 xarray.xr12c15.q 0 1meg ac=1t
RH13C0 xarray.xr13c0.q 0 1meg ac=1t
RH13C1 vcell xarray.xr13c1.q 1meg ac=1t
RH13C2 xarray.xr13c2.q 0 1meg ac=1t
RH13C3 vcell xarray.xr13c3.q 1meg ac=1t
RH13C4 xarray.xr13c4.q 0 1meg ac=1t
RH13C5 vcell xarray.xr13c5.q 1meg ac=1t
RH13C6 xarray.xr13c6.q 0 1meg ac=1t
RH13C7 vcell xarray.xr13c7.q 1meg ac=1t
RH13C8 xarray.xr13c8.q 0 1meg ac=1t
RH13C9 vcell xarray.xr13c9.q 1meg ac=1t
RH13C10 xarray.xr13c10.q 0 1meg ac=1t
RH13C11 vcell xarray.xr13c11.q 1meg ac=1t
RH13C12 xarray.xr13c12.q 0 1meg ac=1t
RH13C13 vcell xarray.xr13c13.q 1meg ac=1t
RH13C14 xarray.xr13c14.q 0 1meg ac=1t
RH13C15 vcell xarray.xr13c15.q 1meg ac=1t
RH14C0 vcell xarray.xr14c0.q 1meg ac=1t
RH14C1 xarray.xr14c1.q 0 1meg ac=1t
RH14C2 vcell xarray.xr14c2.q 1meg ac=1t
RH14C3 xarray.xr14c3.q 0 1meg ac=1t
RH14C4 vcell xarray.xr14c4.q 1meg ac=1t
RH14C5 xarray.xr14c5.q 0 1meg ac=1t
RH14C6 vcell xarray.xr14c6.q 1meg ac=1t
RH14C7 xarray.xr14c7.q 0 1meg ac=1t
RH14C8 vcell xarray.xr14c8.q 1meg ac=1t
RH14C9 xarray.xr14c9.q 0 1meg ac=1t
RH14C10 vcell xarray.xr14c10.q 1meg ac=1t
RH14C11 xarray.xr14c11.q 0 1meg ac=1t
RH14C12 vcell xarray.xr14c12.q 1meg ac=1t
RH14C13 xarray.xr14c13.q 0 1meg ac=1t
RH14C14 vcell xarray.xr14c14.q 1meg ac=1t
RH14C15 xarray.xr14c15.q 0 1meg ac=1t
RH15C0 xarray.xr15c0.q 0 1meg ac=1t
RH15C1 vcell xarray.xr15c1.q 1meg ac=1t
RH15C2 xarray.xr15c2.q 0 1meg ac=1t
RH15C3 vcell xarray.xr15c3.q 1meg ac=1t
RH15C4 xarray.xr15c4.q 0 1meg ac=1t
RH15C5 vcell xarray.xr15c5.q 1meg ac=1t
RH15C6 xarray.xr15c6.q 0 1meg ac=1t
RH15C7 vcell xarray.xr15c7.q 1meg ac=1t
RH15C8 xarray.xr15c8.q 0 1meg ac=1t
RH15C9 vcell xarray.xr15c9.q 1meg ac=1t
RH15C10 xarray.xr15c10.q 0 1meg ac=1t
RH15C11 vcell xarray.xr15c11.q 1meg ac=1t
RH15C12 xarray.xr15c12.q 0 1meg ac=1t
RH15C13 vcell xarray.xr15c13.q 1meg ac=1t
RH15C14 xarray.xr15c14.q 0 1meg ac=1t
RH15C15 vcell xarray.xr15c15.q 1meg ac=1t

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
