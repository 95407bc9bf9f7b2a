# ==============================================================================
# retarget.tcl : source cells stretched into the target rows
# ==============================================================================
# Usage: tclsh retarget/retarget.tcl stretch CELL [-out FOLDER]
#        tclsh retarget/retarget.tcl windows CELL
# Options -layouts, -rules, -source and -target override the project's paths.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl files.tcl]
foreach part {mag_read mag_write rules_read stretch snap} {
    source [file join $here $part.tcl]
}

proc fail {message} {
    puts stderr "retarget: $message"
    exit 1
}

proc option {options name default} {
    return [expr {[dict exists $options $name] ? [dict get $options $name] : $default}]
}

# ---- rule table ---------------------------------------------------------------
# The cell's table over the floors of tech/target.rules. Every refusal names
# the cell, since the table's own messages name only its file and line.
proc table_of {cell path floors_path} {
    if {[catch {
        set table [rules::read $path [rules::read $floors_path]]
    } message]} {
        error "$cell: $message"
    }
    if {[dict get $table cell] ne $cell} {
        error "$cell: $path is the table of '[dict get $table cell]', not $cell"
    }
    return $table
}

# ---- commands ---------------------------------------------------------------
# Runs in tclsh through the line at the end, and in Magic batch by sourcing
# this file and calling retarget::main with the same words.
namespace eval retarget {}

proc retarget::main {argv} {
    global root
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        fail "usage: tclsh retarget/retarget.tcl stretch|windows CELL \[-out FOLDER\]"
    }
    set options [lrange $argv 2 end]
    lassign $argv command cell
    set layouts [option $options -layouts [file join $root cells source]]
    set tables  [option $options -rules [file join $root cells rules]]
    set out     [option $options -out [file join $root build target mag]]
    set sourcet [option $options -source [file join $root tech source.tcl]]
    set targett [option $options -target [file join $root tech target.tcl]]

    if {[catch {
        set source [stretch::template $sourcet source]
        set target [stretch::template $targett target]
        set layout [mag::read [file join $layouts $cell.mag]]
    } message]} {
        fail $message
    }

    switch -- $command {
        windows {
            if {[catch {
                foreach axis {x y} {
                    foreach window [stretch::windows $layout $source $cell $axis] {
                        lassign $window from to
                        puts [format "%-12s %s  %7s %7s" $cell $axis [stretch::um $from] [stretch::um $to]]
                    }
                }
            } message]} {
                fail $message
            }
        }
        stretch {
            set path [file join $out $cell.mag]
            set log_path [file join $out $cell.snap]
            file delete -force $path $log_path
            if {[catch {
                set table [table_of $cell [file join $tables $cell.rules] [file join $root tech target.rules]]
                set refused [concat [stretch::refusals $layout $table $source $target $cell] \
                                    [stretch::rail_refusals $layout $table $source $target $cell]]
                if {[llength $refused]} {
                    error [join $refused "\nretarget: "]
                }
                lassign [snap::pins [stretch::apply $layout $table $source $target $cell] $target $table $cell] \
                    stretched log misses
                foreach line [concat $log $misses] {
                    puts "retarget: $line"
                }
                files::write $log_path [join [concat $log [lmap miss $misses {string cat "miss: " $miss}]] \n]\n
                mag::write $path $stretched
            } message]} {
                file delete -force $path $log_path
                fail $message
            }
            puts "retarget: wrote $path"
        }
        default {
            fail "unknown command '$command', expected stretch or windows"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    retarget::main $argv
}
