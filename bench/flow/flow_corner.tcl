# Timing and power of the routed txclk_ctrl at one Liberty corner

set corner $::env(FLOW_CORNER)
puts "timing the routed design at the $corner corner"

# design, cells and parasitics
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Time the divided clock at the reference rate for power, because a locked loop
# divides the ring down to exactly 250 MHz.
if {$corner == "typical"} {
    create_clock -name fb_clk -period [get_property [get_clocks ref_clk] period] [get_ports fb_clk]
    set_propagated_clock [get_clocks fb_clk]
}

# stated switching activity for power, propagated through the logic
set_power_activity -input -activity 0.1 -duty 0.5

puts "report: units"
report_units

puts "report: constraints"
check_setup -verbose

puts "report: setup"
report_worst_slack -max -digits 3
puts "report: hold"
report_worst_slack -min -digits 3

puts "report: setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 2
puts "report: hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 2

puts "report: area"
report_design_area
puts "report: instances"
report_cell_usage

puts "report: power"
report_power -digits 6
puts "report: end"
