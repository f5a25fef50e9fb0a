* rs_rail: cell rail header, discharge clamp and decap
.subckt rs_rail HDR_OFF DIS VDDR VCELL VSS

* interlock, header gate = HDR_OFF or DIS
XOP1 OM  HDR_OFF VDDR VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOP2 NOR DIS     OM   VDDR sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XON1 NOR HDR_OFF VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XON2 NOR DIS     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGP  HG  NOR     VDDR VDDR sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGN  HG  NOR     VSS  VSS  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the header in about 0.3 ns

* header
XHDR VCELL HG VDDR VDDR sg13_lv_pmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27.0u $ L=0.3 gives the least off-leakage for its conductance, 18 nA at ff 100 C against the 20 nA sink

* discharge, clamp above the switch
XCL  VCELL VCELL DM VSS sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u $ ff 100 C at 1.08 V still ends near 0.47 V after 40 ns, above every level it is trimmed to there
XDS  DM    DIS   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ well above the clamp, so the clamp alone sets the end point

* decap, about 10 pF
XC0 VCELL VSS cap_cmim w=41u l=41u
XC1 VCELL VSS cap_cmim w=41u l=41u
XC2 VCELL VSS cap_cmim w=41u l=41u
XC3 VCELL VSS cap_cmim w=41u l=41u
.ends rs_rail
