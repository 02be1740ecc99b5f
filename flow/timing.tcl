# seq_wake sign-off timing at one corner

foreach name {TECH_LEF SC_LEF CORNER_LIB ROUTED_ODB SEQ_SDC RCX_RULES SPEF_FILE TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}

# Read the routed design with this corner's library alone
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# Extract the routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF_FILE)
read_spef $::env(SPEF_FILE)

# Check the loop cut
# Every arc that the timer drops to cut a loop must be one that the SDC names,
# and an SDC arc on a cell that synthesis did not keep would disable nothing.
sta::with_output_to_variable disabled { report_disabled_edges }
set named_arcs {}
foreach edge [split $disabled "\n"] {
    if {[string match "* loop*" $edge] && ![string match "*constraint*" $edge]} {
        puts stderr "timing.tcl: a loop is cut where the SDC names no arc: $edge"
        exit 1
    }
    if {[string match "*constraint*" $edge]} {
        lappend named_arcs [lrange $edge 0 2]
    }
}
if {[llength $named_arcs] == 0} {
    puts stderr "timing.tcl: the SDC disables no arc"
    exit 1
}

# Check the constraints
sta::with_output_to_variable problems { check_setup -verbose }
if {[string trim $problems] ne ""} {
    puts stderr "timing.tcl: check_setup reports problems"
    puts stderr $problems
    exit 1
}

# Write the report
set report $::env(TIMING_REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min_max -group_path_count 5 -digits 4 -fields {slew cap} >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# List the disabled arcs with the pin that drives each one
report_disabled_edges >> $report
set out [open $report a]
foreach arc $named_arcs {
    lassign $arc instance from to
    set net [get_nets -of_objects [get_pins $instance/$from]]
    set drivers {}
    foreach pin [get_pins -of_objects $net -filter "direction == output"] {
        lappend drivers [get_full_name $pin]
    }
    puts $out "disabled arc $instance/$from -> $instance/$to, net [get_full_name $net], driven by [join $drivers {, }]"
}
close $out
