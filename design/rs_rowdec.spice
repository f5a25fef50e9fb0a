* rs_rowdec: input latches, predecode, word-line drivers and column bus
.subckt rs_rowdec CLK CE WE A0 A1 A2 A3 ACC_EN SLP_BL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCHB SLP WEN REN LE LEB VDD VSS

* word-line driver, NOR of row select and phase
* Load is 16 cells plus 64 um of wire, about 35 fF, so the pull-up is sized for 50 fF.
* The phase device sits next to VDD so that an unselected row never shares charge onto its line.
.subckt wldrv SELB PHB WL VDD VSS
XP1 MID PHB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 WL SELB MID VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN1 WL PHB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 WL SELB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends wldrv

* one row: final gate and its write and read drivers
.subckt rowdrv PH PL WPHB RPHB WWL RWL VDD VSS
XSEL SELB PH PL VDD VSS sg13g2_nand2_2
XW SELB WPHB WWL VDD VSS wldrv
XR SELB RPHB RWL VDD VSS wldrv
.ends rowdrv

* column bus driver, 16 columns and 70 um of wire, sized for 80 fF
.subckt businv IN OUT VDD VSS
XP OUT IN VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN OUT IN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends businv

* phase line driver, NAND of CLK, CLKD and the latched access
* It drives 16 word-line drivers (80 um of gate), the bus driver and 64 um of wire, about 120 fF.
* CLKD is nearest the output since it arrives last.
.subckt phgate CLK CLKD EN PHB VDD VSS
XP1 PHB CLK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2 PHB CLKD VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP3 PHB EN VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN1 PHB CLKD N1 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN2 N1 CLK N2 VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XN3 N2 EN VSS VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends phgate

* delayed clock
* CLKD replays the latch, the complement inverter, the predecoder and the final gate, each
* loaded as in the decode path, and then adds delay cells for the margin. We set the count
* against an address that arrives right at the rising edge, where CLKD must still rise 0.3 ns
* after the predecode lines settle. Gate delays stretch about 2.3x from ff to ss, so ff sets it.
* Two cells gave 0.25 ns at ff. Three give 0.34 ns at ff and 0 C, the fastest case, and 0.85 ns at ss.
XRLAT CK1 CLK VDD VDD VSS sg13g2_dlhq_1
XRCMP CK2 CK1 VDD VSS sg13g2_inv_1
XRPRE CK3 CK2 VDD VDD VSS sg13g2_nand2_1
XRPDR CK4 CK3 VDD VSS sg13g2_inv_2
* three more final gates and the predecode wire
XCW1 CK4 VSS cparasitic c=23f
XRSEL CK5 CK4 VDD VDD VSS sg13g2_nand2_2
* two word-line driver inputs
XCW2 CK5 VSS cparasitic c=14f
XDLY1 CK6 CK5 VDD VSS sg13g2_dlygate4sd1_1
XDLY2 CK7 CK6 VDD VSS sg13g2_dlygate4sd1_1
XDLY3 CK8 CK7 VDD VSS sg13g2_dlygate4sd1_1
XCKD CLKD CK8 VDD VSS sg13g2_buf_4

* latch enable, open only while CLK and CLKD are both low
XLE LEI CLK CLKD VDD VSS sg13g2_nor2_2
XLEB LEBI LEI VDD VSS sg13g2_inv_2

* input latches
XLA0 A0L A0 LEI VDD VSS sg13g2_dlhq_1
XLA1 A1L A1 LEI VDD VSS sg13g2_dlhq_1
XLA2 A2L A2 LEI VDD VSS sg13g2_dlhq_1
XLA3 A3L A3 LEI VDD VSS sg13g2_dlhq_1
XLCE CEL CE LEI VDD VSS sg13g2_dlhq_1
XLWE WEL WE LEI VDD VSS sg13g2_dlhq_1
XLAC ACCL ACC_EN LEI VDD VSS sg13g2_dlhq_1
XLSL SLPL SLP_BL LEI VDD VSS sg13g2_dlhq_1

* complements
XIA0 A0B A0L VDD VSS sg13g2_inv_1
XIA1 A1B A1L VDD VSS sg13g2_inv_1
XIA2 A2B A2L VDD VSS sg13g2_inv_1
XIA3 A3B A3L VDD VSS sg13g2_inv_1
XIWE WEB WEL VDD VSS sg13g2_inv_1

* access enables
XWRE WRITE CEL WEL ACCL VDD VSS sg13g2_and3_1
XRDE READ CEL WEB ACCL VDD VSS sg13g2_and3_1

* predecode, A1 A0
XPL0N PL0N A1B A0B VDD VSS sg13g2_nand2_1
XPL1N PL1N A1B A0L VDD VSS sg13g2_nand2_1
XPL2N PL2N A1L A0B VDD VSS sg13g2_nand2_1
XPL3N PL3N A1L A0L VDD VSS sg13g2_nand2_1
XPL0 PL0 PL0N VDD VSS sg13g2_inv_2
XPL1 PL1 PL1N VDD VSS sg13g2_inv_2
XPL2 PL2 PL2N VDD VSS sg13g2_inv_2
XPL3 PL3 PL3N VDD VSS sg13g2_inv_2

* predecode, A3 A2
XPH0N PH0N A3B A2B VDD VSS sg13g2_nand2_1
XPH1N PH1N A3B A2L VDD VSS sg13g2_nand2_1
XPH2N PH2N A3L A2B VDD VSS sg13g2_nand2_1
XPH3N PH3N A3L A2L VDD VSS sg13g2_nand2_1
XPH0 PH0 PH0N VDD VSS sg13g2_inv_2
XPH1 PH1 PH1N VDD VSS sg13g2_inv_2
XPH2 PH2 PH2N VDD VSS sg13g2_inv_2
XPH3 PH3 PH3N VDD VSS sg13g2_inv_2

* predecode lines run the height of the array
XCPL0 PL0 VSS cparasitic c=10f
XCPL1 PL1 VSS cparasitic c=10f
XCPL2 PL2 VSS cparasitic c=10f
XCPL3 PL3 VSS cparasitic c=10f
XCPH0 PH0 VSS cparasitic c=10f
XCPH1 PH1 VSS cparasitic c=10f
XCPH2 PH2 VSS cparasitic c=10f
XCPH3 PH3 VSS cparasitic c=10f

* write and read phases
XPW CLK CLKD WRITE WPHB VDD VSS phgate
XPR CLK CLKD READ RPHB VDD VSS phgate
XCWP WPHB VSS cparasitic c=10f
XCRP RPHB VSS cparasitic c=10f

* rows
XROW0 PH0 PL0 WPHB RPHB WWL0 RWL0 VDD VSS rowdrv
XROW1 PH0 PL1 WPHB RPHB WWL1 RWL1 VDD VSS rowdrv
XROW2 PH0 PL2 WPHB RPHB WWL2 RWL2 VDD VSS rowdrv
XROW3 PH0 PL3 WPHB RPHB WWL3 RWL3 VDD VSS rowdrv
XROW4 PH1 PL0 WPHB RPHB WWL4 RWL4 VDD VSS rowdrv
XROW5 PH1 PL1 WPHB RPHB WWL5 RWL5 VDD VSS rowdrv
XROW6 PH1 PL2 WPHB RPHB WWL6 RWL6 VDD VSS rowdrv
XROW7 PH1 PL3 WPHB RPHB WWL7 RWL7 VDD VSS rowdrv
XROW8 PH2 PL0 WPHB RPHB WWL8 RWL8 VDD VSS rowdrv
XROW9 PH2 PL1 WPHB RPHB WWL9 RWL9 VDD VSS rowdrv
XROW10 PH2 PL2 WPHB RPHB WWL10 RWL10 VDD VSS rowdrv
XROW11 PH2 PL3 WPHB RPHB WWL11 RWL11 VDD VSS rowdrv
XROW12 PH3 PL0 WPHB RPHB WWL12 RWL12 VDD VSS rowdrv
XROW13 PH3 PL1 WPHB RPHB WWL13 RWL13 VDD VSS rowdrv
XROW14 PH3 PL2 WPHB RPHB WWL14 RWL14 VDD VSS rowdrv
XROW15 PH3 PL3 WPHB RPHB WWL15 RWL15 VDD VSS rowdrv

* column bus
XBWEN WPHB WEN VDD VSS businv
XBREN RPHB REN VDD VSS businv
XBLE LEBI LE VDD VSS businv
XBLEB LEI LEB VDD VSS businv
* Precharge is off only through a latched read and in sleep. It turns off with LEBI, after CLK
* rises and before CLKD opens the read word line, and on again only once CLKD has fallen, after
* the word line and REN have closed. Every write and idle cycle keeps RBL held at VDD, because a
* floating RBL follows its write bitline neighbours by coupling.
XPCON PCON READ LEBI SLPL VDD VSS sg13g2_a21oi_2
XBPCH PCON PCHB VDD VSS businv
XSLPB SLPB SLPL VDD VSS sg13g2_inv_2
XBSLP SLPB SLP VDD VSS businv
.ends rs_rowdec
