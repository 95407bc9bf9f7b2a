# ==============================================================================
# retarget_faults.test : each planted target fault changes its cell
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set root    $check::root
set scratch [check::scratch retarget_faults]
set parts   {retarget tcl tech harness/pin_crossings.tcl harness/lef.tcl cells/source cells/rules}

# The [[fault]] entries of the target sign-off: list of {name patch cell}.
proc faults {path} {
    set found {}
    set text [files::read $path]
    set pieces [split [string map [list {[[fault]]} \u0001] $text] \u0001]
    foreach piece [lrange $pieces 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $piece -> name]} {
            check::fail "a target fault has no name"
        }
        if {![regexp -line {^patch\s*=\s*"([^"]+)"} $piece -> patch]} {
            check::fail "fault $name has no patch"
        }
        if {![regexp -line {^fails\s*=\s*"[a-z]+:([a-z0-9_]+)} $piece -> cell]} {
            check::fail "fault $name names no cell in fails"
        }
        lappend found [list $name $patch $cell]
    }
    return $found
}

# A copy of what the retargeter reads, with one patch applied when given.
proc copy_inputs {folder patch} {
    file delete -force $folder
    foreach part $::parts {
        file mkdir [file dirname [file join $folder $part]]
        file copy [file join $::root $part] [file join $folder $part]
    }
    if {$patch ne ""} {
        lassign [check::run patch -p1 -d $folder -i [file join $::root $patch]] code output
        check::expect {$code == 0} "$patch does not apply: $output"
    }
}

proc target_of {folder cell} {
    set out [file join $folder out]
    lassign [check::run tclsh [file join $folder retarget retarget.tcl] stretch $cell -out $out] code output
    check::expect {$code == 0} "the retargeter stopped: $output"
    return [files::read [file join $out $cell.mag]]
}

set entries [faults [file join $root signoff target.toml]]

check::case three_target_faults {
    check::expect {[llength $entries] == 3} "[llength $entries] target faults: $entries"
}

set clean [file join $scratch clean]
copy_inputs $clean ""

foreach entry $entries {
    lassign $entry name patch cell
    check::case ${name}_changes_$cell [list apply {{name patch cell} {
        set folder [file join $::scratch $name]
        copy_inputs $folder $patch
        set before [target_of $::clean $cell]
        set after [target_of $folder $cell]
        check::expect {$after ne $before} "$patch writes the same $cell as the clean retargeter"
    }} $name $patch $cell]
}
