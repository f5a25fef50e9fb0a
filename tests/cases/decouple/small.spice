* two cells' worth of an extraction, as signoff extract writes it
.subckt pair A B Q VSS
X0 Q A VSS VSS sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X1 B Q VSS VSS sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
Cw0 A B 2e-15
Cw1 Q A 0.5f
Cw2 A VSS 1e-15
Cw3 VSS B 3e-15
.ends pair
