# the extracted core as the benches simulate it:
# tclsh scripts/extracted.tcl MAGIC_NETLIST OUT
#
# magic gives every rhigh body a node of its own that no device terminal reaches, with the
# body's capacitance on it and 1e15 ohm to ground. such nodes slow the transient benches some
# fifty times, so each body is joined to the net that it couples to most, other than vss,
# which must be a resistor terminal; a body with no such coupling is joined to vss.
# the kit's rhigh model carries the body's area and perimeter capacitance to its bulk on vss,
# so magic's capacitance from a body to vss is dropped rather than counted twice, and
# capacitors in parallel are merged, which halves their number.
# dummies with every terminal on one net are dropped, as lvs drops them: with them the
# operating point of the whole circuit did not converge. magic writes only the geometry of an
# npn13G2, so self-heating is switched off on each unit as in the schematic
source [file join [file dirname [info script]] measure.tcl]

namespace eval extracted {}

proc extracted::lookup {table key default} {
    if {[dict exists $table $key]} {
        return [dict get $table $key]
    }
    return $default
}

# name, nets, value as written and value of one capacitor line
proc extracted::capacitor {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4} {
        error "extracted: capacitor line is not NAME A B VALUE: $line"
    }
    lassign $fields name first second token
    return [list $name $first $second $token [measure::number $token "extracted: capacitor $name"]]
}

proc extracted::fold {text} {
    set lines [split [string map [list "\n+" " "] $text] \n]

    # floating nodes and resistor terminals
    set floating [dict create]
    set terminals [dict create]
    set resistors 0
    foreach line $lines {
        if {[regexp -nocase {^Rfloat\S*\s+(\S+)\s+0\s+(\S+)\s*$} $line -> node value]} {
            dict set floating $node 1
        } elseif {[regexp -nocase {^Rfloat} $line]} {
            error "extracted: unreadable floating-node line: $line"
        } elseif {[regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+rhigh(\s|$)} $line -> first second]} {
            incr resistors
            dict set terminals $first 1
            dict set terminals $second 1
        }
    }
    if {$resistors == 0} {
        error "extracted: no rhigh resistor in the netlist"
    }
    if {[dict size $floating] != $resistors} {
        error "extracted: [dict size $floating] floating nodes for $resistors rhigh resistors, so some are not bodies"
    }

    # coupling of each body to circuit nets
    set capacitors {}
    set coupling [dict create]
    foreach line $lines {
        if {[regexp -nocase {^C} $line]} {
            lassign [capacitor $line] name first second token value
            lappend capacitors [list $name $first $second $token $value]
            foreach {body net} [list $first $second $second $first] {
                if {[dict exists $floating $body] && ![dict exists $floating $net] && $net ne "vss"} {
                    dict set coupling $body $net [expr {[lookup [lookup $coupling $body {}] $net 0.0] + $value}]
                }
            }
        } elseif {![regexp -nocase {^Rfloat} $line]} {
            foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[dict exists $floating $field]} {
                    error "extracted: floating node $field is used by: $line"
                }
            }
        }
    }

    # anchors
    set anchor [dict create]
    foreach body [dict keys $floating] {
        set best vss
        set most 0.0
        if {[dict exists $coupling $body]} {
            dict for {net value} [dict get $coupling $body] {
                if {$value > $most} {
                    set best $net
                    set most $value
                }
            }
        }
        if {$best ne "vss" && ![dict exists $terminals $best]} {
            error "extracted: body $body couples most to $best, which no resistor reaches"
        }
        dict set anchor $body $best
    }

    # netlist with the bodies joined
    set joined {}
    set substrate [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor name first second token value
        if {([dict exists $floating $first] && $second eq "vss")
                || ([dict exists $floating $second] && $first eq "vss")} {
            dict set substrate $name $value
            continue
        }
        set first [lookup $anchor $first $first]
        set second [lookup $anchor $second $second]
        if {$first eq $second} {
            continue
        }
        dict set joined $name "$name $first $second $token"
    }
    set kept {}
    set total 0.0
    foreach line $lines {
        if {[regexp -nocase {^Rfloat} $line]} {
            continue
        }
        if {[regexp -nocase {^(C\S*)} $line -> name]} {
            if {![dict exists $joined $name]} {
                continue
            }
            set line [dict get $joined $name]
        }
        lappend kept $line
    }
    set on_vss [llength [lsearch -all -exact [dict values $anchor] vss]]
    set shorted 0.0
    foreach capacitor $capacitors {
        lassign $capacitor name first second token value
        if {![dict exists $joined $name] && ![dict exists $substrate $name]} {
            set shorted [expr {$shorted + $value}]
        }
    }
    set dropped [tcl::mathop::+ 0.0 {*}[dict values $substrate]]
    return [list [join $kept \n] [dict size $floating] $on_vss $shorted $dropped]
}

# capacitors between the same two nets as one, named as the first and placed where it stood
proc extracted::merge_parallel {text} {
    set lines [split $text \n]
    set total [dict create]
    set first [dict create]
    set merged 0
    foreach line $lines {
        if {[regexp -nocase {^C} $line]} {
            lassign [capacitor $line] name a b - value
            set pair [lsort [list $a $b]]
            if {[dict exists $total $pair]} {
                dict set total $pair [expr {[dict get $total $pair] + $value}]
                incr merged
            } else {
                dict set total $pair $value
                dict set first $pair $name
            }
        }
    }
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^C} $line]} {
            lassign [regexp -all -inline {\S+} $line] name a b
            set pair [lsort [list $a $b]]
            if {[dict get $first $pair] ne $name} {
                continue
            }
            set line [format "%s %s %s %.6g" $name $a $b [dict get $total $pair]]
        }
        lappend kept $line
    }
    return [list [join $kept \n] $merged]
}

# instances whose terminals, all fields before the model, are one net
proc extracted::drop_dummies {text} {
    set kept {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*\s} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set first_parameter [lsearch -regexp $fields {=}]
            if {$first_parameter < 0} {
                set first_parameter [llength $fields]
            }
            set terminals [lrange $fields 1 [expr {$first_parameter - 2}]]
            if {[llength $terminals] < 2} {
                error "extracted: instance with fewer than two terminals: $line"
            }
            if {[llength [lsort -unique $terminals]] == 1} {
                incr dropped
                continue
            }
        }
        lappend kept $line
    }
    return [list [join $kept \n] $dropped]
}

# self-heating off on every npn13G2 that does not set it
proc extracted::no_self_heating {text} {
    set lines {}
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*\s.*\snpn13g2(\s|$)} $line] && ![regexp -nocase {\sselft=} $line]} {
            set line "[string trimright $line] selft=0"
            incr changed
        }
        lappend lines $line
    }
    return [list [join $lines \n] $changed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/extracted.tcl MAGIC_NETLIST OUT"
        exit 2
    }
    lassign $argv source target
    lassign [extracted::fold [measure::read_lines_text $source]] text bodies on_vss shorted substrate
    lassign [extracted::merge_parallel $text] text merged
    lassign [extracted::drop_dummies $text] text dummies
    lassign [extracted::no_self_heating $text] text units
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel "* written by scripts/extracted.tcl from $source"
    puts -nonewline $channel $text
    close $channel
    puts [format "extracted: %d body nodes joined to resistor terminals, %d of them to vss, %.1f fF from bodies to vss left to the rhigh model, %.1f fF shorted by the joins, %d capacitors merged into parallel ones, %d shorted dummies dropped, self-heating off on %d npn13G2" \
        $bodies $on_vss [expr {$substrate * 1e15}] [expr {$shorted * 1e15}] $merged $dummies $units]
}
