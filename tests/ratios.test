# ==============================================================================
# ratios.test : energy and capacitance ratios against a second simulation
# ==============================================================================
# signoff holds energy and pin capacitance only within a factor of 1.35, so
# the datasheet's inverter figures and ratios are held here within 5% of a
# deck that integrates the currents with meas at a fixed 1 ps step.

source [file join [file dirname [info script]] lib.tcl]
source [file join $check::root harness datasheet.tcl]

set deck   [file join $check::root tests cases ratios inverter_energy.sp]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [check::scratch ratios]
set vdd    1.8
set load   3.5653e-15

# ---- second simulation ----------------------------------------------------------
proc simulate {cell} {
    set netlist [file join $check::root build extracted $cell.spice]
    check::expect {[file readable $netlist]} "$netlist is missing; make extracted writes it"
    set run [file join $::folder $cell]
    file mkdir $run
    files::write [file join $run deck.sp] \
        [string map [list CELL $cell NETLIST $netlist MODELS $::models] [files::read $::deck]]
    lassign [check::run sh -c "cd '$run' && ngspice -b deck.sp"] code output
    check::expect {$code == 0} "ngspice stopped on $cell: [string range $output end-300 end]"
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(supply_\w+|input_\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name {supply_pwr_up supply_pb_up supply_pwr_down supply_pb_down input_up input_down} {
        check::expect {[dict exists $values $name] && [string is double -strict [dict get $values $name]]} \
            "$cell: no number for $name"
    }
    return $values
}

# Energy from both supplies over both edges, less the load's CV^2, in fJ, and
# the mean input charge of the two edges over the swing, in fF.
proc figures {values} {
    set delivered 0.0
    foreach name {supply_pwr_up supply_pb_up supply_pwr_down supply_pb_down} {
        set delivered [expr {$delivered - [dict get $values $name]}]
    }
    set energy [expr {($::vdd * $delivered - $::load * $::vdd * $::vdd) * 1e15}]
    set charge [expr {(abs([dict get $values input_up]) + abs([dict get $values input_down])) / 2}]
    return [dict create energy $energy capacitance [expr {$charge / $::vdd * 1e15}]]
}

proc within {got want share what} {
    if {abs($got - $want) > $share * abs($want)} {
        check::fail "$what is [format %.4g $got], the second simulation gives [format %.4g $want]"
    }
}

set second [dict create]
set listed [dict create]
check::case second_simulation_runs {
    foreach cell {fu_inv_1 sky130_fd_sc_hd__inv_1} {
        dict set second $cell [figures [simulate $cell]]
    }
    dict set listed fu_inv_1 [datasheet::point [datasheet::own_liberty] fu_inv_1 {A Y}]
    dict set listed sky130_fd_sc_hd__inv_1 [datasheet::point [datasheet::twin_liberty] sky130_fd_sc_hd__inv_1 {A Y}]
}

# ---- figures ----------------------------------------------------------------------
foreach cell {fu_inv_1 sky130_fd_sc_hd__inv_1} {
    foreach key {energy capacitance} {
        check::case ${cell}_$key [list apply {{cell key} {
            check::expect {[dict exists $::second $cell]} "no second simulation"
            within [dict get $::listed $cell $key] [dict get $::second $cell $key] 0.05 "$cell $key"
        }} $cell $key]
    }
}

# ---- ratios -------------------------------------------------------------------------
foreach key {energy capacitance} {
    check::case ratio_$key [list apply {{key} {
        check::expect {[dict size $::second] == 2} "no second simulation"
        set listed [dict get [datasheet::ratios [dict get $::listed fu_inv_1] \
            [dict get $::listed sky130_fd_sc_hd__inv_1]] $key]
        set simulated [expr {[dict get $::second fu_inv_1 $key] / [dict get $::second sky130_fd_sc_hd__inv_1 $key]}]
        within $listed $simulated 0.05 "the $key ratio"
    }} $key]
}
