rail: cut-down deck for the figure names
.control
echo "level_v = $&level" > rail.params
echo "errors = $&errors"
echo errors_too = $&errors
print settle_us level_error_mv
meas tran t_settled when v(vcell)=0.45 fall=1
.endc
.end
