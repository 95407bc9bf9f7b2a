# ==============================================================================
# stretch.tcl : source layout through the cut lines into the target rows
# ==============================================================================

namespace eval stretch {
    # Every layer a source cell may hold, and those that no cut may stretch
    variable known {
        nwell pwell ndiff pdiff psubdiff nsubdiff poly
        scnmos scpmoshvt nmos pmos
        ndiffc pdiffc polycont psubdiffcont nsubdiffcont
        locali viali metal1
    }
    variable rigid {
        scnmos scpmoshvt nmos pmos
        ndiffc pdiffc polycont psubdiffcont nsubdiffcont viali
    }
    variable pdiff_layers {pdiff pdiffc scpmoshvt pmos}
    variable ndiff_layers {ndiff ndiffc scnmos nmos}

    # Target nwell enclosure of pdiff and spacing to ndiff (diff/tap.8, diff/tap.9)
    variable nwell_enclosure 0.18
    variable nwell_spacing   0.34
}

# ---- templates --------------------------------------------------------------
# Both templates define namespace template, so each is read into its own.
proc stretch::template {path name} {
    namespace eval ::templates::$name [list source $path]
    return ::templates::${name}::template
}

proc stretch::value {template name} {
    return [set ${template}::$name]
}

proc stretch::units {template um} {
    return [${template}::units $um]
}

# ---- rails ------------------------------------------------------------------
# Rail pieces lie wholly within a rail band, centred on y = 0 or the row
# height. They are redrawn, so they are neither mapped nor tested.
proc stretch::is_rail {template layer rect} {
    switch -- $layer {
        metal1        { set width [value $template met1_rail_width] }
        locali - viali { set width [value $template li1_rail_width] }
        default       { return 0 }
    }
    set half [expr {[units $template $width] / 2.0}]
    lassign $rect x1 y1 x2 y2
    foreach centre [list 0 [units $template [value $template row_height]]] {
        if {$y1 >= $centre - $half && $y2 <= $centre + $half} {
            return 1
        }
    }
    return 0
}

# ---- source outline ---------------------------------------------------------
# Width in units of a source cell, whose outline and rails must follow the
# source template.
proc stretch::source_width {layout template cell} {
    set properties [dict get $layout properties]
    if {![dict exists $properties FIXED_BBOX]} {
        error "$cell has no FIXED_BBOX"
    }
    lassign [dict get $properties FIXED_BBOX] left bottom right top
    set height [units $template [value $template row_height]]
    set site [units $template [value $template site_width]]
    if {$left != 0 || $bottom != 0 || $top != $height || $right <= 0 || $right % $site != 0} {
        error "$cell has the outline ($left $bottom $right $top), not a whole number of [value $template site] sites in a [value $template row_height] um row"
    }
    if {![dict exists [dict get $layout layers] metal1]} {
        error "$cell has no metal1 rails"
    }
    set half [expr {[units $template [value $template met1_rail_width]] / 2}]
    # Magic splits a rail around its mcons, so the outer strips must span the cell
    foreach centre [list 0 $height] {
        set low 0
        set high 0
        foreach rect [dict get $layout layers metal1] {
            lassign $rect x1 y1 x2 y2
            if {$x1 == 0 && $x2 == $right && $y1 == $centre - $half && $y2 <= $centre + $half} {
                set low 1
            }
            if {$x1 == 0 && $x2 == $right && $y2 == $centre + $half && $y1 >= $centre - $half} {
                set high 1
            }
        }
        if {!($low && $high)} {
            error "$cell has no full-width metal1 rail at y = [format %g [expr {$centre * 0.005}]] um"
        }
    }
    return $right
}

# ---- cuts -------------------------------------------------------------------
proc stretch::cuts_on {cuts axis} {
    set found {}
    foreach cut $cuts {
        lassign $cut on at delta
        if {$on eq $axis} {
            lappend found [list $at $delta]
        }
    }
    return [lsort -integer -index 0 $found]
}

proc stretch::total {cuts} {
    set sum 0
    foreach cut $cuts {
        incr sum [lindex $cut 1]
    }
    return $sum
}

# A coordinate moves by every delta whose cut lies strictly below it, so an
# edge on a cut stays where it is.
proc stretch::map {value cuts} {
    set moved $value
    foreach cut $cuts {
        lassign $cut at delta
        if {$at < $value} {
            incr moved $delta
        }
    }
    return $moved
}

proc stretch::map_rect {rect xcuts ycuts} {
    lassign $rect x1 y1 x2 y2
    return [list [map $x1 $xcuts] [map $y1 $ycuts] [map $x2 $xcuts] [map $y2 $ycuts]]
}

proc stretch::um {units} {
    return [format %.3f [expr {$units * 0.005}]]
}

# Every refusal of a table on a layout, as a list of messages.
proc stretch::refusals {layout table source target cell} {
    variable known
    variable rigid
    variable pdiff_layers
    variable ndiff_layers
    variable nwell_enclosure
    variable nwell_spacing

    set found {}
    set width [source_width $layout $source $cell]
    set height [units $source [value $source row_height]]
    set xcuts [cuts_on [dict get $table cuts] x]
    set ycuts [cuts_on [dict get $table cuts] y]

    dict for {layer rects} [dict get $layout layers] {
        if {$layer ni $known} {
            lappend found "$cell: unknown layer $layer"
        }
    }

    foreach {axis cuts limit} [list x $xcuts $width y $ycuts $height] {
        foreach cut $cuts {
            set at [lindex $cut 0]
            if {$at <= 0 || $at >= $limit} {
                lappend found "$cell: cut $axis = [um $at] lies outside the cell (0 to [um $limit])"
                continue
            }
            dict for {layer rects} [dict get $layout layers] {
                if {$layer ni $rigid} continue
                foreach rect $rects {
                    if {[is_rail $source $layer $rect]} continue
                    lassign $rect x1 y1 x2 y2
                    lassign [expr {$axis eq "x" ? [list $x1 $x2] : [list $y1 $y2]}] low high
                    if {$low <= $at && $at < $high} {
                        lappend found "$cell: cut $axis = [um $at] stretches $layer ([join [lmap v $rect {um $v}]])"
                    }
                }
            }
        }
    }

    set sites [expr {$width / [units $source [value $source site_width]]}]
    set wanted_x [expr {[units $target [value $target site_width]] * $sites - $width}]
    set wanted_y [expr {[units $target [value $target row_height]] - $height}]
    if {[total $xcuts] != $wanted_x} {
        lappend found "$cell: the x deltas add up to [um [total $xcuts]] um, not the [um $wanted_x] um of $sites target sites"
    }
    if {[total $ycuts] != $wanted_y} {
        lappend found "$cell: the y deltas add up to [um [total $ycuts]] um, not the [um $wanted_y] um between the row heights"
    }

    set nwell_bottom [units $target [lindex [value $target nwell] 0]]
    set lowest_pdiff [expr {$nwell_bottom + [units $target $nwell_enclosure]}]
    set highest_ndiff [expr {$nwell_bottom - [units $target $nwell_spacing]}]
    dict for {layer rects} [dict get $layout layers] {
        foreach rect $rects {
            lassign [map_rect $rect $xcuts $ycuts] x1 y1 x2 y2
            if {$layer in $pdiff_layers && $y1 < $lowest_pdiff} {
                lappend found "$cell: $layer ([join [lmap v $rect {um $v}]]) starts at y = [um $y1], less than [format %g $nwell_enclosure] inside the target nwell"
            }
            if {$layer in $ndiff_layers && $y2 > $highest_ndiff} {
                lappend found "$cell: $layer ([join [lmap v $rect {um $v}]]) ends at y = [um $y2], less than [format %g $nwell_spacing] below the target nwell"
            }
        }
    }
    return $found
}

# ---- rails after the stretch ----------------------------------------------------
# The target met1 rail is wider than the source one, so its inner edge moves
# 0.005 um into the cell, and a shape that sat at the spacing from a source
# rail ends under it unless a cut lies between the two. Every li1 and met1
# shape is held to the redrawn rails: one that touched a source rail must
# still touch it, and any other must keep the table's spacing.
proc stretch::rail_refusals {layout table source target cell} {
    set found {}
    set xcuts [cuts_on [dict get $table cuts] x]
    set ycuts [cuts_on [dict get $table cuts] y]
    set source_height [units $source [value $source row_height]]
    set target_height [units $target [value $target row_height]]
    set carried {locali {li1} viali {li1 met1} metal1 {met1}}
    set widths [dict create \
        li1  [list [units $source [value $source li1_rail_width]] [units $target [value $target li1_rail_width]]] \
        met1 [list [units $source [value $source met1_rail_width]] [units $target [value $target met1_rail_width]]]]

    dict for {layer rects} [dict get $layout layers] {
        if {![dict exists $carried $layer]} continue
        foreach rect $rects {
            if {[is_rail $source $layer $rect]} continue
            lassign $rect x1 y1 x2 y2
            lassign [map_rect $rect $xcuts $ycuts] -> ty1 -> ty2
            foreach metal [dict get $carried $layer] {
                lassign [dict get $widths $metal] source_width target_width
                set spacing [dict get $table settings spacing $metal]
                set rule [dict get $table rules spacing $metal]
                foreach side {bottom top} source_centre [list 0 $source_height] target_centre [list 0 $target_height] {
                    set touched [expr {$y1 <= $source_centre + $source_width / 2 && $y2 >= $source_centre - $source_width / 2}]
                    if {$side eq "bottom"} {
                        set gap [expr {$ty1 - ($target_centre + $target_width / 2)}]
                        set advice "add [um [expr {$spacing - max($gap, 0)}]] um of y cuts below y = [um $y1]"
                    } else {
                        set gap [expr {($target_centre - $target_width / 2) - $ty2}]
                        set advice "move [um [expr {$spacing - max($gap, 0)}]] um of y delta to cuts at or above y = [um $y2]"
                    }
                    set shape "$layer ([join [lmap v $rect {um $v}]])"
                    if {$touched && $gap > 0} {
                        lappend found "$cell: $shape touches the $side $metal rail in the source and lies [um $gap] um from it after the stretch; the cuts between them must go"
                    } elseif {!$touched && $gap < $spacing} {
                        lappend found "$cell: $shape lies [um $gap] um from the $side $metal rail after the stretch, under the [um $spacing] um of $rule; $advice"
                    }
                }
            }
        }
    }
    return $found
}

# ---- target layout ----------------------------------------------------------
proc stretch::rails {target width} {
    set height [units $target [value $target row_height]]
    set li [expr {[units $target [value $target li1_rail_width]] / 2}]
    set m1 [expr {[units $target [value $target met1_rail_width]] / 2}]
    set pitch [units $target [value $target rail_mcon_pitch]]
    set first [units $target [value $target rail_mcon_first]]
    set half [expr {[units $target [value $target pin_contact]] / 2}]
    set shapes [dict create locali {} viali {} metal1 {}]
    foreach centre [list 0 $height] {
        dict lappend shapes locali [list 0 [expr {$centre - $li}] $width [expr {$centre + $li}]]
        dict lappend shapes metal1 [list 0 [expr {$centre - $m1}] $width [expr {$centre + $m1}]]
        for {set x $first} {$x + $half <= $width} {incr x $pitch} {
            dict lappend shapes viali [list [expr {$x - $half}] [expr {$centre - $half}] [expr {$x + $half}] [expr {$centre + $half}]]
        }
    }
    return $shapes
}

# Full-width rows of a template value {from to}, as a mask hint.
proc stretch::hint {target width rows} {
    set values {}
    foreach row $rows {
        lassign $row from to
        lappend values 0 [units $target $from] $width [units $target $to]
    }
    return [join $values]
}

proc stretch::apply {layout table source target cell} {
    set xcuts [cuts_on [dict get $table cuts] x]
    set ycuts [cuts_on [dict get $table cuts] y]
    set width [map [source_width $layout $source $cell] $xcuts]
    set height [units $target [value $target row_height]]
    set overhang [units $target [value $target nwell_overhang]]

    # mapped shapes, with the rails and nwell left for redrawing
    set layers [dict create]
    dict for {layer rects} [dict get $layout layers] {
        set kept {}
        foreach rect $rects {
            if {$layer eq "nwell" || [is_rail $source $layer $rect]} continue
            lappend kept [map_rect $rect $xcuts $ycuts]
        }
        dict set layers $layer $kept
    }
    lassign [value $target nwell] low high
    dict set layers nwell [list [list -$overhang [units $target $low] [expr {$width + $overhang}] [units $target $high]]]
    dict for {layer rects} [rails $target $width] {
        dict lappend layers $layer {*}$rects
    }

    # labels: rail ports take the new rails
    set m1 [expr {[units $target [value $target met1_rail_width]] / 2}]
    set labels {}
    foreach label [dict get $layout labels] {
        set box [dict get $label box]
        if {[is_rail $source [dict get $label layer] $box]} {
            set centre [expr {[lindex $box 1] < 0 ? 0 : $height}]
            dict set label box [list 0 [expr {$centre - $m1}] $width [expr {$centre + $m1}]]
        } else {
            dict set label box [map_rect $box $xcuts $ycuts]
        }
        lappend labels $label
    }

    # properties: outline, site and the implant rows of the target
    set old [dict get $layout properties]
    set tap [expr {$cell eq [value $source tap_cell]}]
    set properties [dict create FIXED_BBOX "0 0 $width $height" LEFclass [dict get $old LEFclass] \
        LEFsite [value $target site] LEFsymmetry [dict get $old LEFsymmetry]]
    dict set properties MASKHINTS_HVTP [hint $target $width [list [value $target hvtp]]]
    if {[dict exists $old MASKHINTS_NPC]} {
        dict set properties MASKHINTS_NPC [hint $target $width [list [value $target npc]]]
    }
    if {$tap} {
        dict set properties MASKHINTS_NSDM [hint $target $width [value $target tap_nsdm]]
        dict set properties MASKHINTS_PSDM [hint $target $width [value $target tap_psdm]]
    } else {
        dict set properties MASKHINTS_NSDM [hint $target $width [list [value $target nsdm]]]
        dict set properties MASKHINTS_PSDM [hint $target $width [list [value $target psdm]]]
    }
    foreach key [lsort [dict keys $old]] {
        if {![dict exists $properties $key] && ![string match MASKHINTS_* $key]} {
            dict set properties $key [dict get $old $key]
        }
    }

    return [dict create header [dict get $layout header] layers $layers labels $labels properties $properties]
}

# ---- free windows -----------------------------------------------------------
# Ranges of cut positions on one axis that stretch no gate or contact. A cut
# at c stretches every rigid shape with low <= c < high.
proc stretch::windows {layout source cell axis} {
    variable rigid
    set limit [expr {$axis eq "x" ? [source_width $layout $source $cell] : [units $source [value $source row_height]]}]
    set blocked {}
    dict for {layer rects} [dict get $layout layers] {
        if {$layer ni $rigid} continue
        foreach rect $rects {
            if {[is_rail $source $layer $rect]} continue
            lassign $rect x1 y1 x2 y2
            lappend blocked [expr {$axis eq "x" ? [list $x1 $x2] : [list $y1 $y2]}]
        }
    }
    set free {}
    set from 1
    foreach span [lsort -integer -index 0 $blocked] {
        lassign $span low high
        if {$low - 1 >= $from} {
            lappend free [list $from [expr {$low - 1}]]
        }
        set from [expr {max($from, $high)}]
    }
    if {$limit - 1 >= $from} {
        lappend free [list $from [expr {$limit - 1}]]
    }
    return $free
}
