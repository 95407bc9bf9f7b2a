# ==============================================================================
# block.test : every-cell testbench on the cells' Verilog models
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set root    $check::root
set scratch [check::scratch block]
cd $root

# Runs the bench through make, with any of its inputs replaced.
proc simulate {args} {
    check::run make --no-print-directory block-sim BLOCK_SIM=$::scratch/sim {*}$args
}

# A copy of a source file with one edit, which must change the text.
proc patched {source name from to note} {
    set text [files::read $source]
    set edited [string map [list $from $to] $text]
    check::expect {$edited ne $text} "the edit for $name no longer applies"
    set path [file join $::scratch $name]
    files::write $path "// deliberate test bug: $note\n$edited"
    return $path
}

# ==============================================================================
# Clean run
# ==============================================================================
check::case bench_passes {
    lassign [simulate] code output
    check::expect {$code == 0} "exit $code: [string range $output end-400 end]"
    check::expect {[regexp -line {^PASS$} $output]} "no PASS line"
    check::expect {[regexp {every_tb: (\d+) waves, (\d+) checks, 0 failed} $output -> waves checks]} \
        "no summary line"
    check::expect {$waves == 26} "$waves waves, expected 26"
    check::expect {$checks >= 200} "only $checks checks"
}

# ==============================================================================
# Failures that must be reported
# ==============================================================================
check::case wrong_expectation_fails {
    set bench [patched block/source/every_tb.v every_tb.v \
        {check(ko === 1'b1 && ab === 1'b0 && cd === 1'b0, "the cleared pipeline holds NULL");} \
        {check(ko === 1'b0 && ab === 1'b0 && cd === 1'b0, "the cleared pipeline holds NULL");} \
        "the cleared pipeline is expected to hold ko low"]
    lassign [simulate BLOCK_BENCH=$bench] code output
    check::expect {$code != 0} "the bench passed"
    check::expect {[regexp -line {^FAIL$} $output]} "no FAIL line"
    check::expect {[regexp {the cleared pipeline holds NULL} $output]} "the failed check is not named"
}

check::case early_acknowledge_fails {
    set netlist [patched block/source/every.v every.v \
        {.A(ab_join), .B(cd_join), .Z(first_done)} \
        {.A(ab_join), .B(ab_join), .Z(first_done)} \
        "the first completion ignores the cd join"]
    lassign [simulate BLOCK_NETLIST=$netlist] code output
    check::expect {$code != 0} "the bench passed"
    check::expect {[regexp {ko stays 1 with 3 of 4 inputs DATA} $output]} "the early acknowledge is not reported"
}

check::case missing_acknowledge_times_out {
    set netlist [patched block/source/every.v every.v \
        {fu_inv_1  ack_first  (.A(first_done), .Y(ko));} {} \
        "ko is left undriven"]
    lassign [simulate BLOCK_NETLIST=$netlist] code output
    check::expect {$code != 0} "the bench passed"
    check::expect {[regexp -line {^FAIL$} $output]} "no FAIL line"
}

check::case missing_model_fails {
    lassign [simulate BLOCK_MODEL=$scratch/absent.v] code output
    check::expect {$code != 0} "make succeeded without the cell models"
    check::expect {![regexp -line {^PASS$} $output]} "PASS printed without the cell models"
}
