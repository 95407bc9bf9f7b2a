# ==============================================================================
# cells.tcl : instance count per cell of a routed block
# ==============================================================================
# Usage: tclsh block/cells.tcl BLOCK.def [PREFIX]
# Exits 1 when a master lacks the prefix (default fu_) or the DEF is unreadable.

proc fail {message} {
    puts stderr "cells.tcl: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh block/cells.tcl BLOCK.def \[PREFIX\]"
}
lassign $argv path prefix
if {$prefix eq ""} {
    set prefix fu_
}
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set text [read $channel]
close $channel

# ---- components -------------------------------------------------------------
if {![regexp {(?n)^\s*DESIGN\s+(\S+)\s*;} $text -> design]} {
    fail "$path names no design"
}
if {![regexp {(?s)\nCOMPONENTS\s+(\d+)\s*;(.*?)\nEND COMPONENTS} $text -> declared body]} {
    fail "$path has no COMPONENTS section"
}

set counts [dict create]
set total 0
foreach entry [split $body ";"] {
    set entry [string trim $entry]
    if {$entry eq ""} continue
    if {![regexp {^-\s+\S+\s+(\S+)} $entry -> master]} {
        fail "unreadable component in $path: [string range [regsub -all {\s+} $entry " "] 0 60]"
    }
    dict incr counts $master
    incr total
}
if {$total != $declared} {
    fail "$path declares $declared components and lists $total"
}
if {$total == 0} {
    fail "$path has no instance"
}

# ---- report -----------------------------------------------------------------
puts [format "%-24s %8s" "Cell ($design)" Instances]
set foreign {}
foreach master [lsort [dict keys $counts]] {
    puts [format "%-24s %8d" $master [dict get $counts $master]]
    if {![string match $prefix* $master]} {
        lappend foreign $master
    }
}
puts [format "%-24s %8d" Total $total]

if {[llength $foreign] > 0} {
    fail "$design holds cells outside the library: [join $foreign {, }]"
}
