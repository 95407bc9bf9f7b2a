# ==============================================================================
# datasheet.tcl : cell and template tables of the datasheet
# ==============================================================================
# Usage: tclsh harness/datasheet.tcl doc/tables

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join $here pin_crossings.tcl]
source [file join $here .. tech source.tcl]

namespace eval datasheet {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable kit     [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    variable corner  tt_025C_1v80

    # One common table point, index 3 of both axes: input transition (ns) and load (pF)
    variable slew    0.0531329
    variable load    0.0035653

    # Cell, its arc (input, output), kit twin and the twin's arc
    variable rows {
        fu_inv_1  {A Y}         sky130_fd_sc_hd__inv_1          {A Y}
        fu_th22_1 {A Z}         sky130_fd_sc_hd__maj3_1         {A X}
        fu_tap    {}            sky130_fd_sc_hd__tapvpwrvgnd_1  {}
        fu_fill   {}            sky130_fd_sc_hd__fill_1         {}
    }
}

# ---- sources ------------------------------------------------------------------
proc datasheet::own_liberty {} {
    variable root
    variable corner
    return [file join $root lib source furow_source__$corner.lib]
}

# The kit twins as characterised in this build by the project's characteriser
proc datasheet::twin_liberty {} {
    variable root
    variable corner
    return [file join $root build lib kit kit_twins__$corner.lib]
}

# The kit's shipped Liberty
proc datasheet::kit_liberty {} {
    variable kit
    variable corner
    return [file join $kit lib sky130_fd_sc_hd__$corner.lib]
}

proc datasheet::own_lef {} {
    variable root
    return [file join $root lib source furow_source.lef]
}

# Devices of one .subckt in a CDL file: list of {model w l}.
proc datasheet::devices {path cell} {
    set text [files::read $path]
    regsub -all {\n\+} $text " " text
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && $first eq ".ENDS"} {
            return $found
        } elseif {$inside && [string index $first 0] eq "M"} {
            set model [lindex $words 5]
            set width ""
            set length ""
            foreach word [lrange $words 6 end] {
                regexp -nocase {^w=([0-9.eE+-]+)$} $word -> width
                regexp -nocase {^l=([0-9.eE+-]+)$} $word -> length
            }
            if {$width eq "" || $length eq ""} {
                error "datasheet: $path: a device of $cell has no w or l: $line"
            }
            lappend found [list $model $width $length]
        }
    }
    error "datasheet: $path has no complete .subckt $cell"
}

# Device sizes in words, such as "nfet 2 x 0.42, pfet 1 x 1.00".
proc datasheet::sizes {devices} {
    if {[llength $devices] == 0} {
        return "none"
    }
    set counts [dict create]
    foreach device $devices {
        lassign $device model width length
        regsub {^sky130_fd_pr__} $model "" model
        regsub {_01v8(_hvt)?$} $model "" kind
        dict incr counts "$kind [format %.2f $width]"
    }
    set words {}
    foreach key [lsort [dict keys $counts]] {
        lassign $key kind width
        lappend words "[dict get $counts $key] $kind $width"
    }
    return [join $words ", "]
}

# Width and height of a macro in a LEF file, in um. Each file is read once.
proc datasheet::size {path cell} {
    variable macros
    if {![info exists macros($path)]} {
        set macros($path) [lef::macros $path]
    }
    set macro [lef::macro $macros($path) $cell]
    return [list [dict get $macro width] [dict get $macro height]]
}

# ---- timing and energy ----------------------------------------------------------
# Area (um2), rise and fall delay and transition (ps), the sum of rise and fall
# energy (fJ) and the input capacitance (fF) at the common point.
proc datasheet::point {path cell arc} {
    variable slew
    variable load
    lassign $arc input output
    set text [files::read $path]
    set templates [dict create]
    foreach name {delay_7x7 energy_7x7} {
        if {![catch {liberty::template $text $name} found]} {
            dict set templates $name $found
        }
    }
    set group [lindex [liberty::parse [liberty::cell_text $text $cell]] 0]
    set pin [liberty::pin $group $output]
    set figures [dict create area [liberty::attribute $group area] \
        capacitance [expr {1000.0 * [liberty::attribute [liberty::pin $group $input] capacitance]}]]
    set energy 0.0
    foreach edge {rise fall} {
        set timing [liberty::arc_with $pin timing $input cell_$edge]
        dict set figures delay_$edge [expr {1000.0 * [liberty::value $timing cell_$edge $slew $load $templates]}]
        set timing [liberty::arc_with $pin timing $input ${edge}_transition]
        dict set figures slew_$edge [expr {1000.0 * [liberty::value $timing ${edge}_transition $slew $load $templates]}]
        set power [liberty::arc_with $pin internal_power $input ${edge}_power]
        set energy [expr {$energy + 1000.0 * [liberty::value $power ${edge}_power $slew $load $templates]}]
    }
    dict set figures energy $energy
    return $figures
}

# Each figure of the furow cell over the same figure of its twin.
proc datasheet::ratios {own twin} {
    set found [dict create]
    dict for {key value} $own {
        set other [dict get $twin $key]
        if {$other == 0} {
            error "the twin's $key is zero, so no ratio can be given"
        }
        dict set found $key [expr {$value / $other}]
    }
    return $found
}

# ---- one row ------------------------------------------------------------------
proc datasheet::row {cell cdl lef} {
    lassign [size $lef $cell] width height
    set devices [devices $cdl $cell]
    return [dict create cell $cell width $width height $height \
        sites [expr {round($width / $template::site_width)}] \
        area [expr {$width * $height}] transistors [llength $devices] sizes [sizes $devices]]
}

proc datasheet::rows {} {
    variable rows
    variable root
    variable kit
    set found {}
    foreach {cell arc twin twin_arc} $rows {
        lappend found [row $cell [file join $root cells cdl $cell.cdl] [own_lef]]
        lappend found [row $twin [file join $kit cdl sky130_fd_sc_hd.cdl] [file join $kit lef sky130_fd_sc_hd.lef]]
    }
    return $found
}

# Four lines for each logic cell: the cell, its twin from this build, their
# ratio and the twin as the kit's shipped Liberty gives it.
proc datasheet::comparisons {} {
    variable rows
    set found {}
    foreach {cell arc twin twin_arc} $rows {
        if {[llength $arc] == 0} continue
        set own [point [own_liberty] $cell $arc]
        set same [point [twin_liberty] $twin $twin_arc]
        lappend found [list $cell "furow" $own] [list $twin "this build" $same] \
            [list "" "ratio" [ratios $own $same]] [list $twin "kit Liberty" [point [kit_liberty] $twin $twin_arc]]
    }
    return $found
}

# ---- tables ---------------------------------------------------------------------
proc datasheet::table {header lines} {
    set widths {}
    foreach column $header {
        lappend widths [string length $column]
    }
    foreach line $lines {
        set index 0
        foreach value $line {
            lset widths $index [expr {max([lindex $widths $index], [string length $value])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set text "$rule\n"
    foreach line [list $header {*}$lines] {
        set cells {}
        foreach value $line width $widths {
            lappend cells [format "%-${width}s" $value]
        }
        append text [string trimright [join $cells "  "]] \n
        if {$line eq $header} {
            append text "$rule\n"
        }
    }
    append text "$rule\n"
    return $text
}

proc datasheet::cell_table {rows} {
    set lines {}
    foreach row $rows {
        set line [list [dict get $row cell] \
            [format "%.2f x %.2f" [dict get $row width] [dict get $row height]] \
            [dict get $row sites] [format %.4f [dict get $row area]] \
            [dict get $row transistors] [dict get $row sizes]]
        lappend lines $line
    }
    return [table {Cell "Size (um)" Sites "Area (um2)" Transistors "Devices (count, kind, W in um)"} $lines]
}

proc datasheet::timing_table {comparisons} {
    set lines {}
    foreach item $comparisons {
        lassign $item cell source figures
        set number [expr {$source eq "ratio" ? "%.2f" : "%.1f"}]
        set line [list $cell $source [format %.2f [dict get $figures area]]]
        foreach key {delay_rise delay_fall slew_rise slew_fall energy} {
            lappend line [format $number [dict get $figures $key]]
        }
        lappend line [format %.2f [dict get $figures capacitance]]
        lappend lines $line
    }
    return [table {Cell Figures "Area (um2)" "Rise delay (ps)" "Fall delay (ps)" "Rise transition (ps)" \
        "Fall transition (ps)" "Energy, rise + fall (fJ)" "Input capacitance (fF)"} $lines]
}

# Every signal pin with the li1 track crossings at which an mcon fits inside it.
proc datasheet::pin_table {} {
    variable rows
    set cells {}
    foreach {cell arc twin twin_arc} $rows {
        lappend cells $cell
    }
    set lines {}
    foreach item [crossings::of_library [own_lef] $cells] {
        lassign $item cell pin points
        lappend lines [list $cell $pin [llength $points] \
            [join [lmap point $points {format "(%.2f, %.2f)" {*}$point}] ", "]]
    }
    return [table {Cell Pin Crossings "Track crossings (x, y in um)"} $lines]
}

proc datasheet::template_table {} {
    namespace upvar ::template row_height height site site site_width site_width \
        met1_rail_width met1 li1_rail_width li1 rail_mcon_pitch pitch rail_mcon_first first \
        nwell nwell nwell_overhang overhang nsdm nsdm psdm psdm hvtp hvtp tap_nsdm tap_nsdm \
        tap_psdm tap_psdm li1_x li1_x li1_y li1_y met1 met1_tracks met2 met2_tracks tap_distance tap_distance
    set span {{range} {join $range " to "}}
    set lines [list \
        [list "Row height" "$height"] \
        [list "Site" "$site, $site_width x $height"] \
        [list "met1 rails" "$met1 wide, centred on y = 0 and $height"] \
        [list "li1 rails" "$li1 wide, centred on the same lines"] \
        [list "Rail mcon pitch" "$pitch, first at x = $first"] \
        [list "nwell" "y [apply $span $nwell], $overhang past each side"] \
        [list "nsdm" "y [apply $span $nsdm], full width"] \
        [list "psdm" "y [apply $span $psdm], full width"] \
        [list "nsdm of fu_tap" "y [join [lmap range $tap_nsdm {apply $span $range}] { and }]"] \
        [list "psdm of fu_tap" "y [join [lmap range $tap_psdm {apply $span $range}] { and }]"] \
        [list "hvtp" "y [apply $span $hvtp], full width"] \
        [list "li1 tracks" "x = [lindex $li1_x 0] + [lindex $li1_x 1] i, y = [lindex $li1_y 0] + [lindex $li1_y 1] j"] \
        [list "met1 tracks" "[lindex $met1_tracks 1] pitch, offset [lindex $met1_tracks 0]"] \
        [list "met2 tracks" "[lindex $met2_tracks 1] pitch, offset [lindex $met2_tracks 0]"] \
        [list "Pins" "li1, each covering at least $template::pin_crossings li1 track crossings"] \
        [list "Taps" "$template::tap_cell, every row cell within $tap_distance um of a tap"]]
    return [table {Item "Value (um)"} $lines]
}

# ---- output ---------------------------------------------------------------------
proc datasheet::write_part {path sources text} {
    set banner ".. Generated by harness/datasheet.tcl from $sources. Do not edit.\n\n"
    set channel [open $path.part w]
    puts -nonewline $channel $banner$text
    close $channel
    file rename -force $path.part $path
}

proc datasheet::write {folder} {
    variable corner
    file mkdir $folder
    set rows [rows]
    set comparisons [comparisons]
    set pins [pin_table]
    write_part [file join $folder template.rst] "tech/source.tcl" [template_table]
    write_part [file join $folder cells.rst] \
        "lib/source/furow_source.lef, cells/cdl and the kit's\n.. sky130_fd_sc_hd LEF and CDL" [cell_table $rows]
    write_part [file join $folder pins.rst] \
        "lib/source/furow_source.lef\n.. by the crossing count of harness/pin_crossings.tcl" $pins
    write_part [file join $folder timing.rst] \
        "lib/source/furow_source__$corner.lib,\n.. build/lib/kit/kit_twins__$corner.lib (make twins) and the kit's sky130_fd_sc_hd__$corner.lib" \
        [timing_table $comparisons]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh harness/datasheet.tcl FOLDER"
        exit 2
    }
    if {[catch {datasheet::write [lindex $argv 0]} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
