# ==============================================================================
# datasheet.test : datasheet figures against hand calculations
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]
source [file join $check::root harness datasheet.tcl]

set kit_lib [datasheet::kit_liberty]
set folder [check::scratch datasheet]

# ---- areas ---------------------------------------------------------------------
# Three unithd sites of 0.46 um in a 2.72 um row: 3 x 0.46 x 2.72 = 3.7536 um2.
check::case inverter_area {
    set row [datasheet::row fu_inv_1 {} [datasheet::own_liberty] \
        [file join $check::root cells cdl fu_inv_1.cdl] [file join $check::root lib source furow_source.lef]]
    check::near [dict get $row area] 3.7536 1e-6 "fu_inv_1 area"
    check::expect {[dict get $row sites] == 3} "fu_inv_1 is [dict get $row sites] sites"
}

# Nine sites: 9 x 0.46 x 2.72 = 11.2608 um2.
check::case th22_area {
    set row [datasheet::row fu_th22_1 {} [datasheet::own_liberty] \
        [file join $check::root cells cdl fu_th22_1.cdl] [file join $check::root lib source furow_source.lef]]
    check::near [dict get $row area] 11.2608 1e-6 "fu_th22_1 area"
    check::expect {[dict get $row transistors] == 12} "fu_th22_1 has [dict get $row transistors] transistors"
}

# ---- kit figures -----------------------------------------------------------------
# sky130_fd_sc_hd__inv_1, A to Y at 0.0531329 ns and 0.0035653 pF (row 3, column 3),
# read from the kit's tt Liberty: cell_rise 0.0566328, cell_fall 0.0410519,
# rise_transition 0.0404175, fall_transition 0.0253538 ns.
check::case kit_inverter_point {
    set figures [datasheet::point $kit_lib sky130_fd_sc_hd__inv_1 {A Y "" ""}]
    check::near [dict get $figures delay_rise] 56.6328 0.001 "inv_1 rise delay (ps)"
    check::near [dict get $figures delay_fall] 41.0519 0.001 "inv_1 fall delay (ps)"
    check::near [dict get $figures slew_rise] 40.4175 0.001 "inv_1 rise transition (ps)"
    check::near [dict get $figures slew_fall] 25.3538 0.001 "inv_1 fall transition (ps)"
}

# sky130_fd_sc_hd__maj3_1 has loads 0.00338867 and 0.00882184 pF around 0.0035653 pF.
# cell_fall of row 3 is 0.3484217 and 0.3866463 ns there, so
# 0.3484217 + (0.0035653 - 0.00338867) / (0.00882184 - 0.00338867) x 0.0382246 = 0.3496644 ns.
check::case kit_maj3_between_loads {
    set figures [datasheet::point $kit_lib sky130_fd_sc_hd__maj3_1 {A X "" ""}]
    check::near [dict get $figures delay_fall] 349.6644 0.01 "maj3_1 fall delay (ps)"
}

# ---- table reading -----------------------------------------------------------------
check::case point_outside_index_fails {
    set group [liberty::cell $kit_lib sky130_fd_sc_hd__inv_1]
    set arc [liberty::arc [liberty::pin $group Y] timing A]
    if {![catch {liberty::value $arc cell_rise 1.6 0.0035653}]} {
        check::fail "a transition of 1.6 ns, past the last index of 1.5, gave a value"
    }
}

check::case point_just_inside_index {
    set group [liberty::cell $kit_lib sky130_fd_sc_hd__inv_1]
    set arc [liberty::arc [liberty::pin $group Y] timing A]
    check::near [liberty::value $arc cell_rise 1.5 0.1812840] 1.6968695 1e-7 "inv_1 last entry"
}

# ---- bad input ---------------------------------------------------------------------
check::case missing_lef_macro_fails {
    if {![catch {datasheet::size [file join $check::root lib source furow_source.lef] fu_nokit_1}]} {
        check::fail "a cell with no MACRO gave a size"
    }
}

check::case missing_liberty_fails {
    if {![catch {datasheet::point [file join $folder none.lib] fu_inv_1 {A Y "" ""}}]} {
        check::fail "a missing Liberty gave figures"
    }
}

check::case garbled_liberty_fails {
    set text [check::read_file [datasheet::own_liberty]]
    set cut [string range $text 0 [expr {[string first "pin (\"Y\")" $text] + 200}]]
    check::write_file [file join $folder cut.lib] $cut
    if {![catch {datasheet::point [file join $folder cut.lib] fu_inv_1 {A Y "" ""}}]} {
        check::fail "a Liberty cut off inside fu_inv_1 gave figures"
    }
}

check::case device_without_width_fails {
    check::write_file [file join $folder bad.cdl] ".SUBCKT fu_bad A Y\nM0 Y A VGND VNB nfet_01v8 l=0.15\n.ENDS\n"
    if {![catch {datasheet::devices [file join $folder bad.cdl] fu_bad}]} {
        check::fail "a device with no w was counted"
    }
}

check::case generator_writes_tables {
    set output [file join $folder datasheet.rst]
    lassign [check::run tclsh [file join $check::root harness datasheet.tcl] $output] code text
    check::expect {$code == 0} "the generator stopped: $text"
    set written [check::read_file $output]
    foreach label {template-table cell-table timing-table} {
        check::expect {[string match "*_$label:*" $written]} "no $label in the output"
    }
}
