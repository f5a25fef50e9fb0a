* hand-written header of a run
.option seed=1
.temp 0
.param vdd=1.08
