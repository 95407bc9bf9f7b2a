# ==============================================================================
# mag_write.tcl : layout dict back into Magic layout text
# ==============================================================================

namespace eval mag {}

proc mag::format {layout} {
    set lines [dict get $layout header]
    dict for {layer rects} [dict get $layout layers] {
        lappend lines "<< $layer >>"
        foreach rect $rects {
            lappend lines "rect [join $rect]"
        }
    }
    if {[llength [dict get $layout labels]]} {
        lappend lines "<< labels >>"
        foreach label [dict get $layout labels] {
            lappend lines "rlabel [dict get $label layer] [join [dict get $label box]] [dict get $label rotation] [dict get $label text]"
            if {[dict get $label port] ne ""} {
                lappend lines [dict get $label port]
            }
        }
    }
    if {[llength [dict get $layout properties]]} {
        lappend lines "<< properties >>"
        foreach {key value} [dict get $layout properties] {
            lappend lines "string $key $value"
        }
    }
    lappend lines "<< end >>"
    return [join $lines \n]\n
}

# Written through a temporary file, so a failed run never leaves a layout.
proc mag::write {path layout} {
    files::write $path [format $layout]
}
