* a capacitance that is no number
.subckt pair A B Q VSS
Cw0 A B two_fF
.ends pair
