# ==============================================================================
# stub_classify.tcl : stand-in for harness/classify.tcl in the report test
# ==============================================================================
# REPORT_STUB_CLASS is the class printed, or "garbled" for an unreadable report.

set class [expr {[info exists env(REPORT_STUB_CLASS)] ? $env(REPORT_STUB_CLASS) : "open"}]
set path [lindex $argv 0]
if {![file readable $path] || $class eq "garbled"} {
    puts stderr "classify: $path is cut off before the net counts"
    exit 1
}
puts "[file rootname [file tail $path]]: $class (layout 7 nets, 2 devices; schematic 6 nets, 2 devices)"
puts "    layout net A has no device"
exit 0
