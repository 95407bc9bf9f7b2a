# ==============================================================================
# drc_default.tcl : Magic default-style DRC count of one cell
# ==============================================================================
# Usage: CELL=fu_inv_1 GDS=build/gds/fu_inv_1.gds OUT=build/report/fu_inv_1.fast \
#        magic -dnull -noconsole -rcfile $MAGICRC magic/drc_default.tcl

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Magic stays open after an uncaught error, so every failure leaves here.
proc fail {message} {
    puts stderr "drc_default: $message"
    exit 1
}

# ---- read the cell ------------------------------------------------------------
proc read_cell {cell gds} {
    if {![file readable $gds]} {
        error "no GDS $gds"
    }
    drc off
    locking disable
    gds read $gds

    # Magic's load makes an empty cell for an unknown name, which would count as clean.
    if {[cellname list exists $cell] eq "0"} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    lassign [box values] left bottom right top
    if {$right <= $left || $top <= $bottom} {
        error "$cell in $gds is empty"
    }

    # Markers of the outermost shapes lie outside the cell, so the checked area
    # is grown well past the bounding box.
    box grow center 10um
}

# ---- check and count ----------------------------------------------------------
proc count_errors {cell gds out} {
    file delete -force $out
    read_cell $cell $gds

    drc style drc(fast)
    if {[drc list style] ne "drc(fast)"} {
        error "Magic did not switch to drc(fast)"
    }
    drc check
    drc catchup

    # Counted as marker boxes per rule, as the full-rule counts of sign-off are.
    # Magic's own total merges touching markers into tiles and is kept only to
    # cross-check that both agree on zero.
    set tiles [drc list count total]
    if {![string is integer -strict $tiles] || $tiles < 0} {
        error "Magic gave no error count for $cell (got '$tiles')"
    }
    set count 0
    set rules {}
    foreach {why boxes} [drc listall why] {
        if {[llength $boxes] == 0} {
            error "Magic names '$why' on $cell without a marker"
        }
        incr count [llength $boxes]
        lappend rules "$cell WHY [llength $boxes] $why"
    }
    if {($count == 0) != ($tiles == 0)} {
        error "Magic counts $tiles error tiles on $cell but lists $count markers"
    }
    set lines [list "$cell FAST $count" {*}$rules]

    file mkdir [file dirname $out]
    set channel [open $out.part w]
    puts $channel "# [file tail $out] : written by magic/drc_default.tcl from $gds"
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.part $out
    puts [join $lines \n]
}

if {[catch {count_errors [setting CELL] [setting GDS] [setting OUT]} message]} {
    fail $message
}
exit 0
