# ==============================================================================
# rules_read.tcl : cut lines and spacings of one cell's rule table
# ==============================================================================

namespace eval rules {
    variable grid 0.005
}

# A length in um on the layout grid, as Magic units.
proc rules::units {text where} {
    variable grid
    if {![string is double -strict $text]} {
        error "$where: '$text' is not a length in um"
    }
    set scaled [expr {$text / $grid}]
    if {abs($scaled - round($scaled)) > 1e-6} {
        error "$where: $text um is off the $grid um grid"
    }
    return [expr {int(round($scaled))}]
}

# A table is a dict: cell, cuts (list of {axis at delta} in units) and
# settings (spacing and width of a layer, in units). The last line must be
# "end", so a table cut short is refused.
proc rules::parse {text source {defaults {}}} {
    set table [dict create cell "" cuts {} settings $defaults]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source:$number"
        regsub {#.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {$ended} {
            error "$where: text after end"
        }
        switch -- [lindex $words 0] {
            cell {
                if {[llength $words] != 2} {
                    error "$where: cell takes one name"
                }
                dict set table cell [lindex $words 1]
            }
            cut {
                if {[llength $words] != 4 || [lindex $words 1] ni {x y}} {
                    error "$where: a cut is 'cut x|y AT DELTA'"
                }
                lassign $words -> axis at delta
                set delta [units $delta $where]
                if {$delta <= 0} {
                    error "$where: a cut must add a positive delta"
                }
                dict lappend table cuts [list $axis [units $at $where] $delta]
            }
            spacing - width {
                if {[llength $words] != 3} {
                    error "$where: [lindex $words 0] is '[lindex $words 0] LAYER VALUE'"
                }
                set settings [dict get $table settings]
                dict set settings [lindex $words 0] [lindex $words 1] [units [lindex $words 2] $where]
                dict set table settings $settings
            }
            end {
                if {[llength $words] != 1} {
                    error "$where: end takes nothing"
                }
                set ended 1
            }
            default {
                error "$where: unknown keyword '[lindex $words 0]'"
            }
        }
    }
    if {!$ended} {
        error "$source: no end line, so the table is cut off"
    }
    return $table
}

proc rules::read {path {defaults {}}} {
    return [parse [files::read $path] $path $defaults]
}
