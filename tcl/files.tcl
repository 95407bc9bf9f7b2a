# ==============================================================================
# files.tcl : whole-file reads and writes for every script
# ==============================================================================

namespace eval files {}

proc files::read {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel
    return $text
}

# Written through a temporary file, so a reader never sees half a file.
proc files::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}
