# ----------------------------------------------------------------------------
# sta.tcl    Routed slack of the trim search at one corner
# ----------------------------------------------------------------------------

set results $::env(SEARCH_RESULTS)
set reports $::env(SEARCH_REPORTS)

read_liberty $::env(SEARCH_LIBERTY)
read_verilog $results/6_final.v
link_design lna_trim_search

set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# the SPEF goes last, since a load set after it is timed wrongly until it is read again
read_spef $results/6_final.spef

check_setup -verbose > $reports/check.rpt
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt

# Output pins that the netlist connects, so that an unannotated driver
# connected to nothing can be told from one whose wire lacks parasitics.
# OpenSTA gives the string NULL as the net of an unconnected pin.
set connected [open $reports/connected.rpt w]
foreach pin [get_pins -hierarchical *] {
    set net [get_nets -quiet -of_objects $pin]
    if {[get_property $pin direction] == "output" && $net ne "" && $net ne "NULL"} {
        puts $connected "connected [get_full_name $pin]"
    }
}
close $connected

report_checks -path_delay max -group_path_count 1 -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 4 > $reports/hold.rpt
puts "cells = [llength [get_cells *]]"
exit
