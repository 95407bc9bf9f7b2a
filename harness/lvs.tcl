# ==============================================================================
# lvs.tcl : Magic extraction and netgen LVS of one cell
# ==============================================================================
# Usage: tclsh harness/lvs.tcl -cell CELL -gds FILE -out DIR [-cdl FILE]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root harness classify.tcl]

# A run that cannot finish exits 2, so callers never take it for a mismatch (1).
proc fail {message} {
    puts stderr "lvs: $message"
    exit 2
}

# netgen writes its file arguments into the report, so paths inside the
# project are passed relative to the project root.
proc project_path {path} {
    set path [file normalize $path]
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc last_lines {path count} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] "\n"]
}

# ==============================================================================
# Arguments and inputs
# ==============================================================================

set options [dict create -cell "" -gds "" -out "" -cdl ""]
if {$argc % 2} {
    fail "usage: tclsh harness/lvs.tcl -cell CELL -gds FILE -out DIR \[-cdl FILE\]"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
set cell [dict get $options -cell]
foreach name {-cell -gds -out} {
    if {[dict get $options $name] eq ""} {
        fail "$name is required"
    }
}
set cdl [dict get $options -cdl]
if {$cdl eq ""} {
    set cdl [file join $root cells cdl $cell.cdl]
}
set cdl [file normalize $cdl]

# ---- output folder ----------------------------------------------------------
# Old results are removed first, so a failed run never leaves a report behind.
set out     [file normalize [dict get $options -out]]
set work    [file join $out $cell.extract]
set spice   [file join $out $cell.spice]
set report  [file join $out $cell.out]
set console [file join $out $cell.stdout]
file mkdir $out
file delete -force $work $spice $report $console

# ---- inputs -----------------------------------------------------------------
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set pdk      [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set magicrc  [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
set setup    [file join $pdk_root $pdk libs.tech netgen ${pdk}_setup.tcl]

set gds [file normalize [dict get $options -gds]]
foreach {what path} [list GDS $gds CDL $cdl "Magic start-up file" $magicrc "netgen set-up" $setup] {
    if {![file readable $path]} {
        fail "no $what $path"
    }
}
foreach tool {magic netgen} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
file mkdir $work

# ==============================================================================
# Extraction
# ==============================================================================
# The (orig) style writes MOS devices as M cards, as the CDL has them. The
# default style writes X calls to the kit's model subcircuits, which netgen
# reads as black boxes and never pairs with the CDL's M devices.

set script [file join $work extract.tcl]
set channel [open $script w]
puts $channel [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @SPICE@ [list $spice]] {
proc extract_cell {gds cell spice} {
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    extract style ngspice(orig)
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $spice
}

if {[catch {extract_cell @GDS@ @CELL@ @SPICE@} message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
}]
close $channel

set magic_log [file join $work magic.log]
set here [pwd]
cd $work
set status [catch {exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null > $magic_log 2>@1}]
cd $here
if {$status} {
    fail "Magic failed to extract $cell:\n[last_lines $magic_log 5]"
}
if {![file readable $spice]} {
    fail "Magic wrote no netlist $spice:\n[last_lines $magic_log 5]"
}
set channel [open $spice r]
set netlist [read $channel]
close $channel
if {![regexp -line "^\\.subckt [string map {. \\.} $cell]( |$)" $netlist]} {
    fail "the netlist $spice has no subcircuit $cell"
}

# ==============================================================================
# Comparison
# ==============================================================================
# netgen exits 0 even when it cannot read a netlist, so only a report with a
# final result counts as a run. Wider columns keep pin names whole.

set env(NETGEN_COLUMNS) 60
cd $root
catch {
    exec netgen -batch lvs \
        "[project_path $spice] $cell" "[project_path $cdl] $cell" \
        $setup [project_path $report] < /dev/null > $console 2>@1
}
cd $here
if {![file readable $report]} {
    fail "netgen wrote no report for $cell:\n[last_lines $console 5]"
}

if {[catch {lvsreport::classify $report} result]} {
    fail "[project_path $report]: $result"
}
puts [lvsreport::format_result $result]
exit [expr {[dict get $result class] eq "match" ? 0 : 1}]
