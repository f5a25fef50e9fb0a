* rs_column: read precharge and sense, output latch, DIN latch, write driver
.subckt rs_column PCHB SLP WEN REN LE LEB DIN DOUT RBL WBL WBLB VDD VSS

* Junction areas assume one contacted diffusion end per terminal (0.34 um long).

* RBL precharge and sleep clamp
* The precharge restores a discharged RBL well within the 4 ns of LE.
XPC  RBL PCHB VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XCLR RBL SLP  VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* skewed sense inverter
* PMOS ten times the NMOS puts the trip at 53 to 59% of VDD across corners,
* and the strong PMOS makes the rising output, which carries a read 0, fast.
XSP SENSE RBL VDD VDD sg13_lv_pmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
XSN SENSE RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* REN complement
XRIP RENB REN VDD VDD sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XRIN RENB REN VSS VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* output latch, transparent while REN is high
* OUTB follows SENSE, the complement of the bit, and holds it once REN falls.
XOTN SENSE REN  OUTB VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOTP SENSE RENB OUTB VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XOIP OUT OUTB VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOIN OUT OUTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XOFP1 OFP OUT VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.060p ps=1.28u pd=1.00u
XOFP2 OUTB REN OFP VDD sg13_lv_pmos w=0.30u l=0.13u as=0.060p ad=0.102p ps=1.00u pd=1.28u
XOFN2 OUTB RENB OFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.030p ps=0.98u pd=0.70u
XOFN1 OFN OUT VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.030p ad=0.051p ps=0.70u pd=0.98u

* DOUT buffer, 10 fF load
XDOP DOUT OUTB VDD VDD sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XDON DOUT OUTB VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* DIN latch, transparent while LE is high
XDTN DIN LE  DL VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDTP DIN LEB DL VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDIP DLB DL VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDIN DLB DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDFP1 DFP DLB VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.060p ps=1.28u pd=1.00u
XDFP2 DL  LE  DFP VDD sg13_lv_pmos w=0.30u l=0.13u as=0.060p ad=0.102p ps=1.00u pd=1.28u
XDFN2 DL  LEB DFN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.030p ps=0.98u pd=0.70u
XDFN1 DFN DLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.030p ad=0.051p ps=0.70u pd=0.98u
XDBP DLT DLB VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDBN DLT DLB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WEN complement
XWIP WENB WEN VDD VDD sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XWIN WENB WEN VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* write driver: WBL = WEN and DIN, WBLB = WEN and not DIN
* Series PMOS at 2 um lift 16 access drains and 7 fF of wire in about 100 ps.
XWAP1 WAP WENB VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.400p ps=4.68u pd=2.40u
XWAP2 WBL DLB  WAP VDD sg13_lv_pmos w=2.00u l=0.13u as=0.400p ad=0.680p ps=2.40u pd=4.68u
XWAN1 WBL WENB VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XWAN2 WBL DLB  VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XWBP1 WBP WENB VDD VDD sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.400p ps=4.68u pd=2.40u
XWBP2 WBLB DLT WBP VDD sg13_lv_pmos w=2.00u l=0.13u as=0.400p ad=0.680p ps=2.40u pd=4.68u
XWBN1 WBLB WENB VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XWBN2 WBLB DLT  VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* cross-coupled pull-downs hold the low bitline against the flipping cell
XWXA WBL  WBLB VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XWXB WBLB WBL  VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

* sleep clamps on the write bitlines
XCLA WBL  SLP VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCLB WBLB SLP VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends rs_column
