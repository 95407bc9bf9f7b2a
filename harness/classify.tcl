# ==============================================================================
# classify.tcl : classes a netgen LVS report
# ==============================================================================
# Usage: tclsh harness/classify.tcl REPORT.out

source [file join [file dirname [file normalize [info script]]] .. tcl files.tcl]

namespace eval lvsreport {
    # Lines outside the tables that carry nothing the class depends on.
    variable passing_lines {
        {^Device classes \S+ and \S+ are equivalent\.$}
        {^Class \S+ \(\d+\): +Merged \d+ (parallel|series) devices\.$}
        {^Port matching may fail to disambiguate symmetries\.$}
        {^Circuit 1 cell \S+ and Circuit 2 cell \S+ are black boxes\.$}
        {^Warning: Equate pins: +cell \S+ is a placeholder, treated as a black box\.$}
        {^Equate pins: +cell \S+ and/or \S+ has no elements\.$}
        {^ +Flattening non-matched subcircuits .*$}
        {^ +Continuing with black-boxed subcircuits .*$}
        {^ +Networks match locally but not globally\.$}
        {^ +Probably connections are swapped\.$}
        {^ +Check the end of logfile \S+ for implicated nodes\.$}
    }
}

proc lvsreport::fail {message} {
    return -code error -errorcode LVSREPORT $message
}

# ==============================================================================
# Two-column tables
# ==============================================================================
# netgen prints circuit 1 (the layout) left and circuit 2 right of a bar at a
# fixed column. Pin names such as (drain|source) hold bars too, so rows are cut
# at that column, never at the first bar.

proc lvsreport::split_row {line width number} {
    if {[string index $line $width] ne "|"} {
        fail "line $number is not a row of its table: '[string trim $line]'"
    }
    set left  [string trim [string range $line 0 [expr {$width - 1}]]]
    set right [string trim [string range $line [expr {$width + 1}] end]]
    return [list $left $right]
}

proc lvsreport::is_ruler {line} {
    return [regexp {^-+$} [string trimright $line]]
}

proc lvsreport::circuit_names {left right number} {
    if {![regexp {^Circuit 1: (\S+)$} $left -> layout]
            || ![regexp {^Circuit 2: (\S+)$} $right -> schematic]} {
        fail "line $number does not name both circuits"
    }
    return [list $layout $schematic]
}

# A summary or pin table: header, split ruler, rows, and a closing ruler.
# Returns {names rows next}, where next is the first line after the table.
proc lvsreport::read_table {lines start} {
    set header [lindex $lines $start]
    set ruler  [lindex $lines [expr {$start + 1}]]
    if {![regexp {^(-+)\|-+\s*$} $ruler -> dashes]} {
        fail "line [expr {$start + 2}] is not the ruler of a table"
    }
    set width [string length $dashes]
    set names [circuit_names {*}[split_row $header $width [expr {$start + 1}]] [expr {$start + 1}]]

    # The pin table of a cell with unmatched nets closes without a ruler.
    set rows {}
    set index [expr {$start + 2}]
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {[is_ruler $line]} {
            incr index
            break
        }
        if {[string index $line $width] ne "|"} {
            break
        }
        lappend rows [split_row $line $width [expr {$index + 1}]]
        incr index
    }
    return [list $names $rows $index]
}

# NET or DEVICE fragments: groups of paired entries between full rulers.
# Returns {names entries next}; each entry is {layout-head layout-pins
# schematic-head schematic-pins}.
proc lvsreport::read_fragments {lines start kind} {
    set header [lindex $lines $start]
    set width [string first "|" $header]
    if {$width < 0} {
        fail "line [expr {$start + 1}] does not name both circuits"
    }
    set names [circuit_names {*}[split_row $header $width [expr {$start + 1}]] [expr {$start + 1}]]
    set head [expr {$kind eq "net" ? {^(Net: |\(no matching net\))} : {^(Instance: |\(no matching instance\))}}]

    set entries {}
    set entry {}
    set index [expr {$start + 1}]
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        if {[string trim $line] eq "" || [is_ruler $line]} {
            incr index
            continue
        }
        if {[string index $line $width] ne "|"} {
            break
        }
        lassign [split_row $line $width [expr {$index + 1}]] left right
        if {[regexp $head $left] || [regexp $head $right]} {
            if {$entry ne ""} {
                lappend entries $entry
            }
            set entry [list $left {} $right {}]
        } elseif {$entry eq ""} {
            fail "line [expr {$index + 1}] holds pins before any $kind"
        } else {
            if {$left ne ""} {
                lset entry 1 [concat [lindex $entry 1] [list $left]]
            }
            if {$right ne ""} {
                lset entry 3 [concat [lindex $entry 3] [list $right]]
            }
        }
        incr index
    }
    if {$entry ne ""} {
        lappend entries $entry
    }
    return [list $names $entries $index]
}

# ==============================================================================
# Report
# ==============================================================================
# Every comparison of a circuit pair becomes a dict. netgen compares subcells
# first and the top cell last, so the last comparison is the one that counts.

proc lvsreport::new_comparison {names} {
    return [dict create names $names summary {} pins {} nets {} devices {} \
        verdict "" properties {} pin_verdict ""]
}

proc lvsreport::parse {text} {
    variable passing_lines
    if {[string trim $text] eq ""} {
        fail "the report is empty"
    }
    set lines [split [string map {\r ""} $text] \n]

    set comparisons {}
    set unconnected {}
    set current ""
    set final ""
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        set trimmed [string trim $line]

        # ---- final result, which closes the report --------------------------
        if {[regexp {^Final result:(.*)$} $line -> rest]} {
            if {$current ne ""} {
                lappend comparisons $current
            }
            set final [lrange $lines $index end]
            lset final 0 $rest
            break
        }

        # ---- tables ---------------------------------------------------------
        if {$trimmed eq "Subcircuit summary:"} {
            lassign [read_table $lines [expr {$index + 1}]] names rows index
            if {$current ne ""} {
                lappend comparisons $current
            }
            set current [new_comparison $names]
            dict set current summary $rows
            continue
        }
        if {$trimmed eq "Subcircuit pins:"} {
            lassign [read_table $lines [expr {$index + 1}]] names rows index
            if {$current eq "" || [dict get $current names] ne $names
                    || [dict get $current pin_verdict] ne ""} {
                if {$current ne ""} {
                    lappend comparisons $current
                }
                set current [new_comparison $names]
            }
            foreach row $rows {
                foreach text $row {
                    if {![regexp {^(\S+|\(no matching pin\)|\(no pin, node is \S+\)|\(no pins\))( \*\*Mismatch\*\*)?$} $text]} {
                        fail "the pin table of [lindex $names 0] holds a row that is not understood: '$text'"
                    }
                }
            }
            dict set current pins $rows
            continue
        }
        if {[regexp {^(NET|DEVICE) mismatches: Class fragments follow} $line -> kind]} {
            set kind [string tolower $kind]
            lassign [read_fragments $lines [expr {$index + 1}] $kind] names entries index
            if {$current eq "" || [dict get $current names] ne $names} {
                fail "line $number lists ${kind} fragments outside a comparison"
            }
            dict set current ${kind}s $entries
            continue
        }

        # ---- verdict of one comparison --------------------------------------
        if {[regexp {^Netlists (do not match|match uniquely|match uniquely with property errors|match uniquely with port errors|match with \d+ symmetr(y|ies))\.$} $trimmed]} {
            if {$current eq ""} {
                fail "line $number gives a verdict outside a comparison"
            }
            dict set current verdict $trimmed
            incr index
            continue
        }
        if {[regexp {^\S+ vs\. \S+:$} $trimmed] || [regexp {^\S+ circuit1: .* circuit2: } $trimmed]} {
            if {$current eq "" || ![string match "*property errors*" [dict get $current verdict]]} {
                fail "line $number is a property error outside a comparison with property errors"
            }
            # A device pair line opens an error, and its property lines follow.
            if {[regexp {:$} $trimmed] || [llength [dict get $current properties]] == 0} {
                dict lappend current properties $trimmed
            } else {
                set properties [dict get $current properties]
                lset properties end "[lindex $properties end] $trimmed"
                dict set current properties $properties
            }
            incr index
            continue
        }
        if {[regexp {^Cell pin lists (are equivalent|for \S+ and \S+ (altered to match|do not match))\.$} $trimmed -> outcome]} {
            if {$current eq ""} {
                fail "line $number compares pins outside a comparison"
            }
            dict set current pin_verdict $outcome
            incr index
            continue
        }

        if {[regexp {^Cell (\S+) \((\d+)\) disconnected node: (\S+)$} $line -> cell file node]} {
            lappend unconnected [list $cell $file $node]
            incr index
            continue
        }

        # ---- everything else must be a known line ---------------------------
        set known [expr {$trimmed eq ""}]
        foreach pattern $passing_lines {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            fail "line $number is not understood: '$trimmed'"
        }
        incr index
    }

    if {$final eq ""} {
        fail "the report has no final result, so it is truncated"
    }
    if {[llength $comparisons] == 0} {
        fail "the report holds no comparison"
    }
    return [dict create top [lindex $comparisons end] final [read_final $final] \
        unconnected $unconnected]
}

# The lines after "Final result:". Returns {verdict TEXT properties 0|1}.
proc lvsreport::read_final {lines} {
    set result [dict create verdict "" properties 0]
    set listing 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || $trimmed eq "."} {
            continue
        }

        # Cells named under a listing are indented by one space.
        if {$listing && [regexp {^ \S+$} $line]} {
            continue
        }
        set listing 0
        if {[regexp {^(Circuits match uniquely\.|Circuits match uniquely with port errors\.|Circuits match with \d+ symmetr(y|ies)\.|Netlists do not match\.|Top level cell failed pin matching\.|Subcell\(s\) failed matching\.)$} $trimmed]
                || [regexp {^Verify: +cell .* has no elements and/or nodes\. +Not checked\.$} $trimmed]} {
            if {[dict get $result verdict] eq ""} {
                dict set result verdict $trimmed
            } else {
                dict set result verdict "[dict get $result verdict] $trimmed"
            }
        } elseif {$trimmed eq "Property errors were found."} {
            dict set result properties 1
        } elseif {$trimmed eq "Port matching may fail to disambiguate symmetries."} {
            continue
        } elseif {[regexp {^The following (cells had property errors|subcells failed to match):$} $trimmed]} {
            set listing 1
        } else {
            fail "the final result holds a line that is not understood: '$trimmed'"
        }
    }
    if {[dict get $result verdict] eq ""} {
        fail "the final result gives no verdict"
    }
    return $result
}

# ==============================================================================
# Counts
# ==============================================================================

proc lvsreport::summary_counts {comparison} {
    set counts [dict create]
    foreach row [dict get $comparison summary] {
        foreach side {layout schematic} text $row {
            if {[regexp {^Number of (devices|nets): (\d+)( \*\*Mismatch\*\*)?$} $text -> what count]} {
                dict set counts $side $what $count
            } elseif {![regexp {^(\S+ \(\d+(->\d+)?\)|\(no matching element\))( \*\*Mismatch\*\*)?$} $text]} {
                fail "the summary of [lindex [dict get $comparison names] 0] holds a row that is not understood: '$text'"
            }
        }
    }
    foreach side {layout schematic} {
        foreach what {nets devices} {
            if {![dict exists $counts $side $what]} {
                fail "the summary of [lindex [dict get $comparison names] 0] has no $side $what count"
            }
        }
    }
    return $counts
}

# netgen leaves pins that connect to nothing out of its net count, and names
# them in the report by a file number that does not say which circuit they
# are in. Its console output, which lvs.tcl keeps beside the report, gives
# both counts per circuit. A cell without devices gets no summary at all, so
# its counts come from there too.
proc lvsreport::console_counts {report cell} {
    set console [file rootname $report].stdout
    if {![file readable $console]} {
        fail "the counts of $cell need netgen's console output $console, which is missing"
    }
    set channel [open $console r]
    set lines [split [read $channel] \n]
    close $channel

    set counts [dict create]
    set side ""
    foreach line $lines {
        if {[regexp {^Contents of circuit ([12]): +Circuit: '(\S+)'$} $line -> circuit name]} {
            set side [expr {$name ne $cell ? "" : $circuit == 1 ? "layout" : "schematic"}]
            if {$side ne ""} {
                dict unset counts $side
            }
        } elseif {$side ne "" && [regexp {^Circuit \S+ contains (\d+) device instances\.$} $line -> count]} {
            dict set counts $side devices $count
        } elseif {$side ne "" && [regexp {^Circuit contains (\d+) nets(, and (\d+) disconnected pins?)?\.$} $line -> count - pins]} {
            dict set counts $side nets $count
            dict set counts $side pins [expr {$pins eq "" ? 0 : $pins}]
            set side ""
        }
    }
    foreach side {layout schematic} {
        foreach what {nets devices pins} {
            if {![dict exists $counts $side $what]} {
                fail "the console output $console has no $side $what count for $cell"
            }
        }
    }
    return $counts
}

# ==============================================================================
# Class and evidence
# ==============================================================================

proc lvsreport::pin_text {pins} {
    return [join $pins ", "]
}

proc lvsreport::evidence {comparison final loose} {
    set verdict [dict get $final verdict]
    if {[dict get $final properties]} {
        append verdict " Property errors were found."
    }
    set lines [list "netgen: $verdict"]

    # ---- device classes whose counts differ ---------------------------------
    foreach row [dict get $comparison summary] {
        lassign $row left right
        if {[string match "Number of *" $left]} {
            continue
        }
        if {[string first "**Mismatch**" $left$right] >= 0 || [string match "*(no matching*" $left$right]} {
            regsub { \*\*Mismatch\*\*} $left "" left
            regsub { \*\*Mismatch\*\*} $right "" right
            lappend lines "devices: layout $left, schematic $right"
        }
    }

    # ---- nets that split, merged or differ ----------------------------------
    foreach entry [dict get $comparison nets] {
        lassign $entry layout layout_pins schematic schematic_pins
        regsub {^Net: } $layout "" layout
        regsub {^Net: } $schematic "" schematic
        if {[string match "(no matching*" $schematic]} {
            lappend lines "net $layout in the layout only"
        } elseif {[string match "(no matching*" $layout]} {
            lappend lines "net $schematic in the schematic only"
        } else {
            lappend lines "net $layout against $schematic"
        }
        if {[llength $layout_pins] > 0} {
            lappend lines "    layout:    [pin_text $layout_pins]"
        }
        if {[llength $schematic_pins] > 0} {
            lappend lines "    schematic: [pin_text $schematic_pins]"
        }
    }

    # ---- devices without a partner ------------------------------------------
    foreach entry [dict get $comparison devices] {
        lassign $entry layout - schematic -
        regsub {^Instance: } $layout "" layout
        regsub {^Instance: } $schematic "" schematic
        if {[string match "(no matching*" $schematic]} {
            lappend lines "device $layout in the layout only"
        } elseif {[string match "(no matching*" $layout]} {
            lappend lines "device $schematic in the schematic only"
        }
    }

    foreach node $loose {
        lappend lines "pin $node connects to nothing"
    }
    foreach property [dict get $comparison properties] {
        lappend lines "property: $property"
    }
    foreach row [bad_pins $comparison] {
        lappend lines "pin: layout [lindex $row 0], schematic [lindex $row 1]"
    }
    return $lines
}

# Pin rows that do not pair one name with the same name. netgen calls the pin
# lists of a cell without devices equivalent even when a pin is missing.
proc lvsreport::bad_pins {comparison} {
    set bad {}
    foreach row [dict get $comparison pins] {
        lassign $row left right
        if {$left eq "(no pins)" && $right eq "(no pins)"} {
            continue
        }
        if {$left ne $right || [string match "(*" $left]} {
            lappend bad $row
        }
    }
    return $bad
}

# Returns a dict: cell, class, counts, evidence.
proc lvsreport::classify {report} {
    if {![file readable $report]} {
        fail "cannot read the report $report"
    }
    set text [files::read $report]

    set parsed [parse $text]
    set top   [dict get $parsed top]
    set final [dict get $parsed final]
    set cell  [lindex [dict get $top names] 0]
    set verdict [dict get $final verdict]

    # Net counts include the pins that connect to nothing.
    set loose [lmap item [dict get $parsed unconnected] {
        if {[lindex $item 0] ni [dict get $top names]} continue
        lindex $item 2
    }]
    set summary [expr {[llength [dict get $top summary]] > 0}]
    set unchecked [string match "Verify:*Not checked." $verdict]
    if {!$summary && !$unchecked} {
        fail "the report has no summary for $cell, and netgen did not skip it as empty"
    }
    if {$summary && [llength $loose] == 0} {
        set counts [summary_counts $top]
    } else {
        set console [console_counts $report $cell]
        if {[dict get $console layout pins] + [dict get $console schematic pins] != [llength $loose]} {
            fail "the console output names [expr {[dict get $console layout pins] + [dict get $console schematic pins]}] unconnected pins of $cell, and the report [llength $loose]"
        }
        set counts [expr {$summary ? [summary_counts $top] : $console}]
        foreach side {layout schematic} {
            dict set counts $side nets [expr {[dict get $counts $side nets] + [dict get $console $side pins]}]
        }
    }

    set layout_nets       [dict get $counts layout nets]
    set schematic_nets    [dict get $counts schematic nets]
    set layout_devices    [dict get $counts layout devices]
    set schematic_devices [dict get $counts schematic devices]

    # A unique match must be unique in the top comparison too.
    set unique [expr {$verdict eq "Circuits match uniquely." && ![dict get $final properties]}]
    if {$unique && [dict get $top verdict] ne "Netlists match uniquely."} {
        fail "the final result says the circuits match, but the comparison of $cell says '[dict get $top verdict]'"
    }
    set devices_agree [expr {$layout_devices == $schematic_devices}]
    set pins_agree [expr {[llength [bad_pins $top]] == 0}]

    if {$layout_nets > $schematic_nets} {
        set class open
    } elseif {$layout_nets < $schematic_nets} {
        set class short
    } elseif {$devices_agree && $pins_agree && ($unique || ($unchecked && $layout_devices == 0))} {
        set class match
    } else {
        set class "device mismatch"
    }

    # Every pin of a cell without devices connects to nothing, so those go unlisted.
    set evidence [expr {$class eq "match" ? {} : [evidence $top $final [expr {$summary ? $loose : {}}]]}]
    return [dict create cell $cell class $class evidence $evidence \
        layout_nets $layout_nets layout_devices $layout_devices \
        schematic_nets $schematic_nets schematic_devices $schematic_devices]
}

proc lvsreport::format_result {result} {
    dict with result {
        set line "$cell: $class (layout $layout_nets nets, $layout_devices devices;"
        append line " schematic $schematic_nets nets, $schematic_devices devices)"
    }
    foreach item [dict get $result evidence] {
        append line "\n    $item"
    }
    return $line
}

# ==============================================================================
# Command line
# ==============================================================================

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh harness/classify.tcl REPORT.out"
        exit 2
    }
    if {[catch {lvsreport::classify [lindex $argv 0]} result]} {
        puts stderr "classify: [lindex $argv 0]: $result"
        exit 1
    }
    puts [lvsreport::format_result $result]
    exit 0
}
