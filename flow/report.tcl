# Routed controller at the slow and fast corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_spef $::env(CTRL_RESULTS)/6_final.spef

set ::clock_tree_built 1
source $::env(CTRL_SDC)

foreach corner {slow fast} {
    puts "corner $corner"
    report_checks -scenes $corner -path_delay max -format end -digits 4 -no_line_splits
    report_checks -scenes $corner -path_delay min -format end -digits 4 -no_line_splits
}

puts "electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "antenna"
check_antennas
