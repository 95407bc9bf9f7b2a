# ==============================================================================
# pin_crossings.tcl : li1 track crossings where an mcon fits a pin
# ==============================================================================
# Usage: tclsh harness/pin_crossings.tcl TEMPLATE LEF [CELL ...]

source [file join [file dirname [file normalize [info script]]] lef.tcl]

namespace eval crossings {}

# ---- geometry -----------------------------------------------------------------
# Every length is taken in whole nanometres, so an edge that meets an edge is
# compared exactly and not through rounded microns.
proc crossings::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# True when the rectangles together cover the square box {x1 y1 x2 y2}.
proc crossings::covered {box rects} {
    lassign $box bx1 by1 bx2 by2
    set clipped {}
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $bx1)}]
        set y1 [expr {max($y1, $by1)}]
        set x2 [expr {min($x2, $bx2)}]
        set y2 [expr {min($y2, $by2)}]
        if {$x1 >= $x2 || $y1 >= $y2} continue
        lappend clipped [list $x1 $y1 $x2 $y2]
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # every piece between neighbouring edges must lie in some rectangle
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set hit 0
            foreach rect $clipped {
                lassign $rect x1 y1 x2 y2
                if {$x1 <= $xa && $xb <= $x2 && $y1 <= $ya && $yb <= $y2} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                return 0
            }
        }
    }
    return 1
}

# ---- tracks -------------------------------------------------------------------
# Track lines of one axis that lie inside the cell, in nm.
proc crossings::lines {track extent} {
    lassign $track offset pitch
    set found {}
    for {set k 0} {[set at [expr {$offset + $k * $pitch}]] <= $extent + 1e-9} {incr k} {
        lappend found [nm $at]
    }
    return $found
}

# Crossings of one pin, each {x y} in um, in rows from the bottom.
proc crossings::of_pin {pin width height} {
    set layer $::template::pin_layer
    set half [expr {[nm $::template::pin_contact] / 2}]
    set rects {}
    foreach shape [dict get $pin shapes] {
        lassign $shape on x1 y1 x2 y2
        if {$on eq $layer} {
            lappend rects [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
        }
    }
    set found {}
    foreach y [lines $::template::li1_y $height] {
        foreach x [lines $::template::li1_x $width] {
            set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            if {[covered $box $rects]} {
                lappend found [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
            }
        }
    }
    return $found
}

# Every signal pin of the cells: list of {cell pin crossings}.
proc crossings::of_library {lef cells} {
    set macros [lef::macros $lef]
    if {[llength $cells] == 0} {
        set cells [dict keys $macros]
    }
    set found {}
    foreach cell $cells {
        set macro [lef::macro $macros $cell]
        foreach name [lef::signal_pins $macro] {
            set pin [dict get $macro pins $name]
            lappend found [list $cell $name [of_pin $pin [dict get $macro width] [dict get $macro height]]]
        }
    }
    return $found
}

proc crossings::load_template {path} {
    if {![file readable $path]} {
        error "template $path is missing"
    }
    uplevel #0 [list source $path]
    foreach name {li1_x li1_y pin_layer pin_contact pin_crossings} {
        if {![info exists ::template::$name]} {
            error "template $path sets no $name"
        }
    }
}

# ---- report ---------------------------------------------------------------------
proc crossings::report {template lef cells} {
    load_template $template
    set short 0
    foreach item [of_library $lef $cells] {
        lassign $item cell pin found
        set count [llength $found]
        set mark [expr {$count < $::template::pin_crossings ? "short" : ""}]
        if {$mark ne ""} {
            incr short
        }
        puts [format "%-16s %-4s %2d %-5s %s" $cell $pin $count $mark \
            [join [lmap point $found {format "(%.3f, %.3f)" {*}$point}] " "]]
    }
    puts "$short pins under $::template::pin_crossings crossings"
    return $short
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh harness/pin_crossings.tcl TEMPLATE LEF \[CELL ...\]"
        exit 2
    }
    if {[catch {crossings::report [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr "pin_crossings: $message"
        exit 1
    }
}
