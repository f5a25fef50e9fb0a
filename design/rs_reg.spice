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

* tail, 3 units, cut at the source by REG_EN
XTC  TAIL IBIAS TD VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 x XMBC, same current density
XMT0 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 TD NB TS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTSW TS REG_EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail sink, 2 units, cut at the source by REG_EN
XSC  VCELL IBIAS SD VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS0 SD NB SS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1 SD NB SS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSSW SS REG_EN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense link
XSENSE VCELL FB VSS rsil w=0.5u l=0.5u $ about 25 Ohm into a gate, gives the loop probe two nodes to inject across

* input pair in 0.3 um fingers, L=0.3 for its lower threshold, which gives the tail its headroom
* All trim segments sit on the feedback side, which keeps PG small. Each code halves that side,
* so the level rises by one step of n*Vt*ln(2), about 25 mV at 50 C.
XM1  PG  VREF TAIL VSS sg13_lv_nmos w=2.4u l=0.3u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u $ 8:3 against XM2 puts codes 1 and 2 about half a step either side
XM2  MIR FB   TAIL VSS sg13_lv_nmos w=0.9u l=0.3u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u $ code 3
XM2A MIR FB   SA   VSS sg13_lv_nmos w=0.9u l=0.3u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u $ on for TRIM0 low
XSA  SA  T0B  TAIL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2B MIR FB   SB   VSS sg13_lv_nmos w=2.7u l=0.3u ng=9 as=0.558p ad=0.558p ps=6.72u pd=6.72u $ on for TRIM1 low
XSB  SB  T1B  TAIL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2C MIR FB   SC   VSS sg13_lv_nmos w=2.7u l=0.3u ng=9 as=0.558p ad=0.558p ps=6.72u pd=6.72u $ on for both low, code 0 has 8 x XM2
XSC0 SC  T0B  SC1  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSC1 SC1 T1B  TAIL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* mirror load, diode on the feedback side so that PG falls with VCELL
XMP1 MIR MIR VDDR VDDR sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 PG  MIR VDDR VDDR sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pass device and disable pull-ups
XMPS VCELL PG VDDR VDDR sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 4x the mirror, PG meets MIR near 60 nA, mid-range of the load, small for the PG pole
XMPU PG  REG_EN VDDR VDDR sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long L, low leakage into PG
XMPM MIR REG_EN VDDR VDDR sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ left floating, MIR stalls the transient at ss 1.32 V
.ends rs_reg
