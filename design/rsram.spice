* rsram: 16 x 16 8T SRAM scratchpad with a regulated retention rail
.subckt rsram CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ SLEEP RSTN READY TRIM0 TRIM1 VREF IBIAS VDD VDDR VSS

* sleep and wake sequencer, kit cells
Xseq CLK RSTN SLEEP READY ACC_EN SLP_BL REG_EN HDR_OFF DIS VDD VSS rsram_seq

* row decoder and column timing
Xrowdec CLK CE WE A0 A1 A2 A3 ACC_EN SLP_BL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCHB SLP WEN REN LE LEB VDD VSS rs_rowdec

* cell array
Xarray WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VCELL VDDR VSS rs_array

* columns
Xcol0 PCHB SLP WEN REN LE LEB DIN0 DOUT0 RBL0 WBL0 WBLB0 VDD VSS rs_column
Xcol1 PCHB SLP WEN REN LE LEB DIN1 DOUT1 RBL1 WBL1 WBLB1 VDD VSS rs_column
Xcol2 PCHB SLP WEN REN LE LEB DIN2 DOUT2 RBL2 WBL2 WBLB2 VDD VSS rs_column
Xcol3 PCHB SLP WEN REN LE LEB DIN3 DOUT3 RBL3 WBL3 WBLB3 VDD VSS rs_column
Xcol4 PCHB SLP WEN REN LE LEB DIN4 DOUT4 RBL4 WBL4 WBLB4 VDD VSS rs_column
Xcol5 PCHB SLP WEN REN LE LEB DIN5 DOUT5 RBL5 WBL5 WBLB5 VDD VSS rs_column
Xcol6 PCHB SLP WEN REN LE LEB DIN6 DOUT6 RBL6 WBL6 WBLB6 VDD VSS rs_column
Xcol7 PCHB SLP WEN REN LE LEB DIN7 DOUT7 RBL7 WBL7 WBLB7 VDD VSS rs_column
Xcol8 PCHB SLP WEN REN LE LEB DIN8 DOUT8 RBL8 WBL8 WBLB8 VDD VSS rs_column
Xcol9 PCHB SLP WEN REN LE LEB DIN9 DOUT9 RBL9 WBL9 WBLB9 VDD VSS rs_column
Xcol10 PCHB SLP WEN REN LE LEB DIN10 DOUT10 RBL10 WBL10 WBLB10 VDD VSS rs_column
Xcol11 PCHB SLP WEN REN LE LEB DIN11 DOUT11 RBL11 WBL11 WBLB11 VDD VSS rs_column
Xcol12 PCHB SLP WEN REN LE LEB DIN12 DOUT12 RBL12 WBL12 WBLB12 VDD VSS rs_column
Xcol13 PCHB SLP WEN REN LE LEB DIN13 DOUT13 RBL13 WBL13 WBLB13 VDD VSS rs_column
Xcol14 PCHB SLP WEN REN LE LEB DIN14 DOUT14 RBL14 WBL14 WBLB14 VDD VSS rs_column
Xcol15 PCHB SLP WEN REN LE LEB DIN15 DOUT15 RBL15 WBL15 WBLB15 VDD VSS rs_column

* cell rail
Xrail HDR_OFF DIS VDDR VCELL VSS rs_rail
Xreg VREF IBIAS TRIM0 TRIM1 REG_EN VDDR VCELL VSS rs_reg

* column bus wire, about 70 um on Metal2 at 0.15 fF/um
XCW_PCHB PCHB VSS cparasitic c=10.5f
XCW_SLP SLP VSS cparasitic c=10.5f
XCW_WEN WEN VSS cparasitic c=10.5f
XCW_REN REN VSS cparasitic c=10.5f
XCW_LE LE VSS cparasitic c=10.5f
XCW_LEB LEB VSS cparasitic c=10.5f

* sequencer outputs to the decoder, rail and regulator, about 40 um each
XCW_ACC_EN ACC_EN VSS cparasitic c=6f
XCW_SLP_BL SLP_BL VSS cparasitic c=6f
XCW_REG_EN REG_EN VSS cparasitic c=6f
XCW_HDR_OFF HDR_OFF VSS cparasitic c=6f
XCW_DIS DIS VSS cparasitic c=6f
.ends rsram
