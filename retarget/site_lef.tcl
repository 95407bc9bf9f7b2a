# ==============================================================================
# site_lef.tcl : site LEF of a row template
# ==============================================================================
# Usage: tclsh retarget/site_lef.tcl TEMPLATE OUT.lef

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl files.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh retarget/site_lef.tcl TEMPLATE OUT.lef"
    exit 2
}
lassign $argv template out
if {[catch {source $template} message]} {
    puts stderr "site_lef: cannot read $template: $message"
    exit 1
}

set lines [list \
    "# [file tail $out] : written by retarget/site_lef.tcl from $template" \
    "VERSION 5.7 ;" \
    "" \
    "SITE $template::site" \
    "  CLASS CORE ;" \
    "  SYMMETRY Y ;" \
    [format "  SIZE %.3f BY %.3f ;" $template::site_width $template::row_height] \
    "END $template::site" \
    "" \
    "END LIBRARY"]
files::write $out [join $lines \n]\n
