# ==============================================================================
# sequence_bench.tcl : input-sequence bench of a gate from its state table
# ==============================================================================
# Usage: tclsh char/sequence_bench.tcl -cell CELL -name NAME -out DECK
#
# Writes an ngspice bench that drives the cell through every input edge of
# every reachable state, in steps of 2 ns, and counts the samples of each
# output, taken 0.1 ns before a step ends, that lie more than 10% of the
# supply from the state table. The walk takes an untaken edge of the present
# state where there is one, the lowest input first, and otherwise the
# shortest way to the nearest state that still has one.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bench {
    variable step_ns   2
    variable ramp_ns   0.05
    variable sample_ns 1.9
    variable load      5f
    variable share     0.1
}

# ---- walk -------------------------------------------------------------------
proc bench::next_state {model state at} {
    lassign $state vector stored
    set flipped [lreplace $vector $at $at [expr {1 - [lindex $vector $at]}]]
    return [list $flipped [model::settle $model $flipped $stored]]
}

# The vectors of a walk from the all-low vector over every edge of every
# reachable state, and the number of states and edges it covers.
proc bench::walk {model} {
    set width [llength [dict get $model inputs]]
    set states [dict keys [model::walk $model]]
    set untaken [dict create]
    foreach state $states {
        for {set at 0} {$at < $width} {incr at} {
            dict set untaken [list $state $at] 1
        }
    }
    set edges [dict size $untaken]
    set first [lrepeat $width 0]
    set state [list $first [model::determined $model $first]]
    if {$state ni $states} {
        error "[dict get $model cell]: the all-low vector is not a reachable state"
    }
    set vectors [list $first]
    while {[dict size $untaken] > 0} {
        set route [bench::route $model $state $untaken $width]
        foreach at $route {
            dict unset untaken [list $state $at]
            set state [bench::next_state $model $state $at]
            lappend vectors [lindex $state 0]
        }
    }
    return [list $vectors [llength $states] $edges]
}

# Inputs to flip, in order, that end with an untaken edge: breadth first over
# the states, the lowest input first.
proc bench::route {model state untaken width} {
    set routes [dict create $state {}]
    set queue [list $state]
    while {[llength $queue] > 0} {
        set queue [lassign $queue here]
        for {set at 0} {$at < $width} {incr at} {
            if {[dict exists $untaken [list $here $at]]} {
                return [concat [dict get $routes $here] $at]
            }
        }
        for {set at 0} {$at < $width} {incr at} {
            set next [bench::next_state $model $here $at]
            if {![dict exists $routes $next]} {
                dict set routes $next [concat [dict get $routes $here] $at]
                lappend queue $next
            }
        }
    }
    error "[dict get $model cell]: an untaken edge cannot be reached"
}

# Output levels after each vector of the walk.
proc bench::expected {model vectors} {
    set stored [model::determined $model [lindex $vectors 0]]
    set levels {}
    foreach vector $vectors {
        set stored [model::settle $model $vector $stored]
        lappend levels [model::output_values $model $vector $stored]
    }
    return $levels
}

# ---- deck -------------------------------------------------------------------
# Lines of at most about 80 characters, the first after a lead, the rest
# continued with +.
proc bench::wrapped {lead words} {
    set lines {}
    set line $lead
    foreach word $words {
        if {[string length $line] + [string length $word] > 78 && $line ne $lead} {
            lappend lines $line
            set line "+            "
        }
        append line " " $word
    }
    lappend lines $line
    return $lines
}

proc bench::deck {model name vectors states edges} {
    variable step_ns
    variable ramp_ns
    variable sample_ns
    variable load
    variable share
    set cell [dict get $model cell]
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set steps [llength $vectors]
    set rule [string repeat = 78]

    set lines [list "* $cell through every input edge of every reachable state" \
        "* $rule" "* ${name}_sequences.sp : [string toupper $name] input sequences over one session" "* $rule" \
        "* Written by char/sequence_bench.tcl from cells/model/$cell.table." \
        "* Steps of $step_ns ns, inputs ([join $inputs { }]):"]
    foreach chunk [bench::chunks [lmap vector $vectors {join $vector ""}] 16] {
        lappend lines "*   [join $chunk { }]"
    }
    lappend lines "* These cover the $edges input edges of the $states reachable states, so every" \
        "* set, reset and hold is seen at least once. Outputs are sampled [format %g [expr {$step_ns - $sample_ns}]] ns before" \
        "* each step ends." ""

    # cell, supply and loads
    lappend lines "Xdut [join [bench::port_nodes $model]] $cell" "Vdd  vdd 0 {vdd}"
    foreach output $outputs {
        lappend lines "C[string tolower $output]   $output   0 $load"
    }
    lappend lines "" "* ---- inputs [string repeat - 66]"

    # one unit source and one scaled source for each input
    foreach input $inputs at [lsearch -all $inputs *] {
        set words [list "PWL(0 [lindex $vectors 0 $at]"]
        for {set k 1} {$k < $steps} {incr k} {
            set before [lindex $vectors $k-1 $at]
            set after [lindex $vectors $k $at]
            if {$before != $after} {
                set time [expr {$k * $step_ns}]
                lappend words "${time}n $before" "[format %gn [expr {$time + $ramp_ns}]] $after"
            }
        }
        lset words end "[lindex $words end])"
        lappend lines {*}[bench::wrapped "V[string tolower $input]   u[string tolower $input]  0" $words]
    }
    foreach input $inputs {
        lappend lines "E[string tolower $input]   $input   0 u[string tolower $input] 0 {vdd}"
    }

    # samples against the state table
    set expected [bench::expected $model $vectors]
    lappend lines "" ".control" "tran 5p [expr {$steps * $step_ns}]n"
    foreach output $outputs at [lsearch -all $outputs *] {
        set values [lmap levels $expected {lindex $levels $at}]
        set compose [bench::wrapped "compose expected_[string tolower $output] values" $values]
        lappend lines {*}$compose
    }
    lappend lines "let supply = v(vdd)\[0\]" "let errors = 0" "let worst = 0"
    foreach output $outputs {
        set node [string tolower $output]
        lappend lines "let step = 0" "repeat $steps" \
            "  let sample = step * ${step_ns}n + ${sample_ns}n" \
            "  meas tran level find v($node) at=\$&sample" \
            "  let miss = abs(level - expected_$node\[step\] * supply) / supply" \
            "  if miss > $share" "    let errors = errors + 1" "  end" \
            "  if miss > worst" "    let worst = miss" "  end" \
            "  let step = step + 1" "end"
    }
    lappend lines "echo \"${name}_sequence_errors = \$&errors\"" "let worst = worst * 100" \
        "echo \"${name}_worst_level_pct = \$&worst\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc bench::chunks {items size} {
    set chunks {}
    for {set k 0} {$k < [llength $items]} {incr k $size} {
        lappend chunks [lrange $items $k [expr {$k + $size - 1}]]
    }
    return $chunks
}

# Ports in the order of the project's CDL: inputs, VGND VNB VPB VPWR, outputs.
proc bench::port_nodes {model} {
    set nodes [dict get $model inputs]
    lappend nodes 0 0 vdd vdd
    return [concat $nodes [dict get $model outputs]]
}

# ---- entry ------------------------------------------------------------------
proc bench::main {arguments} {
    set options [char::options $arguments [dict create cell REQUIRED name REQUIRED out REQUIRED \
        tables [file join $char::root cells model]]]
    dict with options {}
    set model [char::model_of $tables $cell]
    if {[llength [dict get $model inputs]] == 0} {
        error "$cell has no input to drive"
    }
    lassign [bench::walk $model] vectors states edges
    files::write $out [bench::deck $model $name $vectors $states $edges]
}

if {[info script] eq $::argv0} {
    char::main "sequence_bench [join $argv]" {
        bench::main $argv
    }
}
