# ==============================================================================
# classify.test : LVS classifier and the LVS run of one cell
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set root     $check::root
set cases    [file join $root tests cases lvs]
set scratch  [check::scratch classify]
set classify [file join $root harness classify.tcl]
set lvs      [file join $root harness lvs.tcl]
set pdk      [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk sky130A libs.tech magic sky130A.magicrc]
cd $root

proc classify {report} {
    check::run tclsh $::classify $report
}

# The first line of a classed report, and its evidence below it.
proc expect_class {report class counts} {
    lassign [classify $report] code output
    check::expect {$code == 0} "not classed: $output"
    lassign $counts layout_nets layout_devices schematic_nets schematic_devices
    set line "$class (layout $layout_nets nets, $layout_devices devices;"
    append line " schematic $schematic_nets nets, $schematic_devices devices)"
    set first [lindex [split $output \n] 0]
    check::expect {[string match "*: $line" $first]} "got '$first', expected '$line'"
    return $output
}

proc expect_refused {report pattern} {
    lassign [classify $report] code output
    check::expect {$code != 0} "classed: $output"
    check::expect {[regexp -- $pattern $output]} "no message like '$pattern' in: $output"
}

# A copy of a case report in the scratch folder, with its text edited.
proc edited_case {name from edits {console ""}} {
    set report [file join $::scratch reports $name.out]
    set text [files::read [file join $::cases $from.out]]
    files::write $report [string map $edits $text]
    if {$console ne ""} {
        file copy -force [file join $::cases $console.stdout] [file join $::scratch reports $name.stdout]
    }
    return $report
}

# ==============================================================================
# Classes of the case reports
# ==============================================================================
# Counts are layout nets, layout devices, schematic nets, schematic devices.
# Net counts include pins that connect to nothing.

set table {
    inv_match         match              {6 2 6 2}
    th22_match        match              {12 12 12 12}
    tap_match         match              {2 0 2 0}
    fill_match        match              {4 0 4 0}
    pair_match        match              {8 2 8 2}
    th22_open_a       open               {13 12 12 12}
    inv_open_a        open               {7 2 6 2}
    pair_open         open               {9 2 8 2}
    pair_inv_open     open               {9 2 8 2}
    th22_short_ab     short              {11 10 12 12}
    inv_short_y       short              {5 2 6 2}
    fill_vpb_on_rail  short              {3 0 4 0}
    tap_pin_misspelt  {device mismatch}  {2 0 2 0}
    th22_lvt          {device mismatch}  {12 12 12 12}
    th22_drop_mn3     {device mismatch}  {12 11 12 12}
    inv_narrow        {device mismatch}  {6 2 6 2}
    inv_cdl_empty     {device mismatch}  {6 2 6 0}
}

foreach {name class counts} $table {
    check::case class_$name [list expect_class [file join $cases $name.out] $class $counts]
}

# ---- evidence ---------------------------------------------------------------
check::case evidence_open_names_split_net {
    set output [expect_class [file join $cases th22_open_a.out] open {13 12 12 12}]
    check::expect {[string match "*net A against A*" $output]} "no pin list of net A"
    check::expect {[string match "*net a_37_199# in the layout only*" $output]} "no split-off net"
}

check::case evidence_open_names_loose_pin {
    set output [expect_class [file join $cases inv_open_a.out] open {7 2 6 2}]
    check::expect {[string match "*pin A connects to nothing*" $output]} "no loose pin A"
}

check::case evidence_short_names_lost_net {
    set output [expect_class [file join $cases th22_short_ab.out] short {11 10 12 12}]
    check::expect {[string match "*net ZN in the schematic only*" $output]} "no unmatched net"
}

check::case evidence_device_type {
    set output [expect_class [file join $cases th22_lvt.out] "device mismatch" {12 12 12 12}]
    check::expect {[string match "*sky130_fd_pr__nfet_01v8_lvt (1), schematic (no matching element)*" $output]} \
        "no unmatched device class"
}

check::case evidence_property_error {
    set output [expect_class [file join $cases inv_narrow.out] "device mismatch" {6 2 6 2}]
    check::expect {[string match "*Property errors were found.*" $output]} "no property verdict"
    check::expect {[regexp {property: .* W circuit1: 0\.6 +circuit2: 0\.65} $output]} "no width error"
}

# netgen calls these pin lists equivalent.
check::case evidence_misspelt_pin_on_empty_cell {
    set output [expect_class [file join $cases tap_pin_misspelt.out] "device mismatch" {2 0 2 0}]
    check::expect {[string match "*pin: layout VPRW, schematic (no matching pin)*" $output]} "no unmatched VPRW"
}

check::case evidence_missing_pin_on_empty_cell {
    set output [expect_class [file join $cases fill_vpb_on_rail.out] short {3 0 4 0}]
    check::expect {[string match "*pin: layout (no matching pin), schematic VPWR*" $output]} "no unmatched VPWR"
}

# The subcells are compared first and match, so only the top cell's counts
# show the open.
check::case hierarchy_top_cell_counts {
    set report [file join $cases pair_open.out]
    set summaries [regexp -all -line {^Subcircuit summary:$} [files::read $report]]
    check::expect {$summaries == 3} "$summaries summaries, expected fu_th22_1, fu_inv_1 and fu_pair"
    set output [expect_class $report open {9 2 8 2}]
    check::expect {[string match "fu_pair: *" $output]} "not the top cell: $output"
    check::expect {[string match "*net gate0/A in the layout only*" $output]} "no split-off net"
}

check::case match_prints_no_evidence {
    set output [expect_class [file join $cases th22_match.out] match {12 12 12 12}]
    check::expect {[llength [split $output \n]] == 1} "evidence printed: $output"
}

# ==============================================================================
# Reports that cannot be classed
# ==============================================================================

check::case refuses_truncated {
    expect_refused [file join $cases truncated.out] {no final result}
}

check::case refuses_garbled {
    expect_refused [file join $cases garbled.out] {not the ruler of a table}
}

check::case refuses_empty {
    set report [file join $scratch reports empty.out]
    files::write $report ""
    expect_refused $report {empty}
}

check::case refuses_missing {
    expect_refused [file join $scratch reports none.out] {cannot read}
}

check::case refuses_no_arguments {
    lassign [check::run tclsh $classify] code output
    check::expect {$code != 0} "accepted no arguments"
    check::expect {[string match "*usage*" $output]} "no usage: $output"
}

check::case refuses_missing_net_count {
    set report [edited_case no_nets th22_match {"Number of nets: 12 " "Number of n3ts: 12 "}]
    expect_refused $report {not understood: 'Number of n3ts: 12'}
}

check::case refuses_summary_without_counts {
    set text [files::read [file join $cases th22_match.out]]
    regsub -all -line {^Number of (nets|devices):.*\n} $text "" text
    set report [file join $scratch reports no_counts.out]
    files::write $report $text
    expect_refused $report {no layout (nets|devices) count}
}

check::case refuses_unknown_line {
    set report [edited_case unknown_line th22_open_a {"Netlists do not match." "Netlists do not match.\nSomething unexpected."}]
    expect_refused $report {line \d+ is not understood: 'Something unexpected.'}
}

check::case refuses_unknown_verdict {
    set report [edited_case unknown_verdict th22_match {"Final result: Circuits match uniquely." "Final result: Circuits look alike."}]
    expect_refused $report {final result holds a line that is not understood}
}

check::case refuses_final_without_verdict {
    set report [edited_case no_verdict th22_match {"Final result: Circuits match uniquely." "Final result:"}]
    expect_refused $report {gives no verdict}
}

check::case refuses_contradiction {
    set report [edited_case contradiction th22_open_a {"Final result: Netlists do not match." "Final result: Circuits match uniquely."}]
    expect_refused $report {final result says the circuits match}
}

# Counts of a cell without devices and of loose pins come from the console.
check::case refuses_empty_cell_without_console {
    expect_refused [edited_case tap_alone tap_match {}] {console output .*tap_alone.stdout, which is missing}
}

check::case refuses_loose_pin_without_console {
    expect_refused [edited_case inv_open_alone inv_open_a {}] {console output .*inv_open_alone.stdout, which is missing}
}

check::case refuses_console_of_other_run {
    set report [edited_case tap_with_fill tap_match {} fill_match]
    expect_refused $report {has no layout nets count for fu_tap}
}

check::case refuses_console_with_other_pins {
    set report [edited_case inv_open_other inv_open_a {} inv_match]
    expect_refused $report {names 0 unconnected pins of fu_inv_1, and the report 1}
}

# ==============================================================================
# lvs.tcl
# ==============================================================================

proc write_gds {name cell {patch ""}} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder layouts]
    file copy -force [file join $::root cells source $cell.mag] [file join $folder layouts]
    if {$patch ne ""} {
        exec patch --quiet --batch -i [file join $::cases $patch.patch] [file join $folder layouts $cell.mag]
    }
    lassign [check::run env CELL=$cell LIBRARY=source LAYOUTS=[file join $folder layouts] \
        BUILD=[file join $folder build] \
        magic -dnull -noconsole -rcfile $::magicrc magic/views.tcl < /dev/null] code output
    if {$code != 0} {
        check::fail "views.tcl failed on $name: $output"
    }
    return [file join $folder build gds $cell.gds]
}

proc run_lvs {args} {
    check::run tclsh $::lvs {*}$args
}

check::case lvs_clean_cell_matches {
    set gds [write_gds clean fu_inv_1]
    set out [file join $scratch clean lvs]
    lassign [run_lvs -cell fu_inv_1 -gds $gds -out $out] code output
    check::expect {$code == 0} "exit $code: $output"
    check::expect {[string match "fu_inv_1: match (layout 6 nets, 2 devices;*" $output]} "got: $output"
    check::expect {[file exists [file join $out fu_inv_1.out]]} "no report"
}

check::case lvs_cell_without_devices_matches {
    set gds [write_gds tap fu_tap]
    lassign [run_lvs -cell fu_tap -gds $gds -out [file join $scratch tap lvs]] code output
    check::expect {$code == 0} "exit $code: $output"
    check::expect {[string match "fu_tap: match*" $output]} "got: $output"
}

check::case lvs_short_fails {
    set gds [write_gds short fu_inv_1 inv_short_y]
    lassign [run_lvs -cell fu_inv_1 -gds $gds -out [file join $scratch short lvs]] code output
    check::expect {$code == 1} "exit $code: $output"
    check::expect {[string match "fu_inv_1: short*" $output]} "got: $output"
}

check::case lvs_missing_gds {
    set out [file join $scratch missing lvs]
    files::write [file join $out fu_inv_1.out] "stale report\n"
    lassign [run_lvs -cell fu_inv_1 -gds [file join $scratch missing none.gds] -out $out] code output
    check::expect {$code == 2} "exit $code: $output"
    check::expect {[string match "*no GDS*none.gds*" $output]} "got: $output"
    check::expect {![file exists [file join $out fu_inv_1.out]]} "the stale report was left behind"
}

check::case lvs_gds_without_the_cell {
    set gds [write_gds other fu_inv_1]
    lassign [run_lvs -cell fu_tap -gds $gds -out [file join $scratch other lvs]] code output
    check::expect {$code == 2} "exit $code: $output"
    check::expect {[string match "*holds no cell fu_tap*" $output]} "got: $output"
}

check::case lvs_missing_cdl {
    set gds [write_gds nocdl fu_inv_1]
    lassign [run_lvs -cell fu_inv_1 -gds $gds -out [file join $scratch nocdl lvs] \
        -cdl [file join $scratch nocdl none.cdl]] code output
    check::expect {$code == 2} "exit $code: $output"
    check::expect {[string match "*no CDL*" $output]} "got: $output"
}

# netgen cannot tell the file type of a netlist without a leading comment.
check::case lvs_unreadable_cdl {
    set gds [write_gds badcdl fu_inv_1]
    set cdl [file join $scratch badcdl fu_inv_1.cdl]
    set text [files::read [file join $root cells cdl fu_inv_1.cdl]]
    regsub -all -line {^\*.*\n} $text "" text
    files::write $cdl $text
    lassign [run_lvs -cell fu_inv_1 -gds $gds -out [file join $scratch badcdl lvs] -cdl $cdl] code output
    check::expect {$code == 2} "exit $code: $output"
    check::expect {[string match "*netgen wrote no report*" $output]} "got: $output"
}

check::case lvs_without_magic {
    lassign [check::run env PATH=/usr/bin:/bin tclsh $lvs -cell fu_inv_1 \
        -gds [file join $root cells source fu_inv_1.mag] -out [file join $scratch nomagic]] code output
    check::expect {$code == 2} "exit $code: $output"
    check::expect {[string match "*magic is not on PATH*" $output]} "got: $output"
}

check::case lvs_unknown_option {
    lassign [run_lvs -cell fu_inv_1 -gsd x -out [file join $scratch option]] code output
    check::expect {$code == 2} "exit $code: $output"
    check::expect {[string match "*unknown option -gsd*" $output]} "got: $output"
}
