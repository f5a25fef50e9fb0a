* The cells of the bench
* rs_array, extracted by the project
.subckt rs_array VCELL VDDR VSS
.ends
