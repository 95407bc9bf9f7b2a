# ==============================================================================
# liberty_reader.tcl : reads Liberty groups into Tcl dicts
# ==============================================================================
# A group is a dict: kind, names, attributes (name to value) and groups (list).

namespace eval reader {}

proc reader::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t\r]*\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

proc reader::unquote {token} {
    return [expr {[string index $token 0] eq "\"" ? [string range $token 1 end-1] : $token}]
}

proc reader::read_file {path} {
    if {![file readable $path]} {
        error "Liberty $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tokens [reader::tokens $text]
    set at 0
    set group [reader::body $tokens at $path]
    if {$at != [llength $tokens]} {
        error "$path: text after the last group"
    }
    set libraries [reader::children $group library]
    if {[llength $libraries] != 1} {
        error "$path does not hold exactly one library group"
    }
    return [lindex $libraries 0]
}

# Reads statements up to a closing brace or the end of the tokens.
proc reader::body {tokens atName path} {
    upvar 1 $atName at
    set group [dict create kind "" names {} attributes {} groups {}]
    while {$at < [llength $tokens]} {
        set word [lindex $tokens $at]
        if {$word eq "\}"} {
            return $group
        }
        if {$word eq ";"} {
            incr at
            continue
        }
        set next [lindex $tokens [expr {$at + 1}]]
        if {$next eq ":"} {
            set value {}
            set at [expr {$at + 2}]
            while {$at < [llength $tokens] && [lindex $tokens $at] ni {";" "\}"}} {
                lappend value [reader::unquote [lindex $tokens $at]]
                incr at
            }
            dict set group attributes $word [join $value " "]
        } elseif {$next eq "("} {
            set end [lsearch -exact -start $at $tokens ")"]
            if {$end < 0} {
                error "$path: unclosed ( after $word"
            }
            set names {}
            foreach token [lrange $tokens [expr {$at + 2}] [expr {$end - 1}]] {
                if {$token ne ","} {
                    lappend names [reader::unquote $token]
                }
            }
            set at [expr {$end + 1}]
            if {[lindex $tokens $at] eq "\{"} {
                incr at
                set child [reader::body $tokens at $path]
                if {[lindex $tokens $at] ne "\}"} {
                    error "$path: group $word ([join $names]) is not closed"
                }
                incr at
                dict set child kind $word
                dict set child names $names
                dict lappend group groups $child
            } else {
                dict set group attributes $word $names
            }
        } else {
            error "$path: unexpected '$word'"
        }
    }
    return $group
}

proc reader::children {group kind} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind} {
            lappend found $child
        }
    }
    return $found
}

proc reader::child {group kind name} {
    foreach child [reader::children $group $kind] {
        if {[lindex [dict get $child names] 0] eq $name} {
            return $child
        }
    }
    error "no $kind $name found"
}

proc reader::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "no attribute $name in [dict get $group kind] [dict get $group names]"
    }
    return [dict get $group attributes $name]
}

# Table values as a list of rows of numbers.
proc reader::values {table} {
    set rows {}
    foreach row [reader::attribute $table values] {
        lappend rows [lmap value [split $row ,] {string trim $value}]
    }
    return $rows
}
