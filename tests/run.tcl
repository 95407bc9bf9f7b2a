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

foreach file [lsort [glob -nocomplain -directory [file join $root tests] $pattern.test]] {
    set label [file rootname [file tail $file]]
    set status [catch {exec tclsh $file 2>@1} output options]
    set cases 0
    foreach line [split $output \n] {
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
    if {$status != 0 && [lindex [dict get $options -errorcode] 0] ne "NONE"} {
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
