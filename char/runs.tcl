# ==============================================================================
# runs.tcl : lists each cell's characterisation runs for make
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# A cell whose table cannot be read is left out, so that make still parses;
# the Liberty rule that needs the table then stops with the reason.
set found {}
foreach cell [lrange $argv 1 end] {
    if {[catch {char::model_of [lindex $argv 0] $cell} model]} continue
    foreach run [char::runs $model] {
        lappend found $cell/$run
    }
}
puts [join $found]
