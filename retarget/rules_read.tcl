# ==============================================================================
# rules_read.tcl : cut lines and settings of one cell's rule table
# ==============================================================================

namespace eval rules {
    variable grid 0.005
    variable settings {spacing width}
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

proc rules::um {units} {
    variable grid
    return [format %g [expr {$units * $grid}]]
}

# A table is a dict: cell, cuts (list of {axis at delta} in units), settings
# and floors (setting, then layer, to a value in units) and rules (the kit
# rule of each floor). The last line must be "end", so a table cut short is
# refused.
#
# The floors file (tech/target.rules) is read with no floors. Each of its
# settings names the kit rule it stands for, and a cell table may raise a
# setting but never set it under that floor.
proc rules::parse {text source {floors {}}} {
    variable settings
    set reading_floors [expr {$floors eq ""}]
    set table [dict create cell "" cuts {} settings {} rules {} floors {}]
    if {!$reading_floors} {
        dict set table settings [dict get $floors settings]
        dict set table floors [dict get $floors settings]
        dict set table rules [dict get $floors rules]
    }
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
        set keyword [lindex $words 0]
        switch -- $keyword {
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
                if {$reading_floors} {
                    set table [floor $table $words $where]
                } else {
                    set table [setting $table $words $where]
                }
            }
            end {
                if {[llength $words] != 1} {
                    error "$where: end takes nothing"
                }
                set ended 1
            }
            default {
                error "$where: unknown setting or keyword '$keyword' (settings: [join $settings {, }])"
            }
        }
    }
    if {!$ended} {
        error "$source: no end line, so the table is cut off"
    }
    return $table
}

# ---- settings -----------------------------------------------------------------
# A floor line: SETTING LAYER VALUE RULE.
proc rules::floor {table words where} {
    if {[llength $words] != 4} {
        error "$where: a floor is '[lindex $words 0] LAYER VALUE RULE'"
    }
    lassign $words setting layer text rule
    set value [units $text $where]
    if {$value <= 0} {
        error "$where: the floor of $setting $layer must be positive, not $text um"
    }
    dict set table settings $setting $layer $value
    dict set table rules $setting $layer $rule
    return $table
}

# A cell's setting: SETTING LAYER VALUE, at or above its floor.
proc rules::setting {table words where} {
    lassign $words setting layer text
    if {[llength $words] != 3} {
        error "$where: $setting is '$setting LAYER VALUE'"
    }
    set floors [dict get $table floors]
    if {![dict exists $floors $setting $layer]} {
        set known [expr {[dict exists $floors $setting] ? [join [dict keys [dict get $floors $setting]] {, }] : "none"}]
        error "$where: $setting $layer has no floor, so the layer is unknown to this setting (layers with a floor: $known)"
    }
    set floor [dict get $floors $setting $layer]
    set rule [dict get $table rules $setting $layer]
    if {![string is double -strict $text]} {
        error "$where: $setting $layer '$text' is not a length in um; its floor is [um $floor] um ($rule)"
    }
    if {$text < 0} {
        error "$where: $setting $layer $text um is negative; its floor is [um $floor] um ($rule)"
    }
    set value [units $text $where]
    if {$value < $floor} {
        error "$where: $setting $layer $text um is under its floor of [um $floor] um ($rule)"
    }
    dict set table settings $setting $layer $value
    return $table
}

proc rules::read {path {floors {}}} {
    return [parse [files::read $path] $path $floors]
}
