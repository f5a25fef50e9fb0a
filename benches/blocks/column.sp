column: one rs_column on a 16-cell column, write 1 and 0, read back
.param vdd=1.2

* supplies, rail held up by the header while awake
VDD vdd 0 {vdd}
VSS vss 0 0

* Column bus as rs_rowdec makes it at tt. CLK rises at 0, 10, 20 ns...
* CLKD is 0.5 ns behind CLK, and word lines, WEN and REN open 0.1 ns after it
* and close 0.1 ns after CLK falls. LE = NOR(CLK, CLKD) opens 0.1 ns after
* CLKD falls and closes 0.1 ns after CLK rises, PCHB and LEB follow it.
*   cycle 1 write 1 to row 3     cycle 4 read row 3 (1)
*   cycle 2 write 0 to row 12    cycle 5 write 0 to row 3, DOUT must hold
*   cycle 3 read row 12 (0)      cycle 6 read row 3 (0), cycle 7 idle
VCLK  clk_s  0 pulse(0 {vdd} 0 150p 150p 4.85n 10n)
VLE   le_s   0 pulse({vdd} 0 0.1n 150p 150p 5.35n 10n)
VLEB  leb_s  0 pulse(0 {vdd} 0.15n 150p 150p 5.35n 10n)
VPCHB pchb_s 0 pulse(0 {vdd} 0.2n 150p 150p 5.35n 10n)
VSLP  slp_s  0 0
VWEN  wen_s  0 pwl(0 0 10.6n 0 10.75n {vdd} 15.1n {vdd} 15.25n 0
+ 20.6n 0 20.75n {vdd} 25.1n {vdd} 25.25n 0 50.6n 0 50.75n {vdd} 55.1n {vdd} 55.25n 0)
VREN  ren_s  0 pwl(0 0 30.6n 0 30.75n {vdd} 35.1n {vdd} 35.25n 0
+ 40.6n 0 40.75n {vdd} 45.1n {vdd} 45.25n 0 60.6n 0 60.75n {vdd} 65.1n {vdd} 65.25n 0)
VWWL3  wwl3_s  0 pwl(0 0 10.6n 0 10.75n {vdd} 15.1n {vdd} 15.25n 0
+ 50.6n 0 50.75n {vdd} 55.1n {vdd} 55.25n 0)
VWWL12 wwl12_s 0 pwl(0 0 20.6n 0 20.75n {vdd} 25.1n {vdd} 25.25n 0)
VRWL3  rwl3_s  0 pwl(0 0 40.6n 0 40.75n {vdd} 45.1n {vdd} 45.25n 0
+ 60.6n 0 60.75n {vdd} 65.1n {vdd} 65.25n 0)
VRWL12 rwl12_s 0 pwl(0 0 30.6n 0 30.75n {vdd} 35.1n {vdd} 35.25n 0)
VDIN  din_s  0 pwl(0 {vdd} 17n {vdd} 17.15n 0)

* source impedance, about 650 Ohm each
XRCLK  clk_s  clk  vss rppd w=0.5u l=1u
XRLE   le_s   le   vss rppd w=0.5u l=1u
XRLEB  leb_s  leb  vss rppd w=0.5u l=1u
XRPCHB pchb_s pchb vss rppd w=0.5u l=1u
XRSLP  slp_s  slp  vss rppd w=0.5u l=1u
XRWEN  wen_s  wen  vss rppd w=0.5u l=1u
XRREN  ren_s  ren  vss rppd w=0.5u l=1u
XRWW3  wwl3_s  wwl3  vss rppd w=0.5u l=1u
XRWW12 wwl12_s wwl12 vss rppd w=0.5u l=1u
XRRW3  rwl3_s  rwl3  vss rppd w=0.5u l=1u
XRRW12 rwl12_s rwl12 vss rppd w=0.5u l=1u
XRDIN  din_s  din  vss rppd w=0.5u l=1u

* column bus wire, 70 um
XCCLK  clk  vss cparasitic c=10.5f
XCLE   le   vss cparasitic c=10.5f
XCLEB  leb  vss cparasitic c=10.5f
XCPCHB pchb vss cparasitic c=10.5f
XCSLP  slp  vss cparasitic c=10.5f
XCWEN  wen  vss cparasitic c=10.5f
XCREN  ren  vss cparasitic c=10.5f

* word line wire as in rs_array, plus the gates of the other 15 cells of the row
XCWW3  wwl3  vss cparasitic c=26.5f
XCWW12 wwl12 vss cparasitic c=26.5f
XCRW3  rwl3  vss cparasitic c=20.5f
XCRW12 rwl12 vss cparasitic c=20.5f

* bitline wire as in rs_array
XCWBL  wbl  vss cparasitic c=7.2f
XCWBLB wblb vss cparasitic c=7.2f
XCRBL  rbl  vss cparasitic c=7.2f

* DOUT load
XCDOUT dout vss cparasitic c=10f

* unselected word lines
XRWOFF wloff vss vss rppd w=0.5u l=1u

* column under test
Xcol pchb slp wen ren le leb din dout rbl wbl wblb vdd vss rs_column

* 16 cells, preloaded opposite to what is written, the rest alternating
Xc0  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc1  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc2  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc3  wwl3  rwl3  wbl wblb rbl vdd vdd vss rs_bitcell
Xc4  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc5  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc6  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc7  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc8  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc9  wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc10 wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc11 wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc12 wwl12 rwl12 wbl wblb rbl vdd vdd vss rs_bitcell
Xc13 wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc14 wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell
Xc15 wloff wloff wbl wblb rbl vdd vdd vss rs_bitcell

.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xcol.outb)=0 v(xcol.out)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(dout) v(rbl) v(rwl12) v(wbl) v(wblb) v(wwl3) v(wwl12) v(xc3.q) v(xc12.q) v(xc0.q) v(xc1.q)
tran 0.5n 79n 0 25p

meas tran supply find v(vdd) at=1n
let half = supply / 2

* write time, word line rise to the cell crossing half the supply
meas tran write1 trig v(wwl3) val=$&half rise=1 targ v(xc3.q) val=$&half rise=1
meas tran write0 trig v(wwl12) val=$&half rise=1 targ v(xc12.q) val=$&half fall=1

* read access, CLK rise to DOUT, for a 0 (cycle 3) and a 1 (cycle 4)
meas tran read0 trig v(clk) val=$&half rise=4 targ v(dout) val=$&half fall=1
meas tran read1 trig v(clk) val=$&half rise=5 targ v(dout) val=$&half rise=1
meas tran rbl0 trig v(rwl12) val=$&half rise=1 targ v(rbl) val=$&half fall=1

* samples: DOUT after each read, after a write and after an idle cycle
meas tran dout3 find v(dout) at=38n
meas tran dout4 find v(dout) at=48n
meas tran dout5 find v(dout) at=58n
meas tran dout6 find v(dout) at=68n
meas tran dout7 find v(dout) at=78n
meas tran q3a  find v(xc3.q)  at=19n
meas tran q12  find v(xc12.q) at=29n
meas tran q3b  find v(xc3.q)  at=59n
meas tran q0   find v(xc0.q)  at=78n
meas tran q1   find v(xc1.q)  at=78n

* expected: 0 1 1 0 0 on DOUT, 1 0 0 on the written cells, 0 1 on the others
let errors = 0
if dout3 > half
  let errors = errors + 1
end
if dout4 < half
  let errors = errors + 1
end
if dout5 < half
  let errors = errors + 1
end
if dout6 > half
  let errors = errors + 1
end
if dout7 > half
  let errors = errors + 1
end
if q3a < half
  let errors = errors + 1
end
if q12 > half
  let errors = errors + 1
end
if q3b > half
  let errors = errors + 1
end
if q0 > half
  let errors = errors + 1
end
if q1 < half
  let errors = errors + 1
end
echo "errors = $&errors"

let access = 1e9 * read0
if read1 > read0
  let access = 1e9 * read1
end
let write = 1e9 * write1
if write0 > write1
  let write = 1e9 * write0
end
echo "access_ns = $&access"
let rbl = 1e9 * rbl0
echo "write_ns = $&write"
echo "rbl_ns = $&rbl"
.endc
.end
