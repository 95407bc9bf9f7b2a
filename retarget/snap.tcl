# ==============================================================================
# snap.tcl : pins grown onto two li1 track crossings
# ==============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] harness pin_crossings.tcl]

namespace eval snap {
    # Layers that carry li1: the wire and every contact to or from it
    variable li1_layers {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont}
}

# ---- geometry ---------------------------------------------------------------
proc snap::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Gaps between two rectangles along x and y (0 where they overlap).
proc snap::gaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}] [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]]
}

# ---- nets -------------------------------------------------------------------
# li1 shapes as a list of {net rect}, where shapes that touch share a net.
proc snap::nets {layout} {
    variable li1_layers
    set shapes {}
    dict for {layer rects} [dict get $layout layers] {
        if {$layer in $li1_layers} {
            lappend shapes {*}$rects
        }
    }
    set count [llength $shapes]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[touch [lindex $shapes $i] [lindex $shapes $j]]} {
                lset parent [root $parent $i] [root $parent $j]
            }
        }
    }
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        lappend found [list [root $parent $i] [lindex $shapes $i]]
    }
    return $found
}

proc snap::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc snap::net_of {nets box} {
    foreach item $nets {
        lassign $item net rect
        if {[touch $rect $box]} {
            return $net
        }
    }
    return ""
}

# ---- crossings --------------------------------------------------------------
proc snap::boxes {template width height} {
    set half [expr {[stretch::units $template [stretch::value $template pin_contact]] / 2}]
    lassign [stretch::value $template li1_x] x0 xp
    lassign [stretch::value $template li1_y] y0 yp
    set x0 [stretch::units $template $x0]
    set xp [stretch::units $template $xp]
    set y0 [stretch::units $template $y0]
    set yp [stretch::units $template $yp]
    set found {}
    for {set y $y0} {$y + $half <= $height} {incr y $yp} {
        for {set x $x0} {$x + $half <= $width} {incr x $xp} {
            lappend found [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        }
    }
    return $found
}

proc snap::crossings {rects boxes} {
    set found {}
    foreach box $boxes {
        if {[crossings::covered $box $rects]} {
            lappend found $box
        }
    }
    return $found
}

# ---- snapping ---------------------------------------------------------------
# Grows every signal pin under the wanted count of crossings, one track at a
# time, with a pad from one of its shapes to the next crossing. A pad that
# would come closer than the spacing to another net's li1 is not drawn, and
# the stop is logged with its gap. Returns {layout log misses}.
proc snap::pins {layout template table cell} {
    set spacing [dict get $table settings spacing li1]
    set wanted [stretch::value $template pin_crossings]
    lassign [dict get $layout properties FIXED_BBOX] -> -> width height
    set boxes [boxes $template $width $height]
    set log {}
    set misses {}

    foreach label [dict get $layout labels] {
        if {[dict get $label layer] ne "locali" || ![string match "* signal *" "[dict get $label port] "]} continue
        set name [dict get $label text]
        set nets [nets $layout]
        set net [net_of $nets [dict get $label box]]
        set own {}
        set others {}
        foreach item $nets {
            lassign $item owner rect
            if {$owner == $net} {
                lappend own $rect
            } else {
                lappend others $rect
            }
        }
        set have [crossings $own $boxes]

        while {[llength $have] < $wanted} {
            set best ""
            foreach box $boxes {
                if {$box in $have} continue
                lassign $box bx1 by1 bx2 by2
                foreach rect $own {
                    lassign $rect x1 y1 x2 y2
                    # a pad along a shape's row or column, out to the box
                    if {!(($by1 < $y2 && $by2 > $y1) || ($bx1 < $x2 && $bx2 > $x1))} continue
                    set pad [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
                                  [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
                    set gap ""
                    foreach other $others {
                        lassign [gaps $pad $other] dx dy
                        if {$dx < $spacing && $dy < $spacing} {
                            set gap [expr {max($dx, $dy)}]
                            break
                        }
                    }
                    set grown [expr {([lindex $pad 2] - [lindex $pad 0]) * ([lindex $pad 3] - [lindex $pad 1])}]
                    if {$gap ne ""} {
                        set line "$cell $name: pad to ([stretch::um [expr {($bx1 + $bx2) / 2}]], [stretch::um [expr {($by1 + $by2) / 2}]]) stopped [stretch::um $gap] um from another net"
                        if {$line ni $log} {
                            lappend log $line
                        }
                        continue
                    }
                    if {$best eq "" || $grown < [lindex $best 1]} {
                        set best [list $pad $grown $box]
                    }
                }
            }
            if {$best eq ""} break
            lassign $best pad grown box
            set layers [dict get $layout layers]
            dict lappend layers locali $pad
            dict set layout layers $layers
            lappend own $pad
            set have [crossings $own $boxes]
            lappend log "$cell $name: pad [join [lmap v $pad {stretch::um $v}]] reaches ([stretch::um [expr {([lindex $box 0] + [lindex $box 2]) / 2}]], [stretch::um [expr {([lindex $box 1] + [lindex $box 3]) / 2}]])"
        }
        if {[llength $have] < $wanted} {
            lappend misses "$cell $name: [llength $have] crossings, under $wanted"
        }
    }
    return [list $layout $log $misses]
}
