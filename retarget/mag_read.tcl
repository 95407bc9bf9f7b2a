# ==============================================================================
# mag_read.tcl : Magic layout text into a layout dict
# ==============================================================================

namespace eval mag {}

# A layout is a dict: header (lines before the first section), layers (layer
# to a list of {x1 y1 x2 y2} in Magic units), labels (dicts of layer, box,
# rotation, text and port line) and properties (a list of key and value).
proc mag::parse {text {source layout}} {
    set layout [dict create header {} layers {} labels {} properties {}]
    set section ""
    set ended 0
    set number 0
    set label {}
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} continue
        if {$ended} {
            error "$source:$number: text after << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$label ne ""} {
                dict lappend layout labels $label
                set label {}
            }
            set section $name
            if {$name eq "end"} {
                set ended 1
            }
            continue
        }
        switch -- $section {
            "" {
                dict lappend layout header $line
            }
            labels {
                if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\d+) (.+)$} $line -> layer x1 y1 x2 y2 rotation text]} {
                    if {$label ne ""} {
                        dict lappend layout labels $label
                    }
                    set label [dict create layer $layer box [list $x1 $y1 $x2 $y2] rotation $rotation text $text port ""]
                } elseif {[regexp {^port \d+ } $line] && $label ne ""} {
                    dict set label port $line
                } else {
                    error "$source:$number: unreadable label line: $line"
                }
            }
            properties {
                if {![regexp {^string (\S+) (.+)$} $line -> key value]} {
                    error "$source:$number: unreadable property: $line"
                }
                dict lappend layout properties $key $value
            }
            default {
                if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                    error "$source:$number: unreadable line in << $section >>: $line"
                }
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "$source:$number: empty rectangle on $section"
                }
                set layers [dict get $layout layers]
                dict lappend layers $section [list $x1 $y1 $x2 $y2]
                dict set layout layers $layers
            }
        }
    }
    if {!$ended} {
        error "$source: no << end >>, so the layout is cut off"
    }
    return $layout
}

proc mag::read {path} {
    return [parse [files::read $path] $path]
}
