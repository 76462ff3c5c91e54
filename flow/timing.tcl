# Routed timing at one Liberty corner

# load the routed design at this corner
read_liberty $::env(GIRTH_LIB)
read_db $::env(GIRTH_ODB)
set ::clock_tree_built 1
read_sdc $::env(GIRTH_SDC)
read_spef $::env(GIRTH_SPEF)

# Set the 5 percent derates here too, so that the figures carry them whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the worst paths of each check
proc section {name} {
    puts "section $name"
}

section setup
report_checks -path_delay max -group_path_count 5 -digits 3

section hold
report_checks -path_delay min -group_path_count 5 -digits 3

# The clock-gate cell's enable is timed against its clock, as a setup and a hold check on GATE.
section gate_setup
report_checks -path_delay max -to [get_pins clock_gate/GATE] -digits 3

section gate_hold
report_checks -path_delay min -to [get_pins clock_gate/GATE] -digits 3

# count the logic cells and the area
section design
set logic_cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![[$instance getMaster] isFiller] && [[$instance getMaster] getType] ne "CORE_WELLTAP"} {
        incr logic_cells
    }
}
puts "cells $logic_cells"
report_design_area

section end
