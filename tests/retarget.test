# ==============================================================================
# retarget.test : cut refusals, windows and one stretch by hand
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]
source [file join $check::root retarget mag_read.tcl]

set root    $check::root
set cases   [file join $root tests cases retarget]
set scratch [check::scratch cases]
set layout  [files::read [file join $root cells source fu_inv_1.mag]]

# Stretches fu_inv_1 from a copy of its layout (edited by the given map) with
# one case table. Returns {exit-code output target-path}.
proc stretch {name table {edits {}}} {
    global root cases scratch layout
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder layouts] [file join $folder rules] [file join $folder out]
    set text [string map $edits $layout]
    if {[llength $edits]} {
        check::expect {$text ne $layout} "$name: the layout edit no longer applies"
    }
    files::write [file join $folder layouts fu_inv_1.mag] $text
    file copy [file join $cases $table.rules] [file join $folder rules fu_inv_1.rules]
    set target [file join $folder out fu_inv_1.mag]
    lassign [check::run tclsh [file join $root retarget retarget.tcl] stretch fu_inv_1 \
        -layouts [file join $folder layouts] -rules [file join $folder rules] -out [file join $folder out]] code output
    return [list $code $output $target]
}

proc accepted {name table {edits {}}} {
    lassign [stretch $name $table $edits] code output target
    check::expect {$code == 0} "$name refused: $output"
    check::expect {[file exists $target]} "$name wrote no target layout"
}

proc refused {name table pattern {edits {}}} {
    lassign [stretch $name $table $edits] code output target
    check::expect {$code != 0} "$name was accepted"
    check::expect {[regexp -- $pattern $output]} "$name: no message like '$pattern' in: $output"
    check::expect {[regexp {fu_inv_1} $output]} "$name: the message does not name the cell"
    check::expect {![file exists $target]} "$name left a target layout"
}

# ==============================================================================
# Gates and contacts
# ==============================================================================
# The gate spans x 0.525 to 0.675, and edges right of a cut move, so a cut on
# its left edge stretches it and one on its right edge does not.
check::case gate_left_edge_refused {
    refused gate_left_edge gate_left_edge {cut x = 0.525 stretches scnmos \(0.525 }
}

check::case gate_right_edge_accepted {
    accepted gate_right_edge gate_right_edge
}

# The poly contact is moved left (x 0.20 to 0.37), so only the gate lies near
# the cut at 0.520.
check::case gate_left_less_accepted {
    accepted gate_left_less gate_left_less [list "<< polycont >>\nrect 76 215 110 249" "<< polycont >>\nrect 40 215 74 249"]
}

check::case licon_refused {
    refused licon through_licon {cut x = 0.350 stretches ndiffc}
}

# A signal mcon is added on the input's li1 at x 0.29 to 0.46.
check::case signal_mcon_refused {
    refused signal_mcon through_licon {cut x = 0.350 stretches viali \(0.290 1.075} \
        [list "<< viali >>\n" "<< viali >>\nrect 58 215 92 249\n"]
}

# The rails and their mcons are redrawn, so a cut through a rail mcon passes.
check::case rail_mcon_accepted {
    accepted rail_mcon through_rail_mcon
}

# A contact moved to start one unit right of the gate leaves a window of one
# position (0.005 um) at the gate's right edge, where a cut is accepted.
check::case narrow_window_accepted {
    set edits [list "<< ndiffc >>\nrect 58 127 92 161\nrect 58 59 92 93\nrect 148 127 182 161" \
                    "<< ndiffc >>\nrect 58 127 92 161\nrect 58 59 92 93\nrect 136 127 170 161"]
    accepted narrow_window gate_right_edge $edits
    set folder [file join $::scratch narrow_window layouts]
    lassign [check::run tclsh [file join $::root retarget retarget.tcl] windows fu_inv_1 -layouts $folder] code output
    check::expect {$code == 0} "windows failed: $output"
    check::expect {[regexp -line {^fu_inv_1\s+x\s+0\.675\s+0\.675$} $output]} "no 0.005 um window at 0.675: $output"
}

# ==============================================================================
# Cell, layers and tables
# ==============================================================================
check::case cut_outside_refused {
    refused outside outside_cell {cut x = 1.380 lies outside the cell}
}

check::case unknown_layer_refused {
    refused unknown_layer good {unknown layer nokitlayer} [list "<< end >>" "<< nokitlayer >>\nrect 0 0 10 10\n<< end >>"]
}

check::case outline_off_template_refused {
    refused outline good {outline \(0 0 280 544\)} [list "FIXED_BBOX 0 0 276 544" "FIXED_BBOX 0 0 280 544"]
}

check::case missing_table_refused {
    set folder [file join $scratch missing]
    file delete -force $folder
    file mkdir $folder
    lassign [check::run tclsh [file join $root retarget retarget.tcl] stretch fu_inv_1 \
        -rules $folder -out $folder] code output
    check::expect {$code != 0} "a missing table was accepted"
    check::expect {[regexp {cannot read .*fu_inv_1.rules} $output]} "$output"
    check::expect {![file exists [file join $folder fu_inv_1.mag]]} "a target layout was left"
}

check::case garbled_table_refused {
    refused garbled garbled {'0.1OO' is not a length}
}

check::case truncated_table_refused {
    refused truncated truncated {no end line}
}

check::case x_deltas_off_sites_refused {
    refused x_off x_one_unit_off {x deltas add up to 0.065 um, not the 0.060 um of 3 target sites}
}

check::case y_deltas_short_refused {
    refused y_short y_one_unit_short {y deltas add up to 0.605 um, not the 0.610 um}
}

# All of the delta above the PMOS leaves its diffusion at 1.485, below the
# target nwell's 1.66 + 0.18.
check::case y_delta_at_top_refused {
    refused y_top y_all_at_top {pdiff .* starts at y = 1.485, less than 0.18 inside the target nwell}
}

# ==============================================================================
# Table floors
# ==============================================================================
# tech/target.rules holds the kit's li.3 (0.17 um) and li.1 (0.17 um) as the
# floors of the li1 spacing and width.
check::case spacing_under_floor_refused {
    refused spacing_under floor_spacing_under \
        {fu_inv_1: .*fu_inv_1.rules:\d+: spacing li1 0.165 um is under its floor of 0.17 um \(li.3\)}
}

check::case spacing_at_floor_accepted {
    accepted spacing_at floor_spacing_at
}

check::case spacing_over_floor_accepted {
    accepted spacing_over floor_spacing_over
}

check::case width_under_floor_refused {
    refused width_under floor_width_under {width li1 0.165 um is under its floor of 0.17 um \(li.1\)}
}

check::case width_at_floor_accepted {
    accepted width_at floor_width_at
}

check::case spacing_negative_refused {
    refused spacing_negative spacing_negative {:\d+: spacing li1 -1 um is negative; its floor is 0.17 um \(li.3\)}
}

check::case spacing_not_a_number_refused {
    refused spacing_not_a_number spacing_not_a_number {spacing li1 '0.1x7' is not a length in um; its floor is 0.17 um}
}

check::case spacing_of_unknown_layer_refused {
    refused spacing_unknown_layer spacing_unknown_layer {:\d+: spacing met2 has no floor}
}

check::case unknown_setting_refused {
    refused setting_unknown setting_unknown {:\d+: unknown setting or keyword 'pitch'}
}

# A good run leaves the cell and its snap log; a refused one in the same
# folder must leave neither.
check::case refusal_removes_layout_and_log {
    lassign [stretch twice floor_spacing_at] code output target
    set log [file rootname $target].snap
    check::expect {$code == 0 && [file exists $target] && [file exists $log]} "the good run left no cell or log: $output"
    set folder [file dirname [file dirname $target]]
    file copy -force [file join $::cases floor_spacing_under.rules] [file join $folder rules fu_inv_1.rules]
    lassign [check::run tclsh [file join $::root retarget retarget.tcl] stretch fu_inv_1 \
        -layouts [file join $folder layouts] -rules [file join $folder rules] -out [file join $folder out]] code output
    check::expect {$code != 0} "the table under its floor was accepted"
    check::expect {![file exists $target]} "the refused run left the cell of the good run"
    check::expect {![file exists $log]} "the refused run left the snap log of the good run"
}

# ==============================================================================
# One stretch by hand
# ==============================================================================
# Input A's li1 ends at x 0.775 in the source (track 0.69 plus 0.085). The cuts
# at 0.10 (0.01) and 0.25 (0.02) lie left of it and those at 0.95 and 1.30
# right of it, so it ends at 0.775 + 0.03 = 0.805 = 0.72 + 0.085, the edge of
# an mcon on the target track. Its bottom at 1.075 lies above the y cut at
# 0.10 (0.105) only, so it starts at 1.18 = 1.295 - 0.115.
check::case input_edge_by_hand {
    accepted by_hand good
    set target [mag::read [file join $::scratch by_hand out fu_inv_1.mag]]
    set found 0
    foreach rect [dict get $target layers locali] {
        lassign $rect x1 y1 x2 y2
        if {$x2 == 161 && $y1 == 236} {
            set found 1
        }
    }
    check::expect {$found} "no li1 of A ending at x 0.805 and starting at y 1.18"
}

# ==============================================================================
# Pin snapping
# ==============================================================================
source [file join $root tcl files.tcl]
foreach part {mag_write rules_read stretch snap} {
    source [file join $root retarget $part.tcl]
}

proc net_count {path} {
    set nets {}
    foreach item [snap::nets [mag::read $path]] {
        lappend nets [lindex $item 0]
    }
    return [llength [lsort -unique $nets]]
}

# Stretches one project cell with a case table into scratch: {code output folder}.
proc stretch_cell {name cell table} {
    global root cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder rules]
    file copy [file join $cases $table.rules] [file join $folder rules $cell.rules]
    lassign [check::run tclsh [file join $root retarget retarget.tcl] stretch $cell \
        -rules [file join $folder rules] -out $folder] code output
    return [list $code $output $folder]
}

# A reaches only the target track at 0.24. Its li1 right of the poly contact
# spans x 0.56 to 0.785 and y 1.18 to 1.35, and the mcon at the track crossing
# (0.72, 1.295) spans x 0.635 to 0.805 and y 1.21 to 1.38, so the pad that
# covers both is x 0.56 to 0.805 and y 1.18 to 1.38. Y keeps its six crossings
# and is left alone, and the cell keeps its number of li1 nets.
check::case snapped_pin_by_hand {
    lassign [stretch_cell snap_inv fu_inv_1 inv_short_a] code output folder
    check::expect {$code == 0} "refused: $output"
    check::expect {[regexp {fu_inv_1 A: pad 0\.560 1\.180 0\.805 1\.380 reaches \(0\.720, 1\.295\)} $output]} \
        "no pad of A to (0.72, 1.295): $output"
    check::expect {![regexp {fu_inv_1 Y:} $output]} "Y was grown: $output"
    check::expect {![regexp {miss:} [files::read [file join $folder fu_inv_1.snap]]]} "a miss was logged"
    set plain [file join $check::root cells source fu_inv_1.mag]
    check::expect {[net_count [file join $folder fu_inv_1.mag]] == [net_count $plain]} "the snap joined two li1 nets"
}

# B is pushed off its first track. The pad that would reach A's column at
# (0.72, 1.295) comes 0.16 um from A's li1, under the 0.17 spacing, so it is
# not drawn, the stop is logged and B stays a miss.
check::case tie_toward_a_stopped {
    lassign [stretch_cell snap_th22 fu_th22_1 th22_short_b] code output folder
    check::expect {$code == 0} "refused: $output"
    check::expect {[regexp {fu_th22_1 B: pad to \(0\.720, 1\.295\) stopped 0\.160 um from another net} $output]} \
        "no logged stop toward A: $output"
    set log [files::read [file join $folder fu_th22_1.snap]]
    check::expect {[regexp -line {^miss: fu_th22_1 B: 1 crossings, under 2$} $log]} "no miss for B in the log"
    set plain [file join $check::root cells source fu_th22_1.mag]
    check::expect {[net_count [file join $folder fu_th22_1.mag]] == [net_count $plain]} "the snap joined two li1 nets"
}

# ==============================================================================
# Rails after the stretch
# ==============================================================================
# fu_th23_1's inner met1 ends at y 2.34, 0.14 um under the source rail at
# 2.48. With all 0.61 um of the y delta below it, it ends at 2.95, and the
# redrawn rail starts at 3.33 - 0.245 = 3.085, 0.135 um away (m1.2).
check::case rail_spacing_short_refused {
    lassign [stretch_cell rail_short fu_th23_1 th23_rail_short] code output folder
    check::expect {$code != 0} "the table was accepted"
    check::expect {[regexp {fu_th23_1: metal1 \(1\.425 2\.310 7\.520 2\.340\) lies 0\.135 um from the top met1 rail after the stretch, under the 0\.140 um of m1\.2; move 0\.005 um of y delta to cuts at or above y = 2\.340} $output]} \
        "no refusal naming the met1 and its cut: $output"
    check::expect {![file exists [file join $folder fu_th23_1.mag]]} "a target layout was left"
}

# With 0.005 um of the delta above it, the gap is exactly 0.14 um.
check::case rail_spacing_at_limit_accepted {
    lassign [stretch_cell rail_at fu_th23_1 th23_rail_at] code output folder
    check::expect {$code == 0} "refused: $output"
}

# fu_inv_1's li1 strap from the PMOS ends on the top li1 rail at 2.635. A
# cut at 2.63 moves it with the rail, and one at 2.635 leaves it 0.005 um
# short of the redrawn rail, an open that DRC alone would not see.
check::case rail_touch_kept_accepted {
    accepted rail_touch_kept rail_touch_kept
}

check::case rail_touch_lost_refused {
    refused rail_touch_lost rail_touch_lost \
        {locali \(0\.290 2\.415 0\.460 2\.635\) touches the top li1 rail in the source and lies 0\.005 um from it}
}

# ==============================================================================
# Case cells through signoff
# ==============================================================================
# The pad table of fu_th22_1 and the rail table at the limit of fu_th23_1
# must give cells that pass signoff's drc, lvs and lef checks, between
# target fu_tap cells.
check::case pad_and_rail_cases_pass_signoff {
    set folder [file join $scratch signoff]
    file delete -force $folder
    file mkdir [file join $folder mag]
    foreach {cell table} {fu_th22_1 th22_pin_pads fu_th23_1 th23_rail_at} {
        lassign [stretch_cell signoff_$cell $cell $table] code output made
        check::expect {$code == 0} "$table refused: $output"
        file copy [file join $made $cell.mag] [file join $folder mag $cell.mag]
    }
    lassign [check::run tclsh [file join $root retarget retarget.tcl] stretch fu_tap -out [file join $folder mag]] code output
    check::expect {$code == 0} "fu_tap refused: $output"
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach cell {fu_th22_1 fu_th23_1 fu_tap} {
        set ::env(CELL) $cell
        set ::env(LIBRARY) target
        set ::env(LAYOUTS) [file join $folder mag]
        set ::env(BUILD) [file join $folder]
        lassign [check::run magic -dnull -noconsole -rcfile $magicrc [file join $root magic views.tcl] < /dev/null] code output
        check::expect {$code == 0 && [file exists [file join $folder gds $cell.gds]]} "no views of $cell: [string range $output end-300 end]"
    }
    cd $root
    lassign [check::run signoff run [file join tests cases retarget cells.toml] --only drc,lvs,lef] code output
    foreach check {drc lvs lef} {
        check::expect {[regexp -line "^PASS  $check " $output]} "signoff $check did not pass: $output"
    }
    check::expect {[regexp -line {^SIGNOFF PARTIAL } $output]} "no verdict from signoff: $output"
}

# ==============================================================================
# Magic batch
# ==============================================================================
check::case same_in_magic_batch {
    set folder [file join $scratch magic]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder run.tcl]
    files::write $script [join [list \
        "source [file join $root retarget retarget.tcl]" \
        "retarget::main {stretch fu_inv_1 -out [file join $folder magic]}" \
        "quit -noprompt"] \n]\n
    cd $root
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    lassign [check::run magic -dnull -noconsole -rcfile $magicrc $script] code output
    check::expect {[file exists [file join $folder magic fu_inv_1.mag]]} "Magic wrote nothing: $output"
    lassign [check::run tclsh [file join $root retarget retarget.tcl] stretch fu_inv_1 -out [file join $folder tclsh]] code output
    check::expect {$code == 0} "tclsh refused: $output"
    check::expect {[files::read [file join $folder magic fu_inv_1.mag]] eq [files::read [file join $folder tclsh fu_inv_1.mag]]} \
        "Magic and tclsh wrote different layouts"
}

# ==============================================================================
# Snapping limits on small layouts
# ==============================================================================
# Target tracks lie at x = 0.24 + 0.48 i and y = 0.185 + 0.37 j, so the pin
# below covers the one crossing (0.24, 1.295) and every pad reaches the next.
set target_template [stretch::template [file join $root tech target.tcl] target]

proc small_layout {pin others} {
    set layout [dict create header {magic} layers [dict create locali [list $pin {*}$others]] \
        labels [list [dict create layer locali box $pin rotation 0 text A port "port 1 nsew signal input"]] \
        properties [dict create FIXED_BBOX "0 0 288 666"]]
    return $layout
}

proc snapped {layout {width 34}} {
    set table [dict create settings [dict create spacing [dict create li1 34] width [dict create li1 $width]]]
    return [snap::pins $layout $::target_template $table small]
}

# Other nets below and above the pin, 0.21 um away, leave only the pad to
# the right, which ends at x 0.805. A net 0.17 um beyond that end lets it be
# drawn, and one 0.165 um beyond stops it.
set fences {{31 150 65 200} {31 318 65 368}}
check::case snap_spacing_just_met {
    lassign [snapped [small_layout {31 242 65 276} [list {*}$::fences {195 242 229 276}]]] grown log misses
    check::expect {[llength $misses] == 0} "the pad was stopped: $log"
}

check::case snap_spacing_just_under {
    lassign [snapped [small_layout {31 242 65 276} [list {*}$::fences {194 242 228 276}]]] grown log misses
    check::expect {[llength $misses] == 1} "the pad was drawn: $log"
    check::expect {[regexp {stopped 0\.165 um from another net} [join $log]]} "no logged gap of 0.165: $log"
}

# With two pads open the smaller is drawn, whichever direction it takes.
check::case snap_smaller_pad_right {
    lassign [snapped [small_layout {31 242 100 276} {{31 150 65 200}}]] grown log misses
    check::expect {[regexp {pad 0\.155 1\.210 0\.805 1\.380 reaches \(0\.720, 1\.295\)} [join $log]]} "$log"
}

check::case snap_smaller_pad_up {
    lassign [snapped [small_layout {31 242 65 320} {{31 150 65 200}}]] grown log misses
    check::expect {[regexp {pad 0\.155 1\.210 0\.325 1\.750 reaches \(0\.240, 1\.665\)} [join $log]]} "$log"
}

# A table that raises the li1 width to 0.20 um widens the upward pad of the
# 0.17 um wide pin by 0.015 um on each side.
check::case snap_pad_keeps_table_width {
    lassign [snapped [small_layout {31 242 65 276} [list {31 150 65 200} {175 200 209 300}]] 40] grown log misses
    check::expect {[regexp {pad 0\.140 1\.210 0\.340 1\.750 reaches \(0\.240, 1\.665\)} [join $log]]} "$log"
}

# The pin's own li1 runs right from the pin and up in a column to y 1.55.
# With the column at x 0.49 to 0.59, the pad up from the pin (x 0.155 to
# 0.325) would lie 0.165 um from it, so the two are merged into one
# rectangle, x 0.155 to 0.59 and y 1.21 to 1.75. With the column 0.005 um
# further right the pad keeps the 0.17 um and is drawn alone. Other nets
# below and to the right leave only the way up.
set fences {{31 150 65 200} {175 200 209 300}}
check::case snap_pad_merged_with_own_shape {
    set column {{65 242 118 260} {98 260 118 310}}
    lassign [snapped [small_layout {31 242 65 276} [list {*}$column {*}$::fences]]] grown log misses
    check::expect {[llength $misses] == 0} "the pin was left short: $log"
    check::expect {[regexp {pad 0\.155 1\.210 0\.590 1\.750 reaches \(0\.240, 1\.665\)} [join $log]]} "$log"
}

check::case snap_pad_at_own_spacing_alone {
    set column {{65 242 119 260} {99 260 119 310}}
    lassign [snapped [small_layout {31 242 65 276} [list {*}$column {*}$::fences]]] grown log misses
    check::expect {[llength $misses] == 0} "the pin was left short: $log"
    check::expect {[regexp {pad 0\.155 1\.210 0\.325 1\.750 reaches \(0\.240, 1\.665\)} [join $log]]} "$log"
}

# Another net 0.05 um right of the merged pad, and 0.17 um above the column,
# stops the merged pad, although the pad alone would keep the spacing to
# it, so the pin stays a miss.
check::case snap_merged_pad_stopped_by_other_net {
    set column {{65 242 118 260} {98 260 118 310}}
    lassign [snapped [small_layout {31 242 65 276} [list {*}$column {*}$::fences {128 344 163 380}]]] grown log misses
    check::expect {[llength $misses] == 1} "a pad was drawn: $log"
    check::expect {[regexp {pad to \(0\.240, 1\.665\) stopped 0\.050 um from another net} [join $log]]} "$log"
}

# The PMOS of fu_inv_1 starts at 1.485 and must reach 1.84: a table that
# lifts it by 0.355 passes (the committed one), and one that lifts it by 0.35
# is refused.
check::case pdiff_just_under_nwell_limit {
    refused pdiff_short pdiff_short {pdiff .* starts at y = 1.835, less than 0.18 inside the target nwell}
}

# The NMOS of fu_inv_1 ends at 0.885 and must stay 0.34 below the target
# nwell at 1.66, so it may rise by 0.435 and not by 0.44.
check::case ndiff_at_nwell_limit_accepted {
    accepted ndiff_at ndiff_at_limit
}

check::case ndiff_past_nwell_limit_refused {
    refused ndiff_over ndiff_over_limit {ndiff .* ends at y = 1.325, less than 0.34 below the target nwell}
}

# ==============================================================================
# Unreadable inputs
# ==============================================================================
check::case truncated_layout_refused {
    refused truncated_layout good {no << end >>} [list "<< end >>\n" ""]
}

check::case garbled_layout_line_refused {
    refused garbled_layout good {unreadable line in << ndiff >>} [list "rect 46 161 105 177" "rect 46 161 1O5 177"]
}

check::case site_lef_without_template_fails {
    set out [file join $scratch site fu_unit.lef]
    lassign [check::run tclsh [file join $root retarget site_lef.tcl] [file join $scratch nokit.tcl] $out] code output
    check::expect {$code != 0} "a site LEF was written from a missing template"
    check::expect {![file exists $out]} "a site LEF was left behind"
}

# The site of the target template, 0.48 by 3.33 um, as tech/target.tcl holds it.
check::case site_lef_of_target {
    set out [file join $scratch site fu_unit.lef]
    lassign [check::run tclsh [file join $root retarget site_lef.tcl] [file join $root tech target.tcl] $out] code output
    check::expect {$code == 0} "site_lef failed: $output"
    set text [files::read $out]
    check::expect {[regexp -line {^SITE fu_unit$} $text]} "no SITE fu_unit"
    check::expect {[regexp -line {^  SIZE 0\.480 BY 3\.330 ;$} $text]} "wrong size: $text"
    check::expect {[regexp -line {^  SYMMETRY Y ;$} $text] && [regexp -line {^  CLASS CORE ;$} $text]} "wrong class or symmetry"
}
