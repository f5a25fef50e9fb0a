Write bitlines beside read bitlines: alternating words written over their inverse, then read back
.param vdd=1.2

* One access a cycle from t_cycle, in the order of benches/pattern.py. LE falls at each edge, the
* word line and its enable open at t_line for t_open, and LE rises at t_back, after they close.
* A read releases the precharge at its edge and restores it with LE. DIN moves to the next word at
* t_data, while the DIN latch is shut.
.param edge = 150p
.param period = 5n
.param t_cycle = 1n
.param t_open = 3n
.param t_line = {t_cycle + 0.5n}
.param t_back = {t_cycle + 4n}
.param t_data = {t_cycle + 0.3n}

* word lines, WEN, REN, PCHB and DIN drives, preloads and probed cells
.include array_write_read.stim

* supplies, cell rail on VDD as the header holds it while awake
VDD vdd 0 {vdd}
VCELL vcell 0 {vdd}

* DIN latch enable
VLE le_src 0 PULSE({vdd} 0 {t_cycle} {edge} {edge} {t_back - t_cycle - edge} {period})
VLEB leb_src 0 PULSE(0 {vdd} {t_cycle} {edge} {edge} {t_back - t_cycle - edge} {period})

* column bus
XRWEN wen_src wen 0 rppd w=0.5u l=1u
XRREN ren_src ren 0 rppd w=0.5u l=1u
XRLE le_src le 0 rppd w=0.5u l=1u
XRLEB leb_src leb 0 rppd w=0.5u l=1u
XRPCHB pchb_src pchb 0 rppd w=0.5u l=1u

* sleep clamp off, and the idle pins of the trip column
VON on_src 0 {vdd}
XRON on_src on 0 rppd w=0.5u l=1u
XROFF 0 off 0 rppd w=0.5u l=1u

* column bus wire, 70 um
XCWEN wen 0 cparasitic c=10.5f
XCREN ren 0 cparasitic c=10.5f
XCLE le 0 cparasitic c=10.5f
XCLEB leb 0 cparasitic c=10.5f
XCPCHB pchb 0 cparasitic c=10.5f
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
XCOL0 pchb off wen ren le leb din0 dout0 rbl0 wbl0 wblb0 vdd 0 rs_column
XCOL1 pchb off wen ren le leb din1 dout1 rbl1 wbl1 wblb1 vdd 0 rs_column
XCOL2 pchb off wen ren le leb din2 dout2 rbl2 wbl2 wblb2 vdd 0 rs_column
XCOL3 pchb off wen ren le leb din3 dout3 rbl3 wbl3 wblb3 vdd 0 rs_column
XCOL4 pchb off wen ren le leb din4 dout4 rbl4 wbl4 wblb4 vdd 0 rs_column
XCOL5 pchb off wen ren le leb din5 dout5 rbl5 wbl5 wblb5 vdd 0 rs_column
XCOL6 pchb off wen ren le leb din6 dout6 rbl6 wbl6 wblb6 vdd 0 rs_column
XCOL7 pchb off wen ren le leb din7 dout7 rbl7 wbl7 wblb7 vdd 0 rs_column
XCOL8 pchb off wen ren le leb din8 dout8 rbl8 wbl8 wblb8 vdd 0 rs_column
XCOL9 pchb off wen ren le leb din9 dout9 rbl9 wbl9 wblb9 vdd 0 rs_column
XCOL10 pchb off wen ren le leb din10 dout10 rbl10 wbl10 wblb10 vdd 0 rs_column
XCOL11 pchb off wen ren le leb din11 dout11 rbl11 wbl11 wblb11 vdd 0 rs_column
XCOL12 pchb off wen ren le leb din12 dout12 rbl12 wbl12 wblb12 vdd 0 rs_column
XCOL13 pchb off wen ren le leb din13 dout13 rbl13 wbl13 wblb13 vdd 0 rs_column
XCOL14 pchb off wen ren le leb din14 dout14 rbl14 wbl14 wblb14 vdd 0 rs_column
XCOL15 pchb off wen ren le leb din15 dout15 rbl15 wbl15 wblb15 vdd 0 rs_column

XARRAY wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vcell vdd 0 rs_array

* sense trip
* A spare column, precharge and latches off, takes its RBL down slowly through the trip point,
* where its SENSE crosses RBL. The ramp (about 20 mV/ns) moves the crossing by about a millivolt.
VTRIP trip_src 0 PWL(0 {0.75 * vdd} {t_cycle} {0.75 * vdd} {t_stop} {0.4 * vdd})
XRTRIP trip_src rbl_trip 0 rppd w=0.5u l=1u
XTRIP on off off off off on off dout_trip rbl_trip wbl_trip wblb_trip vdd 0 rs_column
XCDT dout_trip 0 cparasitic c=10f

.option method=gear reltol=1e-4
.tran 20p {t_stop} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(le) v(pchb) v(wen) v(ren) v(rbl_trip) v(xtrip.sense)
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10)
save v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10)
save v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10)
save v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15)
save v(wblb0) v(wblb1) v(wblb2) v(wblb3) v(wblb4) v(wblb5) v(wblb6) v(wblb7) v(wblb8) v(wblb9)
save v(wblb10) v(wblb11) v(wblb12) v(wblb13) v(wblb14) v(wblb15)
save v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10)
save v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
rusage time
wrdata array_write_read.dat all
.endc
.end
