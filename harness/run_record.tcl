# ==============================================================================
# run_record.tcl : the record of one run of .ci/run, for the budget
# ==============================================================================
# Usage: tclsh harness/run_record.tcl -stages FILE -cores N -commit HASH
#            -results {LABEL FOLDER ...} -out FILE
#
# The record holds the run's commit and cores, each stage's wall and core
# seconds as .ci/run measured them, and the core seconds of every ngspice run
# of the characteriser, read from the cpu file that char.mk writes beside its
# result. harness/budget.tcl reads records to price the library.

source [file join [file dirname [file normalize [info script]]] .. char common.tcl]

namespace eval record {}

# ---- readings ---------------------------------------------------------------
# Core seconds in the output of the shell's times: its second line holds the
# user and system time of the shell's children, such as 0m12.340s 0m0.512s.
proc record::times_seconds {path} {
    set lines [split [string trim [files::read $path]] \n]
    if {[llength $lines] != 2} {
        error "$path holds [llength $lines] lines, the two of times are expected"
    }
    set total 0.0
    foreach word [regexp -all -inline {\S+} [lindex $lines 1]] {
        if {![regexp {^(\d+)m(\d+(?:\.\d+)?)s$} $word -> minutes seconds]} {
            error "$path: '$word' is not a time of the form 0m1.234s"
        }
        set total [expr {$total + $minutes * 60 + $seconds}]
    }
    if {[llength [regexp -all -inline {\S+} [lindex $lines 1]]] != 2} {
        error "$path: the second line does not hold a user and a system time"
    }
    return $total
}

# Stage lines as .ci/run keeps them: {NAME} WALL CORE, one a line.
proc record::stages {path} {
    set stages {}
    set number 0
    foreach line [split [files::read $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} count] || $count != 3
            || ![string is integer -strict [lindex $line 1]] || ![string is integer -strict [lindex $line 2]]} {
            error "$path:$number: '$line' is not {stage} wall core"
        }
        lappend stages $line
    }
    if {[llength $stages] == 0} {
        error "$path holds no stage"
    }
    return $stages
}

# Every result below FOLDER/CELL/CORNER/RUN must have its cpu file.
proc record::decks {label folder} {
    set decks {}
    foreach result [lsort [glob -nocomplain -directory $folder */*/*/result]] {
        set run [file dirname $result]
        lassign [lrange [file split $run] end-2 end] cell corner pin
        set cpu [file join $run cpu]
        if {![file exists $cpu]} {
            error "$run has a result and no cpu file"
        }
        lappend decks [list deck $label $cell $corner $pin [format %.2f [record::times_seconds $cpu]]]
    }
    if {[llength $decks] == 0} {
        error "$folder holds no characterisation result"
    }
    return $decks
}

# ---- entry ------------------------------------------------------------------
proc record::main {arguments} {
    set options [char::options $arguments \
        [dict create stages REQUIRED cores REQUIRED commit REQUIRED results REQUIRED out REQUIRED]]
    dict with options {}
    if {![string is integer -strict $cores] || $cores < 1} {
        error "-cores takes a count, not '$cores'"
    }
    set lines [list "# run record of .ci/run, written by harness/run_record.tcl" \
        "commit $commit" "cores $cores"]
    foreach stage [record::stages $stages] {
        lappend lines [list stage {*}$stage]
    }
    foreach {label folder} $results {
        lappend lines {*}[record::decks $label $folder]
    }
    files::write $out [join $lines \n]\n
}

if {[info script] eq $::argv0} {
    char::main "run_record" {
        record::main $argv
    }
}
