Read bitlines of the array: row 0 then row 15 read as zeros over a column of ones
.param vdd=1.2

* precharge releases 0.5 ns before each read word line, which is held 3 ns
.param edge = 150p
.param t_pre1 = 2n
.param t_read1 = 2.5n
.param t_pre2 = 9n
.param t_read2 = 9.5n
.param t_open = 3n
.param t_stop = 14n

* supplies, cell rail on VDD as the header holds it while awake
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}

* The word line's source is about the pull-up of its driver in rs_rowdec (two 4 um PMOS in series).
VRWL0 rwl0_src 0 PWL(0 0 {t_read1} 0 {t_read1 + edge} {vdd} {t_read1 + t_open} {vdd} {t_read1 + t_open + edge} 0)
XRRWL0 rwl0_src rwl0 0 rppd w=0.5u l=2.5u
VRWL15 rwl15_src 0 PWL(0 0 {t_read2} 0 {t_read2 + edge} {vdd} {t_read2 + t_open} {vdd} {t_read2 + t_open + edge} 0)
XRRWL15 rwl15_src rwl15 0 rppd w=0.5u l=2.5u

* precharge, low between reads
VPCHB pchb_src 0 PWL(0 0 {t_pre1} 0 {t_pre1 + edge} {vdd} {t_read1 + t_open + 0.5n} {vdd} {t_read1 + t_open + 0.5n + edge} 0
+ {t_pre2} 0 {t_pre2 + edge} {vdd})
XRPCHB pchb_src pchb 0 rppd w=0.5u l=1u

* column bus held idle: no write, no sleep clamp, read output enabled, data latch shut
VON on_src 0 {vdd}
XRREN on_src ren 0 rppd w=0.5u l=1u
XRLEB on_src leb 0 rppd w=0.5u l=1u
XROFF 0 off 0 rppd w=0.5u l=1u

* column bus wire, 70 um
XCPCHB pchb 0 cparasitic c=10.5f
XCREN ren 0 cparasitic c=10.5f
XCLEB leb 0 cparasitic c=10.5f
XCOFF off 0 cparasitic c=10.5f

* DOUT load, about one flop input and its wire
XCD0 dout0 0 cparasitic c=10f
XCD1 dout1 0 cparasitic c=10f
XCD2 dout2 0 cparasitic c=10f
XCD3 dout3 0 cparasitic c=10f
XCD4 dout4 0 cparasitic c=10f
XCD5 dout5 0 cparasitic c=10f
XCD6 dout6 0 cparasitic c=10f
XCD7 dout7 0 cparasitic c=10f
XCD8 dout8 0 cparasitic c=10f
XCD9 dout9 0 cparasitic c=10f
XCD10 dout10 0 cparasitic c=10f
XCD11 dout11 0 cparasitic c=10f
XCD12 dout12 0 cparasitic c=10f
XCD13 dout13 0 cparasitic c=10f
XCD14 dout14 0 cparasitic c=10f
XCD15 dout15 0 cparasitic c=10f

* each bitline ends in its column's precharge, sleep clamp, sense inverter and write driver
XCOL0 pchb off off ren off leb off dout0 rbl0 wbl0 wblb0 vdd 0 rs_column
XCOL1 pchb off off ren off leb off dout1 rbl1 wbl1 wblb1 vdd 0 rs_column
XCOL2 pchb off off ren off leb off dout2 rbl2 wbl2 wblb2 vdd 0 rs_column
XCOL3 pchb off off ren off leb off dout3 rbl3 wbl3 wblb3 vdd 0 rs_column
XCOL4 pchb off off ren off leb off dout4 rbl4 wbl4 wblb4 vdd 0 rs_column
XCOL5 pchb off off ren off leb off dout5 rbl5 wbl5 wblb5 vdd 0 rs_column
XCOL6 pchb off off ren off leb off dout6 rbl6 wbl6 wblb6 vdd 0 rs_column
XCOL7 pchb off off ren off leb off dout7 rbl7 wbl7 wblb7 vdd 0 rs_column
XCOL8 pchb off off ren off leb off dout8 rbl8 wbl8 wblb8 vdd 0 rs_column
XCOL9 pchb off off ren off leb off dout9 rbl9 wbl9 wblb9 vdd 0 rs_column
XCOL10 pchb off off ren off leb off dout10 rbl10 wbl10 wblb10 vdd 0 rs_column
XCOL11 pchb off off ren off leb off dout11 rbl11 wbl11 wblb11 vdd 0 rs_column
XCOL12 pchb off off ren off leb off dout12 rbl12 wbl12 wblb12 vdd 0 rs_column
XCOL13 pchb off off ren off leb off dout13 rbl13 wbl13 wblb13 vdd 0 rs_column
XCOL14 pchb off off ren off leb off dout14 rbl14 wbl14 wblb14 vdd 0 rs_column
XCOL15 pchb off off ren off leb off dout15 rbl15 wbl15 wblb15 vdd 0 rs_column

* array, write word lines and the other read word lines held low
XARRAY off off off off off off off off off off off off off off off off
+ rwl0 off off off off off off off off off off off off off off rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vcell vdd 0 rs_array

* Rows 0 and 15 hold zeros, which pull their bitlines down; every other cell holds a one, so no
* unselected read stack helps the fall. The cells of both rows and of both diagonals are probed.
.include array_read.ic

.option method=gear reltol=1e-4
.tran 20p {t_stop} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rwl0) v(rwl15) v(pchb) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8)
save v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
run
rusage time
wrdata array_read.dat all
.endc
.end
