* the ground net is not a port
.subckt pair A B Q GND
Cw0 A B 2e-15
.ends pair
