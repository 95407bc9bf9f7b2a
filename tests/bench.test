# ==============================================================================
# bench.test : the TH22 sequence bench on its own
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set deck    [file join $check::root char benches th22_sequences.sp]
set netlist [file join $check::root build extracted fu_th22_1.spice]
set models  [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Runs a copy of the deck at tt, 1.8 V, with the extracted cell, and returns
# {errors worst_pct}. The deck's own text is edited by the map first.
proc run_bench {name edits} {
    global deck netlist models
    set folder [check::scratch bench_$name]
    set text [string map $edits [files::read $deck]]
    set head ".lib $models tt\n.include $netlist\n.param vdd=1.8\n.temp 25\n.option num_threads=1\n"
    regsub {\n} $text "\n$head" text
    files::write [file join $folder deck.sp] $text
    lassign [check::run ngspice -b [file join $folder deck.sp]] code output
    if {$code != 0} {
        check::fail "ngspice stopped: [string range $output end-400 end]"
    }
    if {![regexp {th22_sequence_errors = (\S+)} $output -> errors]
        || ![regexp {th22_worst_level_pct = (\S+)} $output -> worst]} {
        check::fail "the bench printed no figures"
    }
    return [list $errors $worst]
}

check::case extracted_cell_passes {
    lassign [run_bench clean {}] errors worst
    check::expect {$errors == 0} "$errors samples off their level"
    check::expect {$worst < 10} "worst level $worst% of the supply"
}

# One expected level flipped: the set step to 11 now expects 0, one past the limit.
check::case one_wrong_expectation_counts_once {
    lassign [run_bench flipped {"0 0 0 0 0 0 1 1" "0 0 0 0 0 0 0 1"}] errors worst
    check::expect {$errors == 1} "$errors samples counted, one expected"
    check::expect {$worst > 90} "worst level $worst%, a whole swing expected"
}

# The partial-NULL hold: expecting Z to fall already at 11 -> 01 is caught.
check::case early_release_expectation_counts {
    lassign [run_bench released {"1 1 1 1 1 1 0 0 1 1 0" "1 1 1 0 1 1 0 0 1 1 0"}] errors worst
    check::expect {$errors == 1} "$errors samples counted, one expected"
}

check::case missing_netlist_fails {
    set saved $netlist
    set netlist [file join $check::root build tests bench nokit.spice]
    set failed [catch {run_bench missing {}} message]
    set netlist $saved
    check::expect {$failed} "a missing netlist gave figures"
}
