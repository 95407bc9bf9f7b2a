# ==============================================================================
# implants.test : implant overlap check on drawn and built cells
# ==============================================================================

source [file join [file dirname [info script]] lib.tcl]

set root    $check::root
set cases   [file join $root tests cases implants]
set checker [file join $root harness implants.py]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [check::scratch implants]

# ==============================================================================
# GDS writer
# ==============================================================================
# Case files hold one item a line, corners and offsets in um:
#   cell NAME                    starts a structure
#   place NAME X Y               places an earlier structure
#   LAYER/DATATYPE X1 Y1 X2 Y2   a rectangle
# The writer is plain Tcl, so the check never reads a file that KLayout wrote.

namespace eval gds {
    variable dbu 0.001
}

# GDS excess-64 base-16 real
proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 7]
}

proc gds::record {type datatype {payload ""}} {
    set length [expr {4 + [string length $payload]}]
    return [binary format Scc $length $type $datatype]$payload
}

proc gds::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type 0x06 [encoding convertto ascii $value]]
}

proc gds::units {um} {
    variable dbu
    return [expr {int(round($um / $dbu))}]
}

proc gds::rectangle {layer datatype x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend points [units $x] [units $y]
    }
    return [join [list \
        [record 0x08 0x00] \
        [record 0x0D 0x02 [binary format S $layer]] \
        [record 0x0E 0x02 [binary format S $datatype]] \
        [record 0x10 0x03 [binary format I* $points]] \
        [record 0x11 0x00]] ""]
}

proc gds::reference {name x y} {
    return [join [list \
        [record 0x0A 0x00] \
        [text 0x12 $name] \
        [record 0x10 0x03 [binary format I2 [list [units $x] [units $y]]]] \
        [record 0x11 0x00]] ""]
}

proc gds::write {casefile gdsfile} {
    variable dbu
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0x00 0x02 [binary format S 600]]
    append data [record 0x01 0x02 $stamp]
    append data [text 0x02 furow_case]
    append data [record 0x03 0x05 [real8 $dbu][real8 [expr {$dbu * 1e-6}]]]

    set open 0
    set number 0
    foreach line [split [files::read $casefile] \n] {
        incr number
        regsub {#.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]

        if {[lindex $words 0] eq "cell" && [llength $words] == 2} {
            if {$open} {
                append data [record 0x07 0x00]
            }
            append data [record 0x05 0x02 $stamp]
            append data [text 0x06 [lindex $words 1]]
            set open 1
        } elseif {[lindex $words 0] eq "place" && [llength $words] == 4 && $open} {
            append data [reference {*}[lrange $words 1 end]]
        } elseif {[regexp {^(\d+)/(\d+)$} [lindex $words 0] -> layer datatype] \
                && [llength $words] == 5 && $open} {
            append data [rectangle $layer $datatype {*}[lrange $words 1 end]]
        } else {
            error "$casefile line $number not understood: $line"
        }
    }
    if {!$open} {
        error "$casefile has no cell"
    }
    append data [record 0x07 0x00]
    append data [record 0x04 0x00]

    file mkdir [file dirname $gdsfile]
    set channel [open $gdsfile wb]
    puts -nonewline $channel $data
    close $channel
}

# ==============================================================================
# helpers
# ==============================================================================
# Writes case CASE as FOLDER/CELL.gds and returns its path.
proc write_case {case cell {folder ""}} {
    global cases scratch
    if {$folder eq ""} {
        set folder $case
    }
    set path [file join $scratch $folder $cell.gds]
    gds::write [file join $cases $case.txt] $path
    return $path
}

proc implants {args} {
    global python checker
    return [check::run $python $checker {*}$args]
}

proc expect_line {output pattern} {
    check::expect {[regexp -line -- $pattern $output]} "no line matches {$pattern} in: $output"
}

proc expect_verdict {code output verdict} {
    if {$verdict eq "PASS"} {
        check::expect {$code == 0} "exit status $code for a clean run: $output"
    } else {
        check::expect {$code != 0} "exit status 0 for a failing run: $output"
    }
    expect_line $output "^implants: $verdict, "
}

# ==============================================================================
# overlap cases
# ==============================================================================
check::case clean_cell {
    lassign [implants [write_case clean fu_inv_1]] code output
    expect_verdict $code $output PASS
    expect_line $output {^fu_inv_1\s+clean$}
    expect_line $output {^implants: PASS, 1 clean, 0 with .*, 0 not checked$}
}

check::case clean_tap {
    lassign [implants [write_case clean_tap fu_tap]] code output
    expect_verdict $code $output PASS
    expect_line $output {^fu_tap\s+clean$}
}

check::case tap_under_both {
    lassign [implants [write_case tap_both fu_tap]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_tap\s+FAIL\s+tap 65/44 at 0\.125 1\.525 0\.335 2\.395 um \(0\.18270 um2 under both\)$}
}

check::case both_taps_under_both {
    lassign [implants [write_case taps_both fu_tap]] code output
    expect_verdict $code $output FAIL
    expect_line $output {tap 65/44 at 0\.125 0\.325 0\.335 0\.845 um \(0\.10920 um2}
    expect_line $output {tap 65/44 at 0\.125 1\.525 0\.335 2\.395 um \(0\.18270 um2}
}

check::case diff_under_both {
    lassign [implants [write_case diff_both fu_inv_1]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+FAIL\s+diff 65/20 at 0\.135 1\.695 1\.245 2\.485 um \(0\.22755 um2 under both\)$}
}

check::case tap_touching_edge {
    lassign [implants [write_case tap_edge fu_tap]] code output
    expect_verdict $code $output PASS
    expect_line $output {^fu_tap\s+clean$}
}

check::case tap_over_by_0.005 {
    lassign [implants [write_case tap_over fu_tap]] code output
    expect_verdict $code $output FAIL
    expect_line $output {tap 65/44 at 0\.125 1\.525 0\.335 2\.395 um \(0\.00105 um2 under both\)}
}

check::case diff_touching_edge {
    lassign [implants [write_case diff_edge fu_inv_1]] code output
    expect_verdict $code $output PASS
    expect_line $output {^fu_inv_1\s+clean$}
}

check::case diff_over_by_0.005 {
    lassign [implants [write_case diff_over fu_inv_1]] code output
    expect_verdict $code $output FAIL
    expect_line $output {diff 65/20 at 0\.135 1\.695 1\.245 2\.485 um \(0\.00395 um2 under both\)}
}

check::case tap_in_placed_cell {
    lassign [implants [write_case placed fu_tap]] code output
    expect_verdict $code $output FAIL
    expect_line $output {tap 65/44 at 0\.125 1\.525 0\.335 2\.395 um \(0\.18270 um2}
}

# ==============================================================================
# GDS written by Magic
# ==============================================================================
# Magic grows nsdm around the n-tap and adds the psdm hint afterwards, which is
# how a tap ends up under both implants without any DRC marker.
proc magic_gds {case} {
    global cases scratch env
    set folder [file join $scratch magic_$case]
    file mkdir $folder
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set script [file join $folder write.tcl]
    files::write $script [join [list \
        "load [file join $cases $case]" \
        "gds write [file join $folder $case.gds]" \
        "quit -noprompt"] \n]\n
    lassign [check::run magic -dnull -noconsole \
        -rcfile [file join $pdk_root $pdk libs.tech magic $pdk.magicrc] \
        $script < /dev/null] code output
    check::expect {$code == 0} "magic stopped with status $code: $output"
    return [file join $folder $case.gds]
}

check::case magic_hint_over_tap {
    lassign [implants [magic_gds tap_hint]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^tap_hint\s+FAIL\s+tap 65/44 at 0\.125 1\.525 0\.335 2\.395 um \(0\.18270 um2 under both\)$}
}

check::case magic_tap_rows {
    lassign [implants [magic_gds tap_rows]] code output
    expect_verdict $code $output PASS
    expect_line $output {^tap_rows\s+clean$}
}

# ==============================================================================
# several cells
# ==============================================================================
# The failing cell is given first and then last, so the verdict cannot come
# from the last cell alone.
check::case failing_cell_first {
    set clean [write_case clean fu_inv_1 order]
    set faulty [write_case tap_both fu_tap order]
    lassign [implants $faulty $clean] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_tap\s+FAIL}
    expect_line $output {^fu_inv_1\s+clean$}
    expect_line $output {^implants: FAIL, 1 clean, 1 with .*, 0 not checked$}
}

check::case failing_cell_last {
    set clean [write_case clean fu_inv_1 order]
    set faulty [write_case tap_both fu_tap order]
    lassign [implants $clean $faulty] code output
    expect_verdict $code $output FAIL
    expect_line $output {^implants: FAIL, 1 clean, 1 with .*, 0 not checked$}
}

check::case unreadable_cell_last {
    set clean [write_case clean fu_inv_1 unread]
    lassign [implants $clean [file join $scratch unread fu_tap.gds]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^implants: FAIL, 1 clean, 0 with .*, 1 not checked$}
}

# ==============================================================================
# inputs that cannot be checked
# ==============================================================================
check::case missing_gds {
    lassign [implants [file join $scratch missing fu_inv_1.gds]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+ERROR\s+no GDS at }
}

check::case garbled_gds {
    set path [file join $scratch garbled fu_inv_1.gds]
    files::write $path "fu_inv_1 layout\nnot a stream file\n"
    lassign [implants $path] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+ERROR\s+.*GDS header}
}

check::case truncated_gds {
    set whole [write_case clean fu_inv_1 truncated_source]
    set channel [open $whole rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated fu_inv_1.gds]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2}]]
    close $channel
    lassign [implants $path] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+ERROR\s+}
}

check::case empty_file {
    set path [file join $scratch empty_file fu_inv_1.gds]
    files::write $path ""
    lassign [implants $path] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+ERROR\s+}
}

check::case wrong_cell_name {
    lassign [implants [write_case other_name fu_inv_1]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+ERROR\s+.* holds no cell fu_inv_1 \(top cells: fu_other\)$}
}

check::case cell_without_shapes {
    lassign [implants [write_case empty fu_fill]] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_fill\s+ERROR\s+cell fu_fill .* holds no shapes$}
}

check::case no_gds_given {
    lassign [implants] code output
    expect_verdict $code $output FAIL
}

# -S leaves out site-packages, where the klayout module is installed.
check::case python_without_klayout {
    lassign [check::run $python -S $checker [write_case clean fu_inv_1 no_klayout]] code output
    check::expect {$code != 0} "exit status 0 without the klayout module: $output"
    check::expect {![regexp -line {^implants: PASS} $output]} "a pass without the klayout module: $output"
}

# ==============================================================================
# make target
# ==============================================================================
# Every GDS is named with -o, so make runs the check and never Magic.
proc make_implants {build cells} {
    global root
    set options {}
    foreach cell $cells {
        lappend options -o [file join $build gds $cell.gds]
    }
    return [check::run make -C $root -s --no-print-directory {*}$options \
        BUILD=$build CELLS=$cells implants]
}

check::case make_target {
    write_case clean fu_inv_1 make/gds
    write_case tap_both fu_tap make/gds
    set build [file join $scratch make]
    lassign [make_implants [string range $build [string length $root/] end] {fu_inv_1 fu_tap}] code output
    expect_verdict $code $output FAIL
    expect_line $output {^fu_inv_1\s+clean$}
    expect_line $output {^fu_tap\s+FAIL\s+tap 65/44}
}

# The cells of the library as built. No GDS is a failure, not a skip.
check::case built_cells {
    lassign [check::run make -C $root -s --no-print-directory \
        {--eval=implants-cell-list: ; @echo $(CELLS)} implants-cell-list] code cells
    check::expect {$code == 0 && [llength $cells] > 0} "CELLS not read from the Makefile: $cells"

    set missing {}
    foreach cell $cells {
        if {![file isfile [file join $root build gds $cell.gds]]} {
            lappend missing $cell
        }
    }
    if {[llength $missing] > 0} {
        check::fail "no built GDS in build/gds for: $missing (build the views first)"
    }

    lassign [make_implants build $cells] code output
    expect_verdict $code $output PASS
    foreach cell $cells {
        expect_line $output "^$cell\\s+clean\$"
    }
}
