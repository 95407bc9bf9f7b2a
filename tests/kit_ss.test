# ==============================================================================
# kit_ss.test : kit ss inverter table against two simulations
# ==============================================================================
# The pending row of the twins' ss Liberty says that the kit's ss table, and
# not the characteriser, is off. Its figures are held here within 1%.

source [file join [file dirname [info script]] lib.tcl]
source [file join $check::root harness liberty.tcl]

set deck    [file join $check::root tests cases kit_ss inverter_ss.sp]
set netlist [file join $check::root build extracted sky130_fd_sc_hd__inv_1.spice]
set models  [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set twins   [file join $check::root build lib kit kit_twins__ss_100C_1v60.lib]
set kit     [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]
set folder  [check::scratch kit_ss]
set slew    0.01
set load    0.0254232
set share   0.01

# A to Y delays (ps) at the point, as the pending row states them
set stated {
    characteriser {rise 290 fall 142}
    second        {rise 290 fall 142}
    kit           {rise 245 fall 181}
}

# ---- readings -----------------------------------------------------------------------
proc measured {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(rise|fall)_delay\s*=\s*(\S+)} $line -> edge value]} {
            if {[dict exists $found $edge]} {
                error "ngspice printed ${edge}_delay twice"
            }
            dict set found $edge $value
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge] || ![string is double -strict [dict get $found $edge]]} {
            error "ngspice gave no number for ${edge}_delay"
        }
        dict set found $edge [expr {[dict get $found $edge] * 1e12}]
    }
    return $found
}

# The deck names the ports in the extracted order, so that order is checked.
proc simulate {} {
    set text [files::read $::netlist]
    if {![regexp -line {^\.subckt\s+sky130_fd_sc_hd__inv_1\s+(.*)$} $text -> ports]
        || [string trim $ports] ne "A VGND VNB VPB VPWR Y"} {
        error "$::netlist has no .subckt sky130_fd_sc_hd__inv_1 with ports A VGND VNB VPB VPWR Y"
    }
    files::write [file join $::folder deck.sp] \
        [string map [list NETLIST $::netlist MODELS $::models] [files::read $::deck]]
    lassign [check::run sh -c "cd '$::folder' && ngspice -b deck.sp"] code output
    if {$code != 0} {
        error "ngspice stopped: [string range $output end-300 end]"
    }
    return [measured $output]
}

# Rise and fall delay (ps) of inv_1 in a Liberty file. The kit's ss tables
# carry their own indices, so the point lies between two of its loads.
proc tabled {path} {
    set text [files::read $path]
    set templates [dict create]
    if {![catch {liberty::template $text delay_7x7} template]} {
        dict set templates delay_7x7 $template
    }
    set cell [lindex [liberty::parse [liberty::cell_text $text sky130_fd_sc_hd__inv_1]] 0]
    set arc [liberty::arc [liberty::pin $cell Y] timing A]
    set found [dict create]
    foreach edge {rise fall} {
        dict set found $edge [expr {1000.0 * [liberty::value $arc cell_$edge $::slew $::load $templates]}]
    }
    return $found
}

proc within {got want what} {
    if {abs($got - $want) > $::share * $want} {
        check::fail "$what is [format %.1f $got] ps, the pending row states $want ps"
    }
}

# ---- figures ------------------------------------------------------------------------
set figures [dict create]
check::case second_simulation_runs {
    dict set figures second [simulate]
}
check::case characteriser_liberty_read {
    dict set figures characteriser [tabled $twins]
}
check::case kit_table_read {
    dict set figures kit [tabled $kit]
}

foreach source {characteriser second kit} {
    foreach edge {rise fall} {
        check::case ${source}_$edge [list apply {{source edge} {
            check::expect {[dict exists $::figures $source]} "no $source figures were read"
            within [dict get $::figures $source $edge] [dict get $::stated $source $edge] "the $source $edge delay"
        }} $source $edge]
    }
}

# ---- limits and bad input -------------------------------------------------------------
# 1% of 290 ps is 2.9 ps.
check::case within_limit {
    within 292.89 290 "a delay"
    if {![catch {within 292.91 290 "a delay"}]} {
        check::fail "292.91 ps passed against 290 ps"
    }
    if {![catch {within 287.09 290 "a delay"}]} {
        check::fail "287.09 ps passed against 290 ps"
    }
}

check::case missing_liberty_fails {
    if {![catch {tabled [file join $folder none.lib]}]} {
        check::fail "a missing Liberty gave delays"
    }
}

check::case unparsed_table_fails {
    set text [files::read $twins]
    set start [string first "cell (\"sky130_fd_sc_hd__inv_1\")" $text]
    set start [string first "cell_rise" $text $start]
    set start [string first "values (\"" $text $start]
    set end [string first "\"" $text [expr {$start + 9}]]
    files::write [file join $folder garbled.lib] \
        [string replace $text [expr {$start + 9}] [expr {$end - 1}] "x, x, x, x, x, x, x"]
    if {![catch {tabled [file join $folder garbled.lib]}]} {
        check::fail "a cell_rise row of letters gave delays"
    }
}

check::case unparsed_measure_fails {
    if {![catch {measured "rise_delay = failed\nfall_delay = 1.42e-10"}]} {
        check::fail "a failed measure gave delays"
    }
    if {![catch {measured "fall_delay = 1.42e-10"}]} {
        check::fail "a missing measure gave delays"
    }
}
