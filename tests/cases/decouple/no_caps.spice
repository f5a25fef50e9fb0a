* devices and no wiring
.subckt pair A B Q VSS
X0 Q A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends pair
