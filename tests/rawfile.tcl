# test helper: the text of an ascii rawfile as ngspice writes it. variables is a flat list of
# name and type; points is a list of points, each a list of values, which a test may give
# short or garbled
proc rawfile_text {plot flags variables points} {
    set lines [list "Title: * coab test case" "Date: Sun Dec 27 10:00:00  2026" "Plotname: $plot" \
        "Flags: $flags" "No. Variables: [expr {[llength $variables] / 2}]" \
        "No. Points: [llength $points]" "Variables:"]
    set index 0
    foreach {name type} $variables {
        lappend lines "\t$index\t$name\t$type"
        incr index
    }
    lappend lines "Values:"
    set index 0
    foreach point $points {
        set first " $index"
        foreach value $point {
            lappend lines "$first\t$value"
            set first ""
        }
        incr index
    }
    return "[join $lines \n]\n"
}
