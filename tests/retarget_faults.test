# ==============================================================================
# retarget_faults.test : each planted target fault changes its cell
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set root    $check::root
set scratch [check::scratch retarget_faults]
set parts   {retarget tcl tech harness/pin_crossings.tcl harness/lef.tcl cells/source cells/rules}

# The [[fault]] entries of the target sign-off: list of {name patch cell
# says}. An entry with a fails names its cell there; an own-test entry runs
# the retargeter on its cell and gives the phrase that the refusal must say.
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
        set says ""
        if {[regexp -line {^command\s*=\s*"[^"]*retarget\.tcl stretch (\S+)[^"]*"} $piece -> cell]} {
            if {![regexp -line {^says\s*=\s*"([^"]+)"} $piece -> says]} {
                check::fail "fault $name runs a command but gives no says"
            }
        } elseif {![regexp -line {^fails\s*=\s*"[a-z]+:([a-z0-9_]+)} $piece -> cell]} {
            check::fail "fault $name names no cell in fails and retargets none in a command"
        }
        lappend found [list $name $patch $cell $says]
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

# Retargets one cell of a copy: {exit-code output layout}.
proc retarget_in {folder cell} {
    set out [file join $folder out]
    file delete -force [file join $out $cell.mag]
    lassign [check::run tclsh [file join $folder retarget retarget.tcl] stretch $cell -out $out] code output
    set path [file join $out $cell.mag]
    return [list $code $output [expr {[file exists $path] ? [files::read $path] : ""}]]
}

set entries [faults [file join $root signoff target.toml]]

check::case three_target_faults {
    check::expect {[llength $entries] == 3} "[llength $entries] target faults: $entries"
}

set clean [file join $scratch clean]
copy_inputs $clean ""

# A patch either changes the cell it names or, where the entry gives a
# phrase, makes the retargeter refuse that cell with it.
foreach entry $entries {
    lassign $entry name patch cell says
    check::case ${name}_changes_$cell [list apply {{name patch cell says} {
        set folder [file join $::scratch $name]
        copy_inputs $folder $patch
        lassign [retarget_in $::clean $cell] code output before
        check::expect {$code == 0} "the clean retargeter stopped on $cell: $output"
        lassign [retarget_in $folder $cell] code output after
        if {$says ne ""} {
            check::expect {$code != 0} "$patch was accepted"
            check::expect {[string first $says $output] >= 0} "the refusal does not say '$says': $output"
            check::expect {$after eq ""} "$patch left a target layout"
        } else {
            check::expect {$code == 0} "the retargeter stopped: $output"
            check::expect {$after ne $before} "$patch writes the same $cell as the clean retargeter"
        }
    }} $name $patch $cell $says]
}
