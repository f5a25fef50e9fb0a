# Timing of the routed rsram_seq at one corner, named by STA_CORNER (slow or fast)
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)
set library $::env(STA_LIBERTY)

read_db $results/6_final.odb
read_liberty $library
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5% derate on cells and nets, as in the SDC, so that the figures do not hang on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $corner"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
