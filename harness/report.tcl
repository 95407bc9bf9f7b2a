# ==============================================================================
# report.tcl : DRC counts and LVS class of every cell
# ==============================================================================
# Usage: tclsh harness/report.tcl -json build/report/signoff/report.json \
#            -fast build/report -gds build/gds -out build/report/lvs \
#            [-library source] [-lvs harness/lvs.tcl] [-classify harness/classify.tcl] CELL ...

source [file join [file dirname [file normalize [info script]]] .. tcl files.tcl]

package require json

namespace eval report {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable problems {}
    variable tools    {Magic KLayout}
}

proc report::problem {message} {
    variable problems
    lappend problems $message
}

# Rule name at the end of a rule text, as in "... < 0.05um (licon.8)".
proc report::rule_of {why} {
    if {[regexp {\(([^()]*\.[^()]*)\)\s*$} $why -> rule]} {
        return [regsub -all {\s+} $rule ""]
    }
    return $why
}

# ==============================================================================
# sign-off report
# ==============================================================================
proc report::load_checks {path} {
    if {![file exists $path]} {
        error "there is no signoff report $path"
    }
    if {[catch {json::json2dict [files::read $path]} json]} {
        error "$path is not readable JSON ([lindex [split $json \n] 0])"
    }
    if {[catch {dict get $json checks} checks]} {
        error "$path holds no checks"
    }
    set found [dict create]
    foreach name {drc lvs} {
        if {[catch {dict get $checks $name items} items]} {
            error "$path has no $name check"
        }
        foreach item $items {
            if {[catch {dict get $item name}] || [catch {dict get $item status}] || [catch {dict get $item text}]} {
                error "$path has a $name item without a name, status or text: $item"
            }
            if {[dict get $item name] eq "run" && [dict get $item status] ne "pass"} {
                error "signoff's $name check could not run: [dict get $item text]"
            }
        }
        dict set found $name $items
    }
    return $found
}

# The items named CELL and CELL/...
proc report::items_of {items cell} {
    set own {}
    foreach item $items {
        set name [dict get $item name]
        if {$name eq $cell || [string match $cell/* $name]} {
            lappend own $item
        }
    }
    return $own
}

# ---- full rules ---------------------------------------------------------------
# Returns a dict of rule -> {text TEXT Magic N KLayout N}; empty when clean.
proc report::full_rules {items cell} {
    variable tools
    set own [items_of $items $cell]
    if {[llength $own] == 0} {
        error "$cell has no drc item in the signoff report"
    }

    set clean 0
    set rules [dict create]
    foreach item $own {
        dict with item {}
        if {$name eq $cell} {
            if {$status eq "pass" && $text eq "no violation"} {
                set clean 1
                continue
            }
            error "drc item $name is $status: $text"
        }

        # A passing sub-item (density) carries no count.
        if {$status eq "pass"} {
            continue
        }
        if {$status ne "fail"} {
            error "drc item $name is $status: $text"
        }
        set pattern {^(\w+): ([0-9]+) of '(.*)' at \(}
        if {![regexp $pattern $text -> tool count why] || $tool ni $tools || $count < 1} {
            error "drc item $name can't be read: $text"
        }
        set rule [string range $name [string length $cell/] end]
        if {![dict exists $rules $rule]} {
            dict set rules $rule [dict create text $why Magic 0 KLayout 0]
        }

        # Magic's text ends in the rule name, so it is shown where both tools report the rule.
        if {$tool eq "Magic" && [dict get $rules $rule Magic] == 0} {
            dict set rules $rule text $why
        }
        dict set rules $rule $tool [expr {[dict get $rules $rule $tool] + $count}]
    }

    if {$clean && [dict size $rules] > 0} {
        error "$cell is both clean and failing in the drc items"
    }
    if {!$clean && [dict size $rules] == 0} {
        error "$cell has no drc item that says clean or counts a rule"
    }
    return $rules
}

proc report::tool_total {rules tool} {
    set total 0
    dict for {rule counts} $rules {
        incr total [dict get $counts $tool]
    }
    return $total
}

# ---- LVS ------------------------------------------------------------------------
# Returns {match 1|0 text TEXT others {NAME TEXT ...}}.
proc report::lvs_result {items cell} {
    set own [items_of $items $cell]
    set result [dict create others {}]
    foreach item $own {
        dict with item {}
        if {$status ni {pass fail}} {
            error "lvs item $name is $status: $text"
        }
        if {$name eq $cell} {
            dict set result match [expr {$status eq "pass"}]
            dict set result text $text
        } elseif {$status eq "fail"} {
            dict lappend result others [string range $name [string length $cell/] end] $text
        }
    }
    if {![dict exists $result match]} {
        error "$cell has no lvs item in the signoff report"
    }
    return $result
}

# ==============================================================================
# default style
# ==============================================================================
# Reads CELL.fast from magic/drc_default.tcl: {count N rules {rule {count N text TEXT}}}.
proc report::default_rules {folder cell} {
    set path [file join $folder $cell.fast]
    if {![file readable $path]} {
        error "$cell has no default-style count ($path is missing)"
    }

    set count ""
    set sum 0
    set rules [dict create]
    foreach line [split [files::read $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\S+) FAST ([0-9]+)$} $line -> name number] && $name eq $cell && $count eq ""} {
            set count $number
        } elseif {[regexp {^(\S+) WHY ([0-9]+) (.+)$} $line -> name number why] && $name eq $cell && $number > 0} {
            set rule [rule_of $why]
            if {![dict exists $rules $rule]} {
                dict set rules $rule [dict create count 0 text $why]
            }
            dict set rules $rule count [expr {[dict get $rules $rule count] + $number}]
            incr sum $number
        } else {
            error "$path has a line that can't be read: $line"
        }
    }
    if {$count eq ""} {
        error "Magic gave no default-style count for $cell in $path"
    }
    if {$sum != $count} {
        error "$path counts $count errors but lists $sum by rule"
    }
    return [dict create count $count rules $rules]
}

# ==============================================================================
# LVS class
# ==============================================================================
proc report::run_tool {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] {*}$args 2>@1} output options]} {
        set details [dict get $options -errorcode]
        set code [expr {[lindex $details 0] eq "CHILDSTATUS" ? [lindex $details 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

proc report::last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

# Returns {class CLASS counts TEXT evidence LINES}.
proc report::lvs_class {cell options} {
    set gds    [file join [dict get $options -gds] $cell.gds]
    set folder [dict get $options -out]
    file mkdir $folder

    lassign [run_tool [dict get $options -lvs] -cell $cell -gds $gds -out $folder] code output
    if {$code == 0} {
        error "netgen matches $cell although signoff's lvs fails it, so its failure can't be classed"
    }
    if {$code != 1} {
        error "the LVS run on $cell could not finish: [last_line $output]"
    }

    set netgen [file join $folder $cell.out]
    lassign [run_tool [dict get $options -classify] $netgen] code output
    if {$code != 0} {
        error "the classifier could not read $netgen: [last_line $output]"
    }
    set pattern "^[string map {. \\.} $cell]: (open|short|device mismatch) \\((.+)\\)$"
    if {![regexp -line $pattern $output -> class counts]} {
        error "the classifier gave no failure class for $cell: [lindex [split $output \n] 0]"
    }
    set evidence {}
    foreach line [lrange [split $output \n] 1 end] {
        if {[regexp {^\s+(\S.*)$} $line -> text]} {
            lappend evidence $text
        }
    }
    return [dict create class $class counts $counts evidence $evidence]
}

# ==============================================================================
# judging and printing
# ==============================================================================
proc report::judge {cell checks options} {
    set row [dict create cell $cell]
    foreach {key script} {
        default {default_rules [dict get $options -fast] $cell}
        full    {full_rules [dict get $checks drc] $cell}
        lvs     {lvs_result [dict get $checks lvs] $cell}
    } {
        if {[catch $script value]} {
            problem $value
            return ""
        }
        dict set row $key $value
    }

    if {![dict get $row lvs match]} {
        if {[catch {lvs_class $cell $options} value]} {
            problem $value
            return ""
        }
        dict set row class $value
    }

    set full [dict get $row full]
    dict set row fails [expr {
        [dict get $row default count] > 0 || [dict size $full] > 0 ||
        ![dict get $row lvs match] || [llength [dict get $row lvs others]] > 0
    }]
    return $row
}

# Rules with the most markers first, ties by rule name.
proc report::sorted_rules {rules} {
    set keyed {}
    dict for {rule counts} $rules {
        lappend keyed [list [expr {[dict get $counts Magic] + [dict get $counts KLayout]}] $rule]
    }
    set order {}
    foreach pair [lsort -index 0 -integer -decreasing [lsort -index 1 $keyed]] {
        lappend order [lindex $pair 1]
    }
    return $order
}

# Lines of "CELL still breaks:" as {text counts} pairs.
proc report::breaks {row} {
    variable tools
    set lines {}
    set full [dict get $row full]
    foreach rule [sorted_rules $full] {
        set counts {}
        foreach tool $tools {
            if {[dict get $full $rule $tool] > 0} {
                lappend counts "$tool [dict get $full $rule $tool]"
            }
        }
        set text [dict get $full $rule text]
        if {[string first $rule $text] < 0} {
            append text " ($rule)"
        }
        lappend lines [list $text [join $counts ", "]]
    }

    # Default-style rules that the full run did not report
    dict for {rule entry} [dict get $row default rules] {
        if {![dict exists $full $rule]} {
            lappend lines [list [dict get $entry text] "Magic default [dict get $entry count]"]
        }
    }

    if {[dict exists $row class]} {
        lappend lines [list "LVS [dict get $row class class] ([dict get $row class counts])" ""]
        foreach text [dict get $row class evidence] {
            lappend lines [list "    $text" ""]
        }
    }
    foreach {name text} [dict get $row lvs others] {
        lappend lines [list "LVS $name: $text" ""]
    }
    return $lines
}

proc report::print {library json rows} {
    set width [string length "cell"]
    foreach row $rows {
        set width [expr {max($width, [string length [dict get $row cell]])}]
    }

    puts ""
    puts "  [string toupper $library] LIBRARY, [llength $rows] CELLS"
    puts "  default style from magic/drc_default.tcl, full rules and LVS from $json"
    puts ""
    puts [format "  %-*s  %11s  %8s  %7s   %s" $width cell "DRC default" "DRC full" KLayout LVS]
    puts "  [string repeat - [expr {$width + 34}]]   [string repeat - 16]"
    foreach row $rows {
        set full [dict get $row full]
        set lvs  [expr {[dict exists $row class] ? [dict get $row class class] : "match"}]
        puts [format "  %-*s  %11d  %8d  %7d   %s" $width [dict get $row cell] \
            [dict get $row default count] [tool_total $full Magic] [tool_total $full KLayout] $lvs]
    }

    set failing {}
    set column 0
    foreach row $rows {
        if {[dict get $row fails]} {
            lappend failing [dict get $row cell]
            dict set lines [dict get $row cell] [breaks $row]
            foreach line [dict get $lines [dict get $row cell]] {
                if {[lindex $line 1] ne ""} {
                    set column [expr {max($column, [string length [lindex $line 0]])}]
                }
            }
        }
    }
    foreach cell $failing {
        puts ""
        puts "  $cell still breaks:"
        foreach line [dict get $lines $cell] {
            puts [string trimright [format "      %-*s   %s" $column {*}$line]]
        }
    }

    puts ""
    if {[llength $failing] == 0} {
        puts "PASS"
    } else {
        puts "FAIL  Still to fix: [join $failing {, }]"
    }
    return [llength $failing]
}

# ==============================================================================
# command line
# ==============================================================================
# Exits 1 when a cell fails, and 2 when one can't be judged.
proc report::main {arguments} {
    variable root
    variable problems

    set options [dict create -library source \
        -lvs [file join $root harness lvs.tcl] -classify [file join $root harness classify.tcl]]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments key value]
        if {$key ni {-json -fast -gds -out -library -lvs -classify} || $value eq ""} {
            puts stderr "report: unknown option or missing value: $key"
            return 2
        }
        dict set options $key $value
    }
    foreach key {-json -fast -gds -out} {
        if {![dict exists $options $key]} {
            puts stderr "report: $key is required"
            return 2
        }
    }
    if {[llength $arguments] == 0} {
        puts stderr "report: no cell given"
        return 2
    }

    if {[catch {load_checks [dict get $options -json]} checks]} {
        puts stderr "report: $checks"
        return 2
    }
    set rows {}
    foreach cell $arguments {
        set row [judge $cell $checks $options]
        if {$row ne ""} {
            lappend rows $row
        }
    }
    if {[llength $problems] > 0} {
        foreach message $problems {
            puts stderr "report: $message"
        }
        puts stderr "report: [llength $problems] of [llength $arguments] cells could not be judged, so there is no verdict"
        return 2
    }

    return [expr {[print [dict get $options -library] [dict get $options -json] $rows] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [report::main $argv]
}
