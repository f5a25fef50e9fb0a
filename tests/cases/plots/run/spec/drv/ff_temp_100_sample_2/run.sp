* hand-written header of a run
.option seed=1
.temp 100
.param vdd=1.32
