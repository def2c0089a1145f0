current_design lane_ctrl

# clocks
# clk125 is the word clock of the locked ring (8 ns), timed at 6.4 ns. While the ring runs free, a trial
# code may set it 1.6 times fast, so clk125_free times at 5 ns the registers that run then.
# clk125 rises 0.2 to 0.45 ns after every second rising edge of clk250 (one div2, clk125_delay_ps of 207
# to 415 ps at the crossed corners), so its waveform sits in the middle and the spread is inter-clock
# uncertainty.
create_clock -name clk125 -period 6.4 -waveform {0.325 3.525} [get_ports clk125]
create_clock -name clk250 -period 3.2 [get_ports clk250]
create_clock -name ref125 -period 6.4 [get_ports ref125]
create_clock -name pclk -period 10.0 [get_ports pclk]
# the tracking ring divided by four, on the ring's code, so a trial code may set it 1.6 times fast too
create_clock -name clktrack -period 5.0 [get_ports clktrack]

# the tree builder stops on a second clock at one port (CTS-0114), so clk125_free comes once the tree is built
set free_running [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
set ring_clocks {clk125 clk250}
if {$free_running} {
    create_clock -name clk125_free -period 5.0 -waveform {0.325 2.825} -add [get_ports clk125]
    lappend ring_clocks clk125_free
}
set clock_groups [list {ref125} {pclk} {clktrack} $ring_clocks]

set divider_spread 0.125

# a rotator step shortens one ring cycle by up to 31 ps
set_clock_uncertainty -setup 0.05 [get_clocks $ring_clocks]
set_clock_uncertainty -hold 0.02 [get_clocks $ring_clocks]
set_clock_uncertainty -setup 0.03 [get_clocks {ref125 pclk clktrack}]
set_clock_uncertainty -hold 0.02 [get_clocks {ref125 pclk clktrack}]
foreach {launch capture} {clk250 clk125 clk125 clk250} {
    set_clock_uncertainty -setup [expr {0.05 + $divider_spread}] -from [get_clocks $launch] -to [get_clocks $capture]
    set_clock_uncertainty -hold [expr {0.02 + $divider_spread}] -from [get_clocks $launch] -to [get_clocks $capture]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set demux_words [get_ports {data_word[*] edge_word[*]}]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set core_words [get_ports {rx_data[*] rx_edge[*] rx_valid}]
set analog_controls [get_ports {band[*] fine[*] inj[*] trim[*] cal}]

# the demultiplexer's outputs change 150 to 300 ps after clk250 (word_delay_ps at the crossed corners)
set_input_delay -clock clk250 -max 0.4 $demux_words
set_input_delay -clock clk250 -min 0.1 $demux_words

set_input_delay -clock pclk -max 3.0 $apb_inputs
set_input_delay -clock pclk -min 0.2 $apb_inputs
set_output_delay -clock pclk -max 3.0 $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

set_output_delay -clock clk125 -max 1.5 $core_words
set_output_delay -clock clk125 -min 0.0 $core_words

# static controls of the ring, the injectors and the slicers, which no clock samples; inj is gated from
# registers on clk125 and ref125, so every control is timed against both and the group bound below covers
# the clock that does not launch it
set_output_delay -clock clk125 -max 1.0 $analog_controls
set_output_delay -clock clk125 -min 0.0 $analog_controls
set_output_delay -clock ref125 -max 1.0 -add_delay $analog_controls
set_output_delay -clock ref125 -min 0.0 -add_delay $analog_controls

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# synchroniser instances
# read_slang names each elaborated module after its instance (sync_bit$lane_ctrl.registers.prbs31_sync),
# and the flat netlist names its registers with that path, so the synchronisers are found by module name
proc synchroniser_paths {module} {
    set elaborated [file join $::env(RESULTS_DIR) 1_1_yosys_canonicalize.rtlil]
    set channel [open $elaborated]
    set paths {}
    while {[gets $channel line] >= 0} {
        if {[regexp "^module \\\\${module}\\\$lane_ctrl\\.(\\S+)\$" $line -> path]} {
            lappend paths $path
        }
    }
    close $channel
    if {[llength $paths] == 0} {
        error "no instance of $module in $elaborated"
    }
    return $paths
}

proc inside {name path} {
    return [expr {[string first "$path." $name] == 0}]
}

proc under {objects path} {
    set found {}
    foreach object $objects {
        if {[inside [get_full_name $object] $path]} {
            lappend found $object
        }
    }
    return $found
}

proc startpoint_names {pin} {
    set names {}
    foreach start [get_fanin -to $pin -startpoints_only -flat] {
        lappend names [get_full_name $start]
    }
    return $names
}

proc other_clocks {clock} {
    set others {}
    foreach group $::clock_groups {
        if {[lsearch -exact $group $clock] < 0} {
            lappend others {*}$group
        }
    }
    return [get_clocks $others]
}

set reset_paths [synchroniser_paths reset_sync]
set bundle_paths [synchroniser_paths sync_bundle]
set sync_paths [synchroniser_paths sync_bit]

# registers held on the free-running ring
# a reset synchroniser whose input comes from a register (the sequencer's data_run or inj_enable) holds
# the data side and the decoder until the ring is locked, so their registers are timed on clk125 alone
if {$free_running} {
    set register_clock_pins {}
    foreach pin [all_registers -clock_pins] {
        dict set register_clock_pins [get_full_name $pin] 1
    }
    set gating_pins {}
    foreach path $reset_paths {
        set gated 0
        foreach pin [under [all_registers -async_pins] $path] {
            foreach start [startpoint_names $pin] {
                if {[dict exists $register_clock_pins $start]} {
                    set gated 1
                }
            }
        }
        if {$gated} {
            foreach pin [under [all_registers -clock_pins] $path] {
                dict set gating_pins [get_full_name $pin] 1
            }
        }
    }
    set held_clock_pins {}
    foreach pin [all_registers -clock clk125 -async_pins] {
        foreach start [startpoint_names $pin] {
            if {[dict exists $gating_pins $start]} {
                lappend held_clock_pins [get_pins -of_objects [get_cells -of_objects $pin] -filter "is_clock"]
                break
            }
        }
    }
    set clk125_registers [llength [all_registers -clock clk125 -cells]]
    if {[llength $held_clock_pins] == 0 || [llength $held_clock_pins] == $clk125_registers} {
        error "[llength $held_clock_pins] of $clk125_registers clk125 registers are held while the ring runs free"
    }
    set_sense -type clock -stop_propagation -clocks [get_clocks clk125_free] $held_clock_pins

    # one clock at two periods, so a path is timed once, at the period that applies to it
    set_false_path -from [get_clocks clk125] -to [get_clocks clk125_free]
    set_false_path -from [get_clocks clk125_free] -to [get_clocks clk125]

    # the gearbox's clk250 side is held too
    set_false_path -from [get_clocks clk250] -to [get_clocks clk125_free]
    set_false_path -from [get_clocks clk125_free] -to [get_clocks clk250]
}

# gearbox pairs
# a clk250 register read on clk125 is loaded only on the clk250 edge between two clk125 edges (the
# gearbox's toggle picks it), so the word has a whole clk250 cycle and the divider delay
set_multicycle_path -setup -start 2 -from [get_clocks clk250] -to [get_clocks clk125]
set_multicycle_path -hold -start 1 -from [get_clocks clk250] -to [get_clocks clk125]

# asynchronous groups
# set_clock_groups is not used, because OpenSTA then drops every set_max_delay between the groups; each
# path between groups is bounded at the capturing clock's period instead and has no hold check, which
# covers the clk125 count that ref125 reads while it stands still
foreach capture [all_clocks] {
    set name [get_name $capture]
    set_max_delay -ignore_clock_latency [get_property $capture period] -from [other_clocks $name] -to $capture
    set_false_path -hold -from [other_clocks $name] -to $capture
}

# words through sync_bundle
# the destination takes the held word two edges after the request toggles, so one destination period bounds it
foreach capture [all_clocks] {
    set name [get_name $capture]
    set pins {}
    foreach path $bundle_paths {
        lappend pins {*}[under [all_registers -clock $name -data_pins] $path]
    }
    if {[llength $pins] > 0} {
        set_max_delay -ignore_clock_latency [get_property $capture period] -from [other_clocks $name] -to $pins
    }
}

# first stages of the two-flop synchronisers
# a first stage is the register of a sync_bit whose data comes from outside it; it may go metastable and
# has the second stage's cycle to settle
foreach capture [all_clocks] {
    set name [get_name $capture]
    set first_stages {}
    foreach path $sync_paths {
        foreach pin [under [all_registers -clock $name -data_pins] $path] {
            foreach start [startpoint_names $pin] {
                if {![inside $start $path]} {
                    lappend first_stages $pin
                    break
                }
            }
        }
    }
    if {[llength $first_stages] > 0} {
        set_false_path -from [other_clocks $name] -to $first_stages
    }
}

# reset synchronisers
# reset is asserted asynchronously, through the synchroniser's registers to every register they reset, and
# released through the synchroniser's own two flops
set reset_pins {}
foreach path $reset_paths {
    lappend reset_pins {*}[under [all_registers -async_pins] $path]
}
set_false_path -to $reset_pins
set_false_path -through $reset_pins
