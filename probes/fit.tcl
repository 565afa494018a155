# Least-squares line through xs and ys, as the intercept and the slope
proc line_fit {xs ys} {
    set n [llength $xs]
    lassign {0.0 0.0 0.0 0.0} sx sy sxx sxy
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set a [expr {($sy - $b * $sx) / $n}]
    list $a $b
}
