# ==============================================================================
# liberty.tcl : reads cells and tables from a Liberty file
# ==============================================================================
# A group is a dict: type, name, attributes (key -> value), groups (list).

source [file join [file dirname [file normalize [info script]]] .. tcl files.tcl]

namespace eval liberty {}

# Text of one cell group, found without parsing the whole library.
proc liberty::cell_text {text cell} {
    set pattern "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $pattern $text found]} {
        error "liberty: no cell $cell"
    }
    set start [lindex $found 0]
    set depth 0
    set length [string length $text]
    for {set at [lindex $found 1]} {$at < $length} {incr at} {
        set char [string index $text $at]
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text $start $at]
            }
        }
    }
    error "liberty: cell $cell is cut off"
}

proc liberty::cell {path cell} {
    set groups [parse [cell_text [files::read $path] $cell]]
    if {[llength $groups] != 1} {
        error "liberty: cell $cell did not parse as one group"
    }
    return [lindex $groups 0]
}

# ---- parsing ----------------------------------------------------------------
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set found {}
    set pattern {"[^"]*"|[A-Za-z0-9_.+\-!&|^*\[\]']+|[(){};:,]}
    foreach token [regexp -all -inline $pattern $text] {
        lappend found $token
    }
    return $found
}

proc liberty::parse {text} {
    set tokens [tokens $text]
    set at 0
    set groups {}
    while {$at < [llength $tokens]} {
        lappend groups [group $tokens at]
    }
    return $groups
}

proc liberty::unquote {token} {
    return [string trim $token \"]
}

# Reads "type (args) { body }" from tokens at index variable atName.
proc liberty::group {tokens atName} {
    upvar 1 $atName at
    set type [lindex $tokens $at]
    incr at
    set arguments [arguments $tokens at]
    if {[lindex $tokens $at] ne "\{"} {
        error "liberty: group $type has no body near token $at"
    }
    incr at
    set attributes [dict create]
    set groups {}
    while {1} {
        if {$at >= [llength $tokens]} {
            error "liberty: group $type is cut off"
        }
        set token [lindex $tokens $at]
        if {$token eq "\}"} {
            incr at
            break
        }
        set next [lindex $tokens [expr {$at + 1}]]
        if {$next eq ":"} {
            set value [unquote [lindex $tokens [expr {$at + 2}]]]
            if {[lindex $tokens [expr {$at + 3}]] ne ";"} {
                error "liberty: attribute $token is not ended by ;"
            }
            dict set attributes $token $value
            incr at 4
        } elseif {$next eq "("} {
            set start $at
            incr at
            set values [arguments $tokens at]
            if {[lindex $tokens $at] eq "\{"} {
                set at $start
                lappend groups [group $tokens at]
            } elseif {[lindex $tokens $at] eq ";"} {
                dict set attributes $token $values
                incr at
            } else {
                error "liberty: $token ( ... ) is followed by [lindex $tokens $at]"
            }
        } else {
            error "liberty: unexpected token $token in group $type"
        }
    }
    return [dict create type $type name [lindex $arguments 0] attributes $attributes groups $groups]
}

# Reads "( a, b, ... )" and returns the unquoted arguments.
proc liberty::arguments {tokens atName} {
    upvar 1 $atName at
    if {[lindex $tokens $at] ne "("} {
        error "liberty: expected ( near token $at"
    }
    incr at
    set values {}
    while {[lindex $tokens $at] ne ")"} {
        if {$at >= [llength $tokens]} {
            error "liberty: arguments are cut off"
        }
        set token [lindex $tokens $at]
        if {$token ne ","} {
            lappend values [unquote $token]
        }
        incr at
    }
    incr at
    return $values
}

# The one library group of a whole file.
proc liberty::library {path} {
    set groups [parse [files::read $path]]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "liberty: $path does not hold exactly one library group"
    }
    return [lindex $groups 0]
}

# ---- queries ----------------------------------------------------------------
proc liberty::attribute {group key} {
    set attributes [dict get $group attributes]
    if {![dict exists $attributes $key]} {
        error "liberty: [dict get $group type] [dict get $group name] has no $key"
    }
    return [dict get $attributes $key]
}

proc liberty::children {group type {name *}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $name [dict get $child name]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::child {group type name} {
    set found [children $group $type $name]
    if {[llength $found] != 1} {
        error "liberty: [dict get $group type] [dict get $group name] has [llength $found] $type groups named $name"
    }
    return [lindex $found 0]
}

# Table values as a list of rows of numbers.
proc liberty::rows {table} {
    set rows {}
    foreach row [attribute $table values] {
        lappend rows [lmap value [split $row ,] {string trim $value}]
    }
    return $rows
}

proc liberty::pin {cell name} {
    set found [children $cell pin $name]
    if {[llength $found] != 1} {
        error "liberty: cell [dict get $cell name] has [llength $found] pins named $name"
    }
    return [lindex $found 0]
}

# The timing or internal_power group of a pin for a related pin and when condition.
proc liberty::arc {pin kind related {when ""}} {
    set found {}
    foreach group [children $pin $kind] {
        set attributes [dict get $group attributes]
        if {![dict exists $attributes related_pin] || [dict get $attributes related_pin] ne $related} continue
        set condition [expr {[dict exists $attributes when] ? [dict get $attributes when] : ""}]
        if {$condition eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        error "liberty: pin [dict get $pin name] has [llength $found] $kind groups from $related when \"$when\""
    }
    return [lindex $found 0]
}

# Every timing or internal_power group of a pin from the related pin that
# holds the named table, whatever its when condition.
proc liberty::arcs_with {pin kind related table} {
    set found {}
    foreach group [children $pin $kind] {
        set attributes [dict get $group attributes]
        if {![dict exists $attributes related_pin] || [dict get $attributes related_pin] ne $related} continue
        if {[llength [children $group $table]]} {
            lappend found $group
        }
    }
    return $found
}

# The one such group. A table held under two conditions is refused, because
# a single point would then be a choice.
proc liberty::arc_with {pin kind related table} {
    set found [arcs_with $pin $kind $related $table]
    if {[llength $found] != 1} {
        error "liberty: pin [dict get $pin name] has [llength $found] $kind groups from $related with a $table table"
    }
    return [lindex $found 0]
}

# Indices of a library's table template, for tables that give none of their own.
proc liberty::template {text name} {
    set pattern "(lu_table_template|power_lut_template)\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{\[^\}\]*\\\}"
    if {![regexp $pattern $text found]} {
        error "liberty: no table template $name"
    }
    set group [lindex [parse $found] 0]
    return [dict get $group attributes]
}

# Value of a table at a point of its two indices.
proc liberty::value {arc table index1 index2 {templates {}}} {
    set found [children $arc $table]
    if {[llength $found] != 1} {
        error "liberty: [llength $found] $table tables in the arc"
    }
    set group [lindex $found 0]
    set attributes [dict get $group attributes]
    if {![dict exists $attributes index_1] && [dict exists $templates [dict get $group name]]} {
        set group [dict merge $group [dict create attributes [dict merge [dict get $templates [dict get $group name]] $attributes]]]
    }
    set rows [split [join [attribute $group index_1]] ", "]
    set columns [split [join [attribute $group index_2]] ", "]
    set rows [lsearch -all -inline -not -exact $rows ""]
    set columns [lsearch -all -inline -not -exact $columns ""]
    set values {}
    foreach line [attribute $group values] {
        foreach number [split $line ", "] {
            if {$number ne ""} {
                lappend values $number
            }
        }
    }
    if {[llength $values] != [llength $rows] * [llength $columns]} {
        error "liberty: $table holds [llength $values] values for [llength $rows] by [llength $columns]"
    }

    # Bilinear between the grid points around the wanted one
    lassign [bracket $rows $index1] row0 row1 rowShare
    lassign [bracket $columns $index2] column0 column1 columnShare
    set count [llength $columns]
    set value 0.0
    foreach row [list $row0 $row1] rowWeight [list [expr {1 - $rowShare}] $rowShare] {
        foreach column [list $column0 $column1] columnWeight [list [expr {1 - $columnShare}] $columnShare] {
            set entry [lindex $values [expr {$row * $count + $column}]]
            set value [expr {$value + $rowWeight * $columnWeight * $entry}]
        }
    }
    return $value
}

# Grid points around a value and its share of the way between them.
# A value within 0.1% of a grid point takes that point alone.
proc liberty::bracket {axis wanted} {
    set last [expr {[llength $axis] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        if {abs([lindex $axis $index] - $wanted) <= 1e-3 * abs($wanted)} {
            return [list $index $index 0.0]
        }
    }
    for {set index 0} {$index < $last} {incr index} {
        set low [lindex $axis $index]
        set high [lindex $axis [expr {$index + 1}]]
        if {$wanted > $low && $wanted < $high} {
            return [list $index [expr {$index + 1}] [expr {($wanted - $low) / ($high - $low)}]]
        }
    }
    error "liberty: $wanted lies outside the index {$axis}"
}
