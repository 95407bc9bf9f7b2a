# ==============================================================================
# run.tcl : runs every test file and counts the cases
# ==============================================================================
# Usage: tclsh tests/run.tcl [pattern]

set root [file normalize [file join [file dirname [info script]] ..]]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]

# ---- listed misses ----------------------------------------------------------
# Cases known to fail stay in the suite; tests/misses names each with its reason.
set misses [dict create]
set channel [open [file join $root tests misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $channel

set passed 0
set failed 0
set missed 0
set seen [dict create]

# ---- running the files ------------------------------------------------------
# Test files are independent: each is its own process and writes below
# build/tests/FILE only. They run side by side, as many as there are cores,
# and their results are printed in the order of their names.
set files [lsort [glob -nocomplain -directory [file join $root tests] $pattern.test]]
set jobs [exec nproc]
set waiting $files
set running 0
set finished [dict create]

proc start_next {} {
    global waiting running jobs
    while {$running < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting file]
        set channel [open "|[list tclsh $file] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $file $channel]
        dict set ::output $file ""
        incr running
    }
}

proc collect {file channel} {
    global running finished
    dict append ::output $file [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set errorcode [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : "NONE"}]
    dict set finished $file [list $status $errorcode]
    incr running -1
    start_next
}

# An error inside the event loop stops the run instead of leaving it waiting.
interp bgerror {} [list apply {{message options} {
    puts stderr "run.tcl: $message"
    exit 1
}}]

set output [dict create]
start_next
while {[dict size $finished] < [llength $files]} {
    vwait finished
}

foreach file $files {
    set label [file rootname [file tail $file]]
    lassign [dict get $finished $file] status errorcode
    set cases 0
    foreach line [split [dict get $output $file] \n] {
        if {[regexp {^(PASS|FAIL) (\S+)(.*)$} $line -> verdict name rest]} {
            incr cases
            set key $label/$name
            dict set seen $key 1
            if {$verdict eq "PASS"} {
                incr passed
                puts "  pass  $key"
            } elseif {[dict exists $misses $key]} {
                incr missed
                puts "  miss  $key$rest"
            } else {
                incr failed
                puts "  FAIL  $key$rest"
            }
        } elseif {[string trim $line] ne ""} {
            puts "        $line"
        }
    }

    # A file that stops early or prints no case is a failure of its own.
    if {$status != 0 && [lindex $errorcode 0] ne "NONE"} {
        incr failed
        puts "  FAIL  $label : the test file itself stopped with an error"
    } elseif {$cases == 0} {
        incr failed
        puts "  FAIL  $label : the test file reported no case"
    }
}

# ---- misses that no longer fail ----------------------------------------------
dict for {key reason} $misses {
    if {![dict exists $seen $key]} {
        puts "  note  $key is listed in tests/misses but was not run"
    }
}

if {$missed > 0} {
    puts "$missed listed misses (tests/misses), not counted as failures"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
