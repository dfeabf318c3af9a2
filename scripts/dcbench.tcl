# bench in two passes: tclsh scripts/dcbench.tcl DECK ?-post SCRIPT? FIGURE ...
source [file join [file dirname [info script]] twophase.tcl]

set deck [lindex $argv 0]
set names [lrange $argv 1 end]
set post ""
if {[lindex $names 0] eq "-post"} {
    set post [lindex $names 1]
    set names [lrange $names 2 end]
}

set run $env(SIGNOFF_DIR)
lassign [twophase::split_deck $deck] circuit control
twophase::settle $circuit $run
set figures [twophase::run $circuit $control $run [file rootname [file tail $deck]]]

foreach name $names {
    if {![dict exists $figures $name]} {
        error "$deck printed no figure $name"
    }
    dict set printed $name [dict get $figures $name]
}
if {[info exists printed]} {
    measure::print_figures $printed
}
if {$post ne ""} {
    source $post
}
