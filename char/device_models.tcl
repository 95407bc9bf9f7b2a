# ==============================================================================
# device_models.tcl : the kit's model text for the devices a netlist uses
# ==============================================================================
# The kit's combined library loads every device of the process for each
# corner. Parsing it took 6.3 s of CPU time a deck, and each transient
# set up all of its models again. A deck here includes only the section's
# parameters and options and the models of the devices its netlist names,
# taken unchanged from the kit's files; the kit's own text is read at run
# time and nothing of it is committed.

namespace eval char {}

# ---- statements of a model file ---------------------------------------------
# A file's top-level statements, each {kind name text line}, with a .subckt
# block as one statement and continuation lines joined to their statement.
proc char::model_statements {path} {
    if {![file readable $path]} {
        error "the kit's model file $path is missing"
    }
    set statements {}
    set current {}
    set depth 0
    set number 0
    foreach line [split [files::read $path] \n] {
        incr number
        set trimmed [string trim $line]
        set word [string tolower [lindex [regexp -inline {^\S+} $trimmed] 0]]
        if {$depth > 0} {
            dict append current text $line\n
            if {$word eq ".ends"} {
                lappend statements $current
                set current {}
                set depth 0
            }
            continue
        }
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        if {[string index $trimmed 0] eq "+"} {
            if {$current eq ""} {
                error "$path:$number: a continuation line follows no statement"
            }
            dict append current text $line\n
            continue
        }
        if {$current ne ""} {
            lappend statements $current
        }
        set name [lindex [regexp -all -inline {\S+} $trimmed] 1]
        set current [dict create kind $word name $name text $line\n where $path:$number]
        switch -- $word {
            .subckt { set depth 1 }
            .param - .option - .options - .model - .include {}
            default {
                error "$path:$number: '$word' is not a statement the model reader knows"
            }
        }
    }
    if {$depth > 0} {
        error "$path: the subcircuit [dict get $current name] has no .ends"
    }
    if {$current ne ""} {
        lappend statements $current
    }
    return $statements
}

# The included path of an .include statement, from the including file's folder.
proc char::included {statement folder} {
    if {![regexp {^\s*\.include\s+"?([^"\s]+)"?} [dict get $statement text] -> path]} {
        error "[dict get $statement where]: the .include names no file"
    }
    return [file normalize [file join $folder $path]]
}

# ---- selection --------------------------------------------------------------
# Text that keeps every parameter and option of the file and of the files it
# includes, and only the subcircuits and models of the wanted devices. A file
# kept whole is included by its path; the others are copied in part. found
# collects the file of each device met.
proc char::model_text {path devices foundVar} {
    upvar 1 $foundVar found
    set folder [file dirname $path]
    set kept {}
    set whole 1
    foreach statement [char::model_statements $path] {
        set kind [dict get $statement kind]
        switch -- $kind {
            .include {
                append kept [char::model_text [char::included $statement $folder] $devices found]
                set whole 0
            }
            .subckt - .model {
                set device [regsub {\.\d+$} [dict get $statement name] ""]
                if {$device in $devices} {
                    dict lappend found $device [dict get $statement where]
                    append kept [dict get $statement text]
                } else {
                    set whole 0
                }
            }
            default {
                append kept [dict get $statement text]
            }
        }
    }
    if {$whole} {
        return ".include \"$path\"\n"
    }
    return $kept
}

# The section of the kit's library for a process, with the models of the
# given devices only. Each device must be defined in exactly one file.
proc char::device_models {library section devices} {
    if {![file readable $library]} {
        error "the kit's model library $library is missing"
    }
    set body {}
    set inside 0
    foreach line [split [files::read $library] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$words eq [list .lib $section]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "the kit's model library $library has no whole section $section"
    }
    set folder [file dirname $library]
    set found [dict create]
    set lines [list "* models of [join $devices {, }] from section $section of $library" \
        "* written by char/device_models.tcl"]
    foreach line $body {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        set word [string tolower [lindex [regexp -inline {^\S+} $trimmed] 0]]
        switch -- $word {
            .param - .option - .options {
                lappend lines $line
            }
            .include {
                set statement [dict create text $line where "$library section $section"]
                lappend lines [string trimright [char::model_text [char::included $statement $folder] $devices found] \n]
            }
            default {
                error "$library section $section: '$trimmed' is not a statement the model reader knows"
            }
        }
    }
    foreach device $devices {
        if {![dict exists $found $device]} {
            error "the kit's section $section defines no device $device"
        }
        set files [lsort -unique [lmap where [dict get $found $device] {regsub {:\d+$} $where ""}]]
        if {[llength $files] > 1} {
            error "the kit's section $section defines $device in [join $files { and }]"
        }
    }
    return [join $lines \n]\n
}
