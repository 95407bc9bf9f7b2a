# ==============================================================================
# merge_lef.tcl : library LEF from the cells' own LEF files
# ==============================================================================
# Usage: tclsh magic/merge_lef.tcl OUTPUT CELL.lef ...

source [file join [file dirname [file normalize [info script]]] .. tcl files.tcl]

proc fail {message} {
    puts stderr "merge_lef: $message"
    exit 1
}

# ---- one macro from a cell's LEF --------------------------------------------
proc macro_of {path} {
    if {![file readable $path]} {
        error "no LEF $path"
    }
    set cell [file rootname [file tail $path]]
    set lines [split [string map {\r ""} [files::read $path]] \n]

    set macros [lsearch -all -regexp $lines {^\s*MACRO\s}]
    if {[llength $macros] != 1} {
        error "$path holds [llength $macros] macros, expected one"
    }
    set first [lindex $macros 0]
    set name [lindex [string trim [lindex $lines $first]] 1]
    if {$name ne $cell} {
        error "$path holds MACRO $name, expected $cell"
    }

    set last [lsearch -regexp -start $first $lines "^\\s*END\\s+$cell\\s*\$"]
    if {$last < 0} {
        error "$path has no END $cell"
    }
    if {[lsearch -regexp $lines {^\s*END\s+LIBRARY\s*$}] < $last} {
        error "$path ends without END LIBRARY"
    }
    return [join [lrange $lines $first $last] \n]
}

# ---- merge ------------------------------------------------------------------
proc merge {output inputs} {
    set seen [dict create]
    set macros {}
    foreach path $inputs {
        set cell [file rootname [file tail $path]]
        if {[dict exists $seen $cell]} {
            error "$cell is given twice"
        }
        dict set seen $cell 1
        lappend macros [macro_of $path]
    }

    # No date goes in, because the committed copy is compared with a rebuilt
    # one byte for byte.
    set library [file rootname [file tail $output]]
    set text [join [list \
        "# $library.lef : written by magic/merge_lef.tcl from the cells' Magic LEF" \
        "VERSION 5.7 ;" \
        "  NOWIREEXTENSIONATPIN ON ;" \
        "  DIVIDERCHAR \"/\" ;" \
        "  BUSBITCHARS \"\[\]\" ;" \
        "" \
        [join $macros "\n\n"] \
        "" \
        "END LIBRARY" \
        ""] \n]

    file mkdir [file dirname $output]
    set channel [open $output.part w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
}

if {$argc < 2} {
    fail "usage: tclsh magic/merge_lef.tcl OUTPUT CELL.lef ..."
}
if {[catch {merge [lindex $argv 0] [lrange $argv 1 end]} message]} {
    fail $message
}
