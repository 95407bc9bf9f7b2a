# ==============================================================================
# pin_crossings.test : pin crossing count against counts by hand
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]
source [file join $check::root harness pin_crossings.tcl]

set template [file join $check::root tech source.tcl]
set case_lef [file join $check::root tests cases pins fu_case.lef]
set folder   [check::scratch pin_crossings]
crossings::load_template $template

proc pin_of {lef cell name} {
    foreach item [crossings::of_library $lef [list $cell]] {
        lassign $item found_cell pin points
        if {$pin eq $name} {
            return $points
        }
    }
    check::fail "no pin $name of $cell was counted"
}

# The case cell with the text of its pin A rectangle replaced.
proc edited {name old new} {
    set text [files::read $::case_lef]
    check::expect {[string first $old $text] >= 0} "the case LEF holds no '$old'"
    set path [file join $::folder $name.lef]
    files::write $path [string map [list $old $new] $text]
    return $path
}

# ---- counts by hand -------------------------------------------------------------
# Pin A is 0.145 to 0.775 by 1.105 to 1.275. An mcon at track (x, 1.19) spans
# x - 0.085 to x + 0.085 and 1.105 to 1.275, so it fits at x = 0.23 and 0.69
# (0.145 to 0.775 exactly) and not at 1.15. No other y track fits 0.17 of height.
check::case hand_count_bar {
    set points [pin_of $case_lef fu_case A]
    check::expect {$points eq {{0.23 1.19} {0.69 1.19}}} "pin A gave $points"
}

# Pin B is an L of li1 with a met1 strip beside it. (1.15, 0.51) and
# (1.15, 0.85) lie in the leg 1.065 to 1.235, (0.69, 0.85) in the foot
# 0.605 to 1.065 by 0.765 to 0.935. The met1 strip at x = 0.23 is not li1.
check::case hand_count_l_shape {
    set points [pin_of $case_lef fu_case B]
    check::expect {[lsort $points] eq [lsort {{1.15 0.51} {0.69 0.85} {1.15 0.85}}]} "pin B gave $points"
}

# Pin Y is one column cut in two at y = 1.87, the centre of a track, so the
# mcon there lies in neither rectangle alone and only in both together.
check::case union_of_two_rectangles {
    set points [pin_of $case_lef fu_case Y]
    check::expect {$points eq {{1.15 1.53} {1.15 1.87} {1.15 2.21}}} "pin Y gave $points"
}

check::case gap_between_rectangles {
    set lef [edited gap "RECT 1.065 1.870 1.235 2.295" "RECT 1.065 1.875 1.235 2.295"]
    set points [pin_of $lef fu_case Y]
    check::expect {$points eq {{1.15 1.53} {1.15 2.21}}} "a 0.005 gap at y = 1.87 gave $points"
}

# fu_th22_1 pin A of the committed LEF. Its bar 0.235 to 1.705 by 1.445 to
# 1.615 takes mcons at x = 0.69, 1.15 and 1.61 (1.525 to 1.695). Below it the
# leg starts at x = 1.535, so (1.61, 1.19) is held out by 0.01, and x = 0.23
# (0.145) lies past the bar's left edge at 0.235.
check::case hand_count_th22_a {
    set points [pin_of [file join $check::root lib source furow_source.lef] fu_th22_1 A]
    check::expect {$points eq {{0.69 1.53} {1.15 1.53} {1.61 1.53}}} "fu_th22_1 A gave $points"
}

# ---- limits ---------------------------------------------------------------------
# Each edge of pin A in turn is pulled 0.005 inside an mcon's edge, which holds
# out the crossing on that side only.
foreach {name new kept} {
    left_edge   "RECT 0.150 1.105 0.775 1.275" {{0.69 1.19}}
    right_edge  "RECT 0.145 1.105 0.770 1.275" {{0.23 1.19}}
    bottom_edge "RECT 0.145 1.110 0.775 1.275" {}
    top_edge    "RECT 0.145 1.105 0.775 1.270" {}
} {
    check::case ${name}_0.005_short [list apply {{name new kept} {
        set lef [edited $name "RECT 0.145 1.105 0.775 1.275" $new]
        set points [pin_of $lef fu_case A]
        check::expect {$points eq $kept} "pin A with '$new' gave $points, expected $kept"
    }} $name $new $kept]
}

check::case edge_0.005_past {
    set lef [edited wide "RECT 0.145 1.105 0.775 1.275" "RECT 0.140 1.100 0.780 1.280"]
    set points [pin_of $lef fu_case A]
    check::expect {$points eq {{0.23 1.19} {0.69 1.19}}} "a pin 0.005 wider on each side gave $points"
}

check::case short_pin_is_marked {
    set lef [edited short "RECT 0.145 1.105 0.775 1.275" "RECT 0.150 1.105 0.775 1.275"]
    lassign [check::run tclsh [file join $check::root harness pin_crossings.tcl] $::template $lef] code text
    check::expect {$code == 0} "the report stopped: $text"
    check::expect {[regexp {fu_case\s+A\s+1 short} $text]} "pin A with one crossing is not marked short: $text"
    check::expect {[string match "*1 pins under 2 crossings*" $text]} "the summary does not count it: $text"
}

# ---- bad input ------------------------------------------------------------------
proc expect_refused {lef pattern} {
    lassign [check::run tclsh [file join $check::root harness pin_crossings.tcl] $::template $lef] code text
    check::expect {$code != 0} "accepted: $text"
    check::expect {[regexp -- $pattern $text]} "no message like '$pattern': $text"
}

check::case missing_lef_fails {
    expect_refused [file join $folder none.lef] {cannot read}
}

check::case rect_of_three_numbers_fails {
    expect_refused [edited three "RECT 0.145 1.105 0.775 1.275" "RECT 0.145 1.105 0.775"] {RECT reads}
}

check::case rect_word_fails {
    expect_refused [edited word "RECT 0.145 1.105 0.775 1.275" "RECT 0.145 1.105 O.775 1.275"] {RECT reads}
}

check::case statement_without_semicolon_fails {
    expect_refused [edited colon "RECT 0.145 1.105 0.775 1.275 ;" "RECT 0.145 1.105 0.775 1.275"] {not understood}
}

check::case truncated_lef_fails {
    set text [files::read $case_lef]
    set path [file join $folder truncated.lef]
    files::write $path [string range $text 0 [string first "END B" $text]-1]
    expect_refused $path {ends inside MACRO}
}

check::case cell_not_in_lef_fails {
    if {![catch {crossings::of_library $case_lef fu_nokit_1} message]} {
        check::fail "a cell with no MACRO was counted"
    }
}
