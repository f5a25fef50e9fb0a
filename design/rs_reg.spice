* rs_reg: retention regulator, 5T OTA driving a PMOS pass device, with a rail sink
.subckt rs_reg VREF IBIAS TRIM0 TRIM1 REG_EN VDDR VCELL VSS

* trim inverters
XT0P T0B TRIM0 VDDR VDDR sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT0N T0B TRIM0 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT1P T1B TRIM1 VDDR VDDR sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT1N T1B TRIM1 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias, cascode mirror
* Long NMOS reach 10 nA at a Vgs of only 30 mV at ff 100 C, where their current still moves 35%
* between 0.1 V and 0.45 V of drain. The cascodes hold every lower device at the Vds of XMB instead.
XMBC IBIAS IBIAS NB  VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB  NB    NB    VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit of every mirror, long for matching

* tail, 6 units, cut at the source by REG_EN
* The mirror and pass device are sized for matching and load PG, so 6 units keep the PG pole above
* the loop crossover at ff 100 C.
XTC  TAIL IBIAS TD VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 6 x XMBC, same current density
XMT0 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTSW TS REG_EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail sink, 2 units, cut at the source by REG_EN
XSC  VCELL IBIAS SD VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS0 SD NB SS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 SD NB SS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSSW SS REG_EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense link
XSENSE VCELL FB VSS rsil w=0.5u l=0.5u $ about 25 Ohm into a gate, gives the loop probe two nodes to inject across

* input pair in 0.3 um fingers, L=0.3 for its lower threshold, which gives the tail its headroom
* All trim segments sit on the feedback side, which keeps PG small. Each code halves that side,
* so the level rises by one step of n*Vt*ln(2), about 25 mV at 50 C. Finger counts follow the
* 6-unit tail at the current density that leaves the tail its headroom at ss 0 C.
XM1  PG  VREF TAIL VSS sg13_lv_nmos w=4.8u l=0.3u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u $ 16:6 against XM2 puts codes 1 and 2 about half a step either side
XM2  MIR FB   TAIL VSS sg13_lv_nmos w=1.8u l=0.3u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u $ code 3
XM2A MIR FB   SA   VSS sg13_lv_nmos w=1.8u l=0.3u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u $ on for TRIM0 low
XSA  SA  T0B  TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2B MIR FB   SB   VSS sg13_lv_nmos w=5.4u l=0.3u ng=18 as=1.116p ad=1.026p ps=13.44u pd=12.24u $ on for TRIM1 low
XSB  SB  T1B  TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM2C MIR FB   SC   VSS sg13_lv_nmos w=5.4u l=0.3u ng=18 as=1.116p ad=1.026p ps=13.44u pd=12.24u $ on for both low, code 0 has 8 x XM2
XSC0 SC  T0B  SC1  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSC1 SC1 T1B  TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* mirror load, diode on the feedback side so that PG falls with VCELL
* Its threshold mismatch sets most of the level's offset. At 1.2/0.13 um the level sigma is about
* 8 mV, against 20 mV at 0.15/0.13 um. L stays short, because a longer L raises V_A and with it the
* OTA gain that the loop cannot afford at ff 100 C.
XMP1 MIR MIR VDDR VDDR sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP2 PG  MIR VDDR VDDR sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* pass device and disable pull-ups
XMPS VCELL PG VDDR VDDR sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u $ four mirror fingers, PG meets MIR near 4 x 30 nA, mid-range of the load
XMPU PG  REG_EN VDDR VDDR sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L, low leakage into PG
XMPM MIR REG_EN VDDR VDDR sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ left floating, MIR stalls the transient at ss 1.32 V
.ends rs_reg
