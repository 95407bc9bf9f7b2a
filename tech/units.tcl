# ==============================================================================
# units.tcl : unit helpers of every row template
# ==============================================================================

proc template::units {um} {
    variable magscale
    return [expr {int(round($um / $magscale))}]
}

proc template::sites {count} {
    variable site_width
    return [expr {$count * $site_width}]
}
