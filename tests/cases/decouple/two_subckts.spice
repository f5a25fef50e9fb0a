* not flat
.subckt inner A VSS
Cw0 A VSS 1f
.ends inner
.subckt pair A B VSS
Xi A VSS inner
Cw1 A B 1f
.ends pair
