# ==============================================================================
# stub_lvs.tcl : stand-in for harness/lvs.tcl in the report test
# ==============================================================================
# REPORT_STUB_LVS sets the exit status (default 1, a mismatch).

set options [dict create {*}$argv]
set code [expr {[info exists env(REPORT_STUB_LVS)] ? $env(REPORT_STUB_LVS) : 1}]
if {$code != 2} {
    set channel [open [file join [dict get $options -out] [dict get $options -cell].out] w]
    puts $channel "stub netgen report"
    close $channel
} else {
    puts stderr "lvs: netgen gave no verdict"
}
exit $code
