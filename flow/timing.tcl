# one Liberty corner a session, so that no clock latency mixes two corners
read_liberty $::env(TIMING_LIBERTY)
read_db [file join $::env(RESULTS_DIR) 6_final.odb]
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]
set sta_recovery_removal_checks_enabled 1

# a path end is freed by the next report, so its slack is read at once
set clock_lines {}
foreach name {clk125 clk125_free} {
    set paths [find_timing_paths -path_delay max -path_group $name -group_path_count 1 -sort_by_slack]
    if {[llength $paths] != 1} {
        error "no $name path to time"
    }
    set slack [get_property [lindex $paths 0] slack]
    set period [get_property [get_clocks $name] period]
    lappend clock_lines [format "%s period %.4f slack %.4f" $name $period $slack]
}

# the registers that the free-running clock reaches past its stops
set free_registers 0
foreach pin [all_registers -clock clk125 -clock_pins] {
    foreach clock [get_property $pin clocks] {
        if {[get_name $clock] eq "clk125_free"} {
            incr free_registers
        }
    }
}
lappend clock_lines "clk125_free registers $free_registers of [llength [all_registers -clock clk125 -clock_pins]]"

sta::redirect_file_begin $::env(TIMING_REPORT)
puts "corner $::env(TIMING_CORNER)"
puts "liberty $::env(TIMING_LIBERTY)"

# every check, recovery and removal included
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach line $clock_lines {
    puts $line
}

report_design_area
report_tns -digits 4
check_setup
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end
