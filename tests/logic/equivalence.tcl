# yosys -p "tcl tests/logic/equivalence.tcl MODULE [RTL_FOLDER]", run from the project root

set module [lindex $argv 0]
set rtl [expr {$argc > 1 ? [lindex $argv 1] : "rtl"}]

# the PRBS checker takes the gearbox's pair as well as the word, so it is compared behind a model of the
# gearbox's word register, named prbs_stage
set sources {
    prbs_stage {prbs_check.sv}
    freq_pick {sync_bit.sv freq_pick.sv}
    gearbox {gearbox.sv}
}
set models {
    prbs_stage {prbs_check_reference.sv prbs_stage_reference.sv prbs_stage.sv}
    freq_pick {freq_pick_reference.sv}
    gearbox {gearbox_reference.sv}
}
set resets {
    prbs_stage {rst_n}
    freq_pick {ref_rst_n count_rst_n}
    gearbox {rst250_n rst125_n}
}
if {![dict exists $sources $module]} {
    error "no equivalence check for $module"
}

set files {}
foreach name [dict get $sources $module] {
    lappend files [file join $rtl $name]
}
foreach name [dict get $models $module] {
    lappend files [file join tests logic $name]
}
set reference ${module}_reference

yosys read_slang {*}$files --top $reference --top $module
yosys proc
yosys opt_clean

# the gearbox's pair registers are ports of the new module only, and are compared by name inside
if {$module eq "gearbox"} {
    yosys delete -port gearbox/data_pair gearbox/edge_pair
}

# a reset releases with the clock, so that every register steps on one global clock
yosys async2sync
yosys design -save loaded

# induction: once every signal of the same name has agreed for two cycles, none diverges
yosys equiv_make $reference $module equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_induct -seq 2
yosys equiv_status -assert

# the first cycles after a reset, from any state and with any inputs after it
yosys design -load loaded
yosys equiv_make -make_assert $reference $module base
yosys hierarchy -top base
set held {}
foreach name [dict get $resets $module] {
    lappend held -set-at 1 $name 0
}
yosys sat -verify -prove-asserts -seq 4 {*}$held base
