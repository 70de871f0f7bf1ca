# one corner a session, its libraries alone
foreach library $::env(FLOW_LIB) {
    read_liberty $library
}
read_db $::env(FLOW_RESULTS)/6_final.odb

# constraints before parasitics, so the loads are annotated with the extraction
set ::clock_tree_built 1
source $::env(SKIMRAIL_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
check_setup -verbose

set report $::env(FLOW_REPORTS)/timing_$::env(FLOW_CORNER).rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min_max -format full_clock_expanded >> $report

# cells with a logic function, and the core
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE" && ![string match "*__decap_*" [$master getName]]} {
        incr cells
    }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set design [open $::env(FLOW_REPORTS)/design_$::env(FLOW_CORNER).rpt w]
puts $design "cells $cells"
puts $design [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $design
