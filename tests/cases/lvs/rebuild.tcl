# ==============================================================================
# rebuild.tcl : remakes the netgen reports of the LVS cases
# ==============================================================================
# Usage: tclsh tests/cases/lvs/rebuild.tcl

source [file join [file dirname [file normalize [info script]]] .. .. .. tcl files.tcl]

set root  [file normalize [file join [file dirname [info script]] .. .. ..]]
set cases [file join tests cases lvs]
set build [file join build lvs cases]
cd $root

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc  [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]

# ---- cases ------------------------------------------------------------------
# Each case is a copy of the project's layouts and schematics with the listed
# patches applied. A patch names the file it changes in its own header.
#   case             cell        patches
set table {
    inv_match        fu_inv_1    {}
    th22_match       fu_th22_1   {}
    tap_match        fu_tap      {}
    fill_match       fu_fill     {}
    pair_match       fu_pair     {}
    inv_open_a       fu_inv_1    {inv_open_a}
    th22_open_a      fu_th22_1   {th22_open_a}
    pair_open        fu_pair     {pair_open}
    pair_inv_open    fu_pair     {inv_open_a}
    inv_short_y      fu_inv_1    {inv_short_y}
    th22_short_ab    fu_th22_1   {th22_short_ab}
    th22_lvt         fu_th22_1   {th22_lvt}
    th22_drop_mn3    fu_th22_1   {th22_drop_mn3}
    inv_narrow       fu_inv_1    {inv_narrow}
    fill_vpb_on_rail fu_fill     {fill_vpb_on_rail}
    tap_pin_misspelt fu_tap      {tap_pin_misspelt}
    inv_cdl_empty    fu_inv_1    {inv_cdl_empty}
}

# Cells whose schematic instantiates others; their CDL is the others' first.
set subcells {fu_pair {fu_inv_1 fu_th22_1}}

# ==============================================================================
# One case
# ==============================================================================

proc copy_sources {folder} {
    global cases
    file delete -force $folder
    file mkdir [file join $folder layouts] [file join $folder cdl]
    foreach path [concat [glob cells/source/*.mag] [glob $cases/*.mag]] {
        file copy $path [file join $folder layouts]
    }
    foreach path [concat [glob cells/cdl/*.cdl] [glob $cases/*.cdl]] {
        file copy $path [file join $folder cdl]
    }
}

proc apply_patch {folder name} {
    global cases
    set patch [file join $cases $name.patch]
    if {![regexp -line {^--- (\S+)} [files::read $patch] -> target]} {
        error "$patch names no file"
    }
    switch -glob -- $target {
        cells/source/*.mag -
        tests/cases/lvs/*.mag { set copy [file join $folder layouts [file tail $target]] }
        cells/cdl/*.cdl       { set copy [file join $folder cdl [file tail $target]] }
        default               { error "$patch changes $target, which is not a layout or a schematic" }
    }
    exec patch --quiet --batch -i $patch $copy
}

proc write_gds {folder cell} {
    global magicrc
    set script [file join $folder gds.tcl]
    files::write $script "load $cell\ngds write ../$cell.gds\nquit -noprompt\n"
    set here [pwd]
    cd [file join $folder layouts]
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc ../gds.tcl < /dev/null 2>@1} output]
    cd $here
    if {$status || ![file exists [file join $folder $cell.gds]]} {
        error "Magic wrote no GDS of $cell in $folder:\n$output"
    }
}

proc write_cdl {folder cell} {
    global subcells
    set parts [expr {[dict exists $subcells $cell] ? [dict get $subcells $cell] : {}}]
    set text ""
    foreach part [concat $parts [list $cell]] {
        append text [files::read [file join $folder cdl $part.cdl]]
    }
    files::write [file join $folder $cell.cdl] $text
}

proc run_case {name cell patches} {
    global build cases
    set folder [file join $build $name]
    copy_sources $folder
    foreach patch $patches {
        apply_patch $folder $patch
    }
    write_gds $folder $cell
    write_cdl $folder $cell

    set status [catch {
        exec tclsh harness/lvs.tcl -cell $cell -gds [file join $folder $cell.gds] \
            -out [file join $folder lvs] -cdl [file join $folder $cell.cdl]
    } output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    if {$code ni {0 1}} {
        error "harness/lvs.tcl could not compare $name:\n$output"
    }
    puts "$name: [lindex [split $output \n] 0]"

    foreach suffix {out stdout} {
        file copy -force [file join $folder lvs $cell.$suffix] [file join $cases $name.$suffix]
    }
}

# ==============================================================================
# All cases
# ==============================================================================

foreach {name cell patches} $table {
    run_case $name $cell $patches
}

# ---- damaged reports --------------------------------------------------------
# truncated: the open report cut inside its first NET fragment.
# garbled: the clean TH22 report with every line wrapped at 72 columns, as a
# mail or terminal copy leaves it.
set lines [split [files::read [file join $cases th22_open_a.out]] \n]
files::write [file join $cases truncated.out] [join [lrange $lines 0 17] \n]\n

set wrapped {}
foreach line [split [files::read [file join $cases th22_match.out]] \n] {
    while {[string length $line] > 72} {
        lappend wrapped [string range $line 0 71]
        set line [string range $line 72 end]
    }
    lappend wrapped $line
}
files::write [file join $cases garbled.out] [join $wrapped \n]
puts "truncated, garbled: written"
