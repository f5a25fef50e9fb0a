* rs_bitcell: 8T cell, storage pair on VCELL, pull-up n-well on VDDR
.subckt rs_bitcell WWL RWL WBL WBLB RBL VCELL VDDR VSS

* Junction areas assume one contacted diffusion end per terminal (0.34 um long).
* The read stack's middle node is an uncontacted shared diffusion (0.20 um).

* pull-ups
* Wide for a low DRV. In sleep the n-well bias weakens the pull-up, which must
* still beat two NMOS off-currents on the high node. A longer L cost 40 mV at
* ff 100 C, where the PMOS threshold rises with L.
XPU0 Q  QB VCELL VDDR sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPU1 QB Q  VCELL VDDR sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* pull-downs
* Minimum L, because NMOS off-current rises with L in this kit (seven times at
* 0.5 um). At 0.15 um wide, mismatch added 20 mV to the worst DRV.
XPD0 Q  QB VSS VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XPD1 QB Q  VSS VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* write access
* Narrow, since its leakage into the grounded write bitline is half of the
* sleep current. It still writes in 0.25 ns against the pull-up at ss and sf.
XAC0 WBL  WWL Q  VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XAC1 WBLB WWL QB VSS sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* read stack, RBL falls when Q is 0
* Takes a 16-cell RBL to half supply in 0.33 ns at ss.
XRA RBL RWL RM  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.060p ad=0.102p ps=1.00u pd=1.28u
XRD RM  QB  VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.060p ps=1.28u pd=1.00u
.ends rs_bitcell
