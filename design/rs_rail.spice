* rs_rail: cell rail header, self-timed discharge clamp and decap
.subckt rs_rail HDR_OFF DIS VDDR VCELL VSS

* interlock, header gate = HDR_OFF or DIS
XOP1 OM  HDR_OFF VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP2 NOR DIS     OM   VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON1 NOR HDR_OFF VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XON2 NOR DIS     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XGP  HG  NOR     VDDR VDDR sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGN  HG  NOR     VSS  VSS  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.12 pF of header gate falls to half supply in about 0.32 ns at ss 0 and 100 C

* header
XHDR VCELL HG VDDR VDDR sg13_lv_pmos w=48u l=0.3u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ sized at ss 1.08 V 100 C, where the restore is slowest: VDDR - 30 mV 6.7 ns after HDR_OFF falls

* discharge timer
* The switch must not stay on while a stopped clock holds DIS high, because the clamp is no floor
* (about 10 uA at the level at ff 100 C). DD charges through the resistor while DIS is high and
* ends the pulse, and it resets as soon as DIS falls.
XDIP DISB DIS  VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDIN DISB DIS  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTP  RT   DISB VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTR  RT   DD   VSS  rhigh w=0.5u l=32u $ about 95 kOhm, its falling TC shortens the pulse when hot like the clamp's
XTN  DD   DISB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTC  DD   VSS  cap_cmim w=25.8u l=25.8u $ about 1 pF, a pulse of 26 ns at ff 100 C to 140 ns at ss 0 C, at most 52 ns at ff with wcs R and C

* DD is sensed near the NMOS threshold, so the pulse is shorter where the clamp is faster
XSP  DT   DD   VDDR VDDR sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN  DT   DD   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch gate = DIS and DT
XAP1 GB   DIS  VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAP2 GB   DT   VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN1 GB   DIS  AM   VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAN2 AM   DT   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWP  GS   GB   VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off through the whole sleep, so kept small for its leakage
XWN  GS   GB   VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* discharge, clamp above the switch
XCL  VCELL VCELL DM VSS sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u $ ff 100 C at 1.08 V crosses the level about 53 ns after DIS rises, later than any pulse ends there
XDS  DM    GS    VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ well above the clamp, so the clamp alone sets the end point

* decap, about 10 pF
XC0 VCELL VSS cap_cmim w=41u l=41u
XC1 VCELL VSS cap_cmim w=41u l=41u
XC2 VCELL VSS cap_cmim w=41u l=41u
XC3 VCELL VSS cap_cmim w=41u l=41u
.ends rs_rail
