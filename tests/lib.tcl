# ==============================================================================
# lib.tcl : shared procedures for the project's test files
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl files.tcl]

namespace eval check {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scratch ""
}

# ---- reporting --------------------------------------------------------------
proc check::case {name body} {
    if {[catch {uplevel 1 $body} message]} {
        regsub -all {\s+} $message " " message
        puts "FAIL $name : [string range $message 0 300]"
    } else {
        puts "PASS $name"
    }
}

proc check::fail {message} {
    return -code error $message
}

proc check::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        return -code error $message
    }
}

proc check::near {got want tolerance what} {
    if {abs($got - $want) > $tolerance} {
        return -code error "$what is $got, expected $want within $tolerance"
    }
}

# ---- running commands -------------------------------------------------------
# Runs a command, returns {exit-code output}; stderr is folded into output.
proc check::run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set details [dict get $options -errorcode]
        if {[lindex $details 0] eq "CHILDSTATUS"} {
            set code [lindex $details 2]
        } else {
            set code 1
        }
    }
    return [list $code $output]
}

# A folder of the case's own under build/tests/FILE, where FILE names the
# test file, so that files run side by side never share one. Emptied first.
proc check::scratch {name} {
    variable root
    set folder [file join $root build tests [file rootname [file tail $::argv0]] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

