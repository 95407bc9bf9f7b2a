# ==============================================================================
# faults.test : planted faults as make report shows them
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set root    $check::root
set scratch [check::scratch faults]
cd $root

# ==============================================================================
# Patched copies
# ==============================================================================
# name           patch                  cell
set copies {
    clean        {}                     {}
    licon8       licon8.patch           fu_inv_1
    li5          li5.patch              fu_th22_1
    li3          li3.patch              fu_th22_1
    difftap8     difftap8.patch         fu_inv_1
    ntap_removed ntap_removed.patch     fu_tap
    input_erased input_erased.patch     fu_th22_1
}

# The copy leaves out build/, so make views draws every cell again from the
# patched layout and no view of the main tree is read by mistake.
proc project_copy {name patch} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach entry [glob -nocomplain -tails -directory $::root * .*] {
        if {$entry in {. .. .git build}} continue
        file copy [file join $::root $entry] $folder
    }
    if {$patch ne ""} {
        lassign [check::run patch -p1 --batch --forward -s -d $folder \
            -i [file join $::root tests faults $patch]] code output
        if {$code != 0} {
            return -code error "$patch does not apply: $output"
        }
    }
    return $folder
}

# ==============================================================================
# Reports, two copies at a time
# ==============================================================================
# Each copy gets one core for its views and one for its signoff run, so two
# copies together stay within two cores.
set parallel 2
set waiting  {}
set running  0

proc launch {} {
    while {$::running < $::parallel && [llength $::waiting] > 0} {
        set ::waiting [lassign $::waiting name]
        set folder [file join $::scratch $name]
        set channel [open [list | make -C $folder --no-print-directory views report \
            NPROC=1 REPORT_JOBS=1 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $name $channel]
        incr ::running
    }
    if {$::running == 0} {
        set ::finished 1
    }
}

proc collect {name channel} {
    if {[gets $channel line] >= 0} {
        append ::output($name) $line\n
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : 1}]
    }
    set ::status($name) $code
    incr ::running -1
    launch
}

foreach {name patch cell} $copies {
    set output($name) ""
    if {[catch {project_copy $name $patch} message]} {
        set status($name) -1
        set output($name) $message
    } else {
        lappend waiting $name
    }
}
launch
if {$running > 0} {
    vwait finished
}

# ==============================================================================
# Reading the table
# ==============================================================================
# Columns are parted by two or more spaces, so an LVS text of several words
# stays whole. Extra fields on a row are joined into the last column.
proc fields {line} {
    regexp -all -inline {\S+(?: \S+)*} $line
}

proc report_row {text cell} {
    set lines [split $text \n]
    set header [lsearch -inline -regexp $lines {^\s*cell\s{2,}DRC default}]
    if {$header eq ""} {
        return -code error "no table header in the report"
    }
    set names [fields $header]
    foreach line $lines {
        set values [fields $line]
        if {[lindex $values 0] ne $cell} continue
        set last [expr {[llength $names] - 1}]
        if {[llength $values] < [llength $names]} {
            return -code error "the row of $cell has too few columns: $line"
        }
        set values [lreplace $values $last end [join [lrange $values $last end] " "]]
        set row [dict create]
        foreach column $names value $values {
            dict set row $column $value
        }
        return $row
    }
    return -code error "no row for $cell in the report"
}

# The indented lines under "CELL still breaks:" up to the next unindented one.
proc still_breaks {text cell} {
    if {![regexp "(?n)^\\s*$cell still breaks:\\s*\n((?:\[ \t\]{3,}\\S.*\n?)*)" $text -> block]} {
        return -code error "no \"$cell still breaks\" block"
    }
    return $block
}

proc count_of {row column} {
    if {![dict exists $row $column]} {
        return -code error "no $column column"
    }
    set value [dict get $row $column]
    if {![string is integer -strict $value]} {
        return -code error "$column is \"$value\", not a count"
    }
    return $value
}

proc result {name} {
    set text $::output($name)
    if {$::status($name) == -1} {
        return -code error $text
    }
    return [list $::status($name) $text]
}

proc expect_drc_fault {name cell rule} {
    lassign [result $name] code text
    check::expect {$code != 0} "make report exited 0 on the patched copy"
    set row [report_row $text $cell]
    set full [count_of $row {DRC full}]
    check::expect {$full > 0} "DRC full of $cell is 0"
    set block [still_breaks $text $cell]
    set pattern "(^|\[^\\w.\])[string map {. \\.} $rule](\[^\\w.\]|$)"
    check::expect {[regexp -line $pattern $block]} "$rule is not named under $cell: $block"
    check::expect {[regexp -line "^FAIL\\s.*\\m$cell\\M" $text]} "no FAIL line naming $cell"
}

# ==============================================================================
# Cases
# ==============================================================================
check::case clean_copy_passes {
    lassign [result clean] code text
    check::expect {$code == 0} "exit $code: [string range $text end-400 end]"
    check::expect {[regexp -line {^PASS$} $text]} "no PASS line: [string range $text end-400 end]"
    foreach cell {fu_inv_1 fu_tap fu_fill fu_th22_1} {
        set row [report_row $text $cell]
        check::expect {[count_of $row {DRC default}] == 0} "$cell has default-style errors"
        check::expect {[count_of $row {DRC full}] == 0} "$cell has full-rule errors"
        check::expect {[dict get $row LVS] eq "match"} "$cell LVS is [dict get $row LVS]"
    }
}

check::case licon8_in_drc_full {
    expect_drc_fault licon8 fu_inv_1 licon.8a
}

check::case li5_in_drc_full {
    expect_drc_fault li5 fu_th22_1 li.5
}

check::case li3_in_drc_full {
    expect_drc_fault li3 fu_th22_1 li.3
}

check::case difftap8_in_drc_full {
    expect_drc_fault difftap8 fu_inv_1 diff/tap.8
}

check::case ntap_removed_in_drc_full_only {
    expect_drc_fault ntap_removed fu_tap nwell.4
    set row [report_row [lindex [result ntap_removed] 1] fu_tap]
    check::expect {[count_of $row {DRC default}] == 0} "the default style counts errors in fu_tap"
}

check::case input_erased_lvs_open {
    lassign [result input_erased] code text
    check::expect {$code != 0} "make report exited 0 on the patched copy"
    set row [report_row $text fu_th22_1]
    check::expect {[count_of $row {DRC default}] == 0} "the erased pad has default-style errors"
    check::expect {[count_of $row {DRC full}] == 0} "the erased pad has full-rule errors"
    set lvs [dict get $row LVS]
    check::expect {[regexp {\mopen\M} $lvs]} "LVS of fu_th22_1 is \"$lvs\", not an open"
    check::expect {[regexp -line {^FAIL\s.*\mfu_th22_1\M} $text]} "no FAIL line naming fu_th22_1"
}
