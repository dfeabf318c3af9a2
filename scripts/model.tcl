# model bench: the blocks characterised at the corner, the real-number model run in Icarus
# with those parameters, and the whole circuit on transistors at the same temperatures and codes
source [file join [file dirname [info script]] seeded.tcl]

namespace eval model {
    variable temps {0 27 70}
    variable compared_codes {0 32 63}
    variable segment_codes {0 1 2 4 8 16 32}
    variable kelvin 273.15
    variable boltzmann_over_q 8.617333262e-5

    # the amplifier's output sits a mirror gate drive below vdd, 0.78 to 0.83 V in the settled
    # circuit at 27 C over tt, ss and ff; a gain of 80 dB or more puts a 0.3 V error in this level
    # below 30 uV at the input
    variable gate_drive 0.75

    # the core op is solved at the current found from the sweep, and must carry it back
    variable current_gap_limit 1e-4
}

# temperature fit

# vbe(T) = vg0 - (vg0 - vbe27) T/T0 - eta vt ln(T/T0), through the points at 27 C and two others
proc model::fit_bandgap {temps values} {
    variable kelvin
    variable boltzmann_over_q
    lassign [fit_points $temps $values fit_bandgap] others value_27
    set t0 [expr {$kelvin + 27.0}]
    set rows {}
    foreach {temp value} $others {
        set kelvins [expr {$temp + $kelvin}]
        set ratio [expr {$kelvins / $t0}]
        lappend rows [list [expr {1.0 - $ratio}] [expr {-$boltzmann_over_q * $kelvins * log($ratio)}] \
            [expr {$value - $value_27 * $ratio}]]
    }
    lassign [solve2 {*}$rows] vg0 eta
    return [list $value_27 $vg0 $eta]
}

# value(T) = value27 (1 + tc1 dT + tc2 dT^2), through the points at 27 C and two others
proc model::fit_quadratic {temps values} {
    lassign [fit_points $temps $values fit_quadratic] others value_27
    if {$value_27 == 0.0} {
        error "fit_quadratic: value at 27 C is zero"
    }
    set rows {}
    foreach {temp value} $others {
        set delta [expr {$temp - 27.0}]
        lappend rows [list $delta [expr {$delta * $delta}] [expr {$value / $value_27 - 1.0}]]
    }
    lassign [solve2 {*}$rows] tc1 tc2
    return [list $value_27 $tc1 $tc2]
}

# delta-vbe is fitted as its departure from proportional to absolute temperature
proc model::fit_ptat {temps values} {
    variable kelvin
    set t0 [expr {$kelvin + 27.0}]
    set scaled {}
    foreach temp [measure::numbers $temps fit_ptat] value [measure::numbers $values fit_ptat] {
        if {$temp eq "" || $value eq ""} {
            error "fit_ptat: [llength $temps] temperatures and [llength $values] values"
        }
        lappend scaled [expr {$value * $t0 / ($temp + $kelvin)}]
    }
    return [fit_quadratic $temps $scaled]
}

# three distinct temperatures, one of them 27 C
proc model::fit_points {temps values what} {
    set temps [measure::numbers $temps $what 3]
    set values [measure::numbers $values $what 3]
    if {[llength $temps] != 3 || [llength $values] != 3} {
        error "$what: three temperatures and three values expected, got [llength $temps] and [llength $values]"
    }
    set others {}
    set value_27 ""
    foreach temp $temps value $values {
        if {$temp == 27.0} {
            set value_27 $value
        } else {
            lappend others $temp $value
        }
    }
    if {$value_27 eq "" || [llength $others] != 4 || [lindex $others 0] == [lindex $others 2]} {
        error "$what: temperatures $temps are not 27 C and two others"
    }
    return [list $others $value_27]
}

# a x + b y = c, twice
proc model::solve2 {first second} {
    lassign $first a1 b1 c1
    lassign $second a2 b2 c2
    set det [expr {$a1 * $b2 - $a2 * $b1}]
    if {abs($det) < 1e-300} {
        error "solve2: singular system"
    }
    return [list [expr {($c1 * $b2 - $c2 * $b1) / $det}] [expr {($a1 * $c2 - $a2 * $c1) / $det}]]
}

# operating points

# the amplifier holds b at a plus its offset, so r1 carries delta-vbe plus the offset:
# the current where dvbe + offset - I r1 changes sign, from the sweep of equal leg currents
proc model::core_current {currents dvbes r1s offset} {
    set currents [measure::numbers $currents core_current 2]
    set dvbes [measure::numbers $dvbes core_current 2]
    set r1s [measure::numbers $r1s core_current 2]
    measure::same_length $currents $dvbes core_current
    measure::same_length $currents $r1s core_current
    measure::increasing $currents "core_current currents"
    set residues [lmap current $currents dvbe $dvbes r1 $r1s {
        expr {$dvbe + $offset - $current * $r1}
    }]
    set found {}
    for {set i 0} {$i < [llength $currents] - 1} {incr i} {
        set low [lindex $residues $i]
        set high [lindex $residues $i+1]
        if {$low == 0.0} {
            lappend found [lindex $currents $i]
        } elseif {($low > 0.0) != ($high > 0.0) && $high != 0.0} {
            set i0 [lindex $currents $i]
            set i1 [lindex $currents $i+1]
            lappend found [expr {$i0 + ($i1 - $i0) * $low / ($low - $high)}]
        }
    }
    if {[lindex $residues end] == 0.0} {
        lappend found [lindex $currents end]
    }
    if {[llength $found] != 1} {
        error "core_current: [llength $found] operating points between [lindex $currents 0] and [lindex $currents end] A"
    }
    return [lindex $found 0]
}

# input offset and gain where the output crosses target once
proc model::offset_at {inputs outputs target} {
    set inputs [measure::numbers $inputs offset_at 2]
    set outputs [measure::numbers $outputs offset_at 2]
    measure::same_length $inputs $outputs offset_at
    measure::increasing $inputs "offset_at inputs"
    set target [measure::number $target "offset_at target"]
    set found {}
    for {set i 0} {$i < [llength $inputs] - 1} {incr i} {
        set low [expr {[lindex $outputs $i] - $target}]
        set high [expr {[lindex $outputs $i+1] - $target}]
        if {$low == 0.0 || (($low > 0.0) != ($high > 0.0) && $high != 0.0)} {
            set x0 [lindex $inputs $i]
            set x1 [lindex $inputs $i+1]
            set gain [expr {([lindex $outputs $i+1] - [lindex $outputs $i]) / ($x1 - $x0)}]
            lappend found [list [expr {$x0 + ($x1 - $x0) * $low / ($low - $high)}] $gain]
        }
    }
    if {[lindex $outputs end] == $target} {
        set last [expr {[llength $inputs] - 1}]
        set gain [expr {([lindex $outputs $last] - [lindex $outputs $last-1]) / ([lindex $inputs $last] - [lindex $inputs $last-1])}]
        lappend found [list [lindex $inputs end] $gain]
    }
    if {[llength $found] != 1} {
        error "offset_at: output crosses $target [llength $found] times"
    }
    return [lindex $found 0]
}

# comparison

# largest distance between two lists and its index
proc model::largest_gap {first second} {
    set first [measure::numbers $first largest_gap]
    set second [measure::numbers $second largest_gap]
    measure::same_length $first $second largest_gap
    set gaps [lmap a $first b $second {expr {abs($a - $b)}}]
    return [measure::worst $gaps max]
}

# lines "vref TEMP CODE VALUE" and "idd TEMP VALUE" that the model run prints
proc model::read_model_output {text} {
    set vrefs [dict create]
    set idds [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        switch -- [lindex $fields 0] {
            vref {
                if {[llength $fields] != 4} {
                    error "read_model_output: line $line_number: $line"
                }
                lassign $fields - temp code value
                set key [list [measure::number $temp "model line $line_number"] [measure::integer $code "model line $line_number"]]
                dict set vrefs $key [measure::number $value "model line $line_number"]
            }
            idd {
                if {[llength $fields] != 3} {
                    error "read_model_output: line $line_number: $line"
                }
                lassign $fields - temp value
                dict set idds [measure::number $temp "model line $line_number"] [measure::number $value "model line $line_number"]
            }
            default {
                error "read_model_output: line $line_number is not the model's: $line"
            }
        }
    }
    if {[dict size $vrefs] == 0} {
        error "read_model_output: no vref line"
    }
    return [list $vrefs $idds]
}

# simulation

# text with the one line that matches pattern replaced
proc model::replace_line {text pattern replacement what} {
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase $pattern $line]} {
            set line $replacement
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "$what: $found lines, one expected"
    }
    return [join $lines \n]
}

# the run's header with its temperature replaced
proc model::header_at {text temp} {
    set temp [measure::number $temp "header_at temp"]
    return [replace_line $text {^\.temp\s} ".temp $temp" "header_at: .temp"]
}

# a deck of the project, with the run's header at temp, in its own folder
proc model::folder {run name temp} {
    global env
    set folder [file join $run $name]
    file mkdir $folder
    set header [model::header_at [measure::read_lines_text $env(SIGNOFF_HEADER)] $temp]
    return [list $folder [twophase::write_text [file join $folder header.spice] $header]]
}

proc model::with_header {header script} {
    global env
    set saved $env(SIGNOFF_HEADER)
    set env(SIGNOFF_HEADER) $header
    try {
        uplevel 1 $script
    } finally {
        set env(SIGNOFF_HEADER) $saved
    }
}

# a deck that writes tables and prints no figure; its log must report no failure
proc model::simulate {folder header name body} {
    with_header $header {
        set here [pwd]
        cd $folder
        try {
            set deck [twophase::write_deck $folder $name $body]
            if {[catch {measure::run_ngspice $deck $name.log} problem]} {
                if {![regexp {has no figures$} $problem]} {
                    error $problem
                }
            }
        } finally {
            cd $here
        }
    }
}

proc model::set_param {circuit name value} {
    return [replace_line $circuit "^\\.param\\s+$name\\s*=" ".param $name=$value" "set_param: .param $name"]
}

# the core's groups and resistors: a sweep of the equal leg currents at code 0
proc model::core_sweep {folder header} {
    lassign [twophase::split_deck bench/model_core.sp] circuit control
    simulate $folder $header core "$circuit\n$control"
    measure::require_dc_op [file join $folder core.log]
    lassign [measure::read_table [file join $folder core.dat] 6] currents va - vb - e2
    return [list $currents $va $vb $e2]
}

# the amplifier's offset at the core's bias and common mode, at a supply, with its output held
# a gate drive below vdd and 0.1 V above that, which gives its gain
proc model::amplifier {folder header current common supply} {
    variable gate_drive
    lassign [twophase::split_deck bench/model_ota.sp] circuit control
    set circuit [set_param $circuit ibias [format %.6g [expr {$current / 2.0}]]]
    set circuit [set_param $circuit vcm [format %.9g $common]]
    set circuit [string map [list "Vsup vdd 0 {vdd}" "Vsup vdd 0 $supply"] $circuit]
    set offsets {}
    foreach shift {0.0 0.1} {
        set output [expr {$supply - $gate_drive + $shift}]
        set name ota_[string map {. p} $supply]_[string map {. p} $shift]
        set table [file join $folder ota.dat]
        file delete $table
        simulate $folder $header $name "[set_param $circuit vout [format %.6g $output]]\n$control"
        measure::require_dc_op [file join $folder $name.log]
        lassign [measure::read_table $table 2] inputs currents
        lappend offsets [lindex [offset_at $inputs $currents 0.0] 0]
    }
    lassign $offsets offset shifted
    if {$shifted == $offset} {
        error "amplifier: the offset does not move with the output, so its gain cannot be read"
    }
    return [list $offset [expr {0.1 / ($shifted - $offset)}]]
}

# the core at one current with code 0 and then each trim bit alone, as one sweep seeded point
# by point; an operating point of its own took about 1.4 s of gmin stepping
# the sweep starts one point early, also at code 0, and that point is dropped: solved from
# nothing, it stopped 28 nV off on e2 and t0 (tt, 27 C), enough to move tc_ppm by 0.005 ppm/C
proc model::core_codes {folder header current} {
    variable segment_codes
    lassign [twophase::split_deck bench/model_core.sp] circuit
    set circuit [set_param $circuit icore [format %.9g $current]]
    set nodes {v(va) v(vb) v(xcore.e2) v(t0) v(vref)}
    set last [expr {[llength $segment_codes] - 1}]
    set control [join [list .control "save $nodes" "dc Vsegment -1 $last 1" "wrdata codes.dat $nodes" .endc .end] \n]
    set table [file join $folder codes.dat]
    file delete $table
    simulate $folder $header codes "$circuit\n$control"
    measure::require_dc_op [file join $folder codes.log]
    return [code_points [measure::read_table $table 10] $segment_codes]
}

# nodes by code from the segment sweep's table (segment, then each node after its own copy of
# the segment), the codes in the order of the segments from 0
proc model::code_points {table codes} {
    if {[llength $table] != 10} {
        error "code_points: [llength $table] columns, 10 expected"
    }
    set segments [lindex $table 0]
    set result [dict create]
    set segment 0
    foreach code $codes {
        set code [measure::integer $code "code_points code"]
        set rows [lsearch -all -exact -real $segments $segment]
        if {[llength $rows] != 1} {
            error "code_points: [llength $rows] rows of segment $segment, one expected"
        }
        foreach name {node_a node_b node_e2 node_t0 node_vref} column {1 3 5 7 9} {
            dict set result $code $name [lindex $table $column [lindex $rows 0]]
        }
        incr segment
    }
    return $result
}

# parameters of the groups, resistors and amplifier at one temperature, at the core current
proc model::characterise {run temp} {
    variable current_gap_limit
    global env
    lassign [folder $run blocks_$temp $temp] folder header
    lassign [core_sweep $folder $header] currents va vb e2
    set dvbes [lmap a $va e $e2 {expr {$a - $e}}]
    set r1s [lmap current $currents b $vb e $e2 {expr {($b - $e) / $current}}]

    # the amplifier is biased from the current without its own offset, which moves it by under
    # 0.02% at tt, ss and ff (offsets of 0.04 to 6.3 uV against 55 mV)
    set first [core_current $currents $dvbes $r1s 0.0]
    set common [measure::interpolate $currents $va $first "vbe of q1"]
    set supply [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    lassign [amplifier $folder $header $first $common $supply] offset gain
    set current [core_current $currents $dvbes $r1s $offset]

    set points [core_codes $folder $header $current]
    set zero [dict get $points 0]
    set dvbe [expr {[dict get $zero node_a] - [dict get $zero node_e2]}]
    set r1 [expr {([dict get $zero node_b] - [dict get $zero node_e2]) / $current}]
    set gap [expr {abs(($dvbe + $offset) / $r1 / $current - 1.0)}]
    if {$gap > $current_gap_limit} {
        error "characterise: at $temp C the core op at [format %.6g $current] A carries a current [format %.3g $gap] off it"
    }
    set r2_zero [expr {([dict get $zero node_vref] - [dict get $zero node_t0]) / $current}]
    set segments {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set point [dict get $points [expr {1 << $bit}]]
        lappend segments [expr {([dict get $point node_vref] - [dict get $point node_t0]) / $current - $r2_zero}]
    }
    return [dict create current $current vbe3 [dict get $zero node_t0] dvbe $dvbe r1 $r1 \
        r2_zero $r2_zero segments $segments offset $offset gain $gain common $common]
}

# offset change over the supply range, at 27 C
proc model::offset_slope {run blocks} {
    lassign [folder $run blocks_27 27] folder header
    set current [dict get $blocks current]
    set common [dict get $blocks common]
    set low [lindex [amplifier $folder $header $current $common 2.0] 0]
    set high [lindex [amplifier $folder $header $current $common 3.6] 0]
    return [expr {($high - $low) / 1.6}]
}

# figures of another bench of the project, run in a folder of its own at the corner
proc model::bench_figures {run name deck post} {
    global env
    set folder [file join $run $name]
    file mkdir $folder
    set saved $env(SIGNOFF_DIR)
    set env(SIGNOFF_DIR) $folder
    try {
        set printed [exec [info nameofexecutable] scripts/transient.tcl $deck $post 2>@ stderr]
    } finally {
        set env(SIGNOFF_DIR) $saved
    }
    return [measure::read_figures [twophase::write_text [file join $folder printed.txt] $printed]]
}

proc model::figure {figures name bench} {
    if {![dict exists $figures $name]} {
        error "the $bench bench printed no $name"
    }
    return [dict get $figures $name]
}

# sv parameter overrides, one a line
proc model::overrides {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines "    .$name\([format %.12g [measure::number $value "parameter $name"]]\)"
    }
    return [join $lines ",\n"]
}

# the model at each temperature and code, then from 0 C to last at the mid code
proc model::run_model {run parameters supply temps last} {
    set folder [file join $run model]
    file mkdir $folder
    twophase::write_text [file join $folder parameters.svh] [overrides $parameters]

    # 30 start-up delays, 1 ms where the model keeps its own
    set delay 1e-3
    if {[dict exists $parameters startup_delay] && [dict exists $parameters enable_delay]} {
        set delay [expr {max([dict get $parameters startup_delay], [dict get $parameters enable_delay])}]
    }
    set wait [expr {30.0 * $delay * 1e9}]
    set top [string map [list @SUPPLY@ $supply @WAIT@ [format %.0f $wait] @TEMPS@ [join $temps ", "] @LAST@ $last] {
`timescale 1ns / 1ps
module model_run;
    real vdd, temp, vref, ibn100, ibn200, idd;
    logic en, pd, ready;
    logic [5:0] trim;
    real temps[] = '{@TEMPS@};

    coab #(
`include "parameters.svh"
    ) dut (.*);

    initial begin
        vdd = @SUPPLY@;
        temp = 27.0;
        trim = 6'd32;
        en = 1'b1;
        pd = 1'b0;
        #(@WAIT@);
        foreach (temps[i]) begin
            temp = temps[i];
            for (int code = 0; code < 64; code++) begin
                trim = code;
                #2000;
                $display("vref %.1f %0d %.9f", temp, code, vref);
            end
            $display("idd %.1f %.9e", temp, idd);
        end
        trim = 6'd32;
        for (int step = 0; step <= @LAST@; step++) begin
            temp = step;
            #2000;
            $display("vref %.1f 32 %.9f", temp, vref);
        end
        $finish;
    end
endmodule
}]
    twophase::write_text [file join $folder model_run.sv] $top
    set here [pwd]
    set source [file join $here model coab.sv]
    cd $folder
    try {
        exec iverilog -g2012 -o model_run.vvp $source model_run.sv 2>@ stderr
        set output [exec vvp -n model_run.vvp 2>@ stderr]
    } finally {
        cd $here
    }
    set kept {}
    foreach line [split $output \n] {
        if {![regexp {^\S+: \$finish called} $line]} {
            lappend kept $line
        }
    }
    twophase::write_text [file join $folder model.txt] [join $kept \n]
    return [read_model_output [join $kept \n]]
}

# temperature legs from the settled temperature out to the coldest and the hottest, each
# starting where the one before it ended
proc model::sweep_legs {temps start} {
    set degrees {}
    foreach temp [measure::numbers [concat [list $start] $temps] sweep_legs 2] {
        if {$temp != floor($temp)} {
            error "sweep_legs: $temp C is not a whole degree"
        }
        lappend degrees [expr {int($temp)}]
    }
    set start [lindex $degrees 0]
    set below {}
    set above {}
    foreach temp [lsort -integer -unique [lrange $degrees 1 end]] {
        if {$temp < $start} {
            set below [linsert $below 0 $temp]
        } elseif {$temp > $start} {
            lappend above $temp
        }
    }
    set legs {}
    foreach side [list $below $above] {
        set from $start
        foreach temp $side {
            lappend legs [list $from $temp]
            set from $temp
        }
    }
    return $legs
}

# the sweep's control, writing every saved vector after its one dc sweep
proc model::state_written {control raw} {
    set lines {}
    set found 0
    foreach line [split $control \n] {
        lappend lines $line
        if {[regexp -nocase {^dc\s} $line]} {
            lappend lines "set filetype=ascii" "write $raw"
            incr found
        }
    }
    if {$found != 1} {
        error "state_written: $found dc lines, one expected"
    }
    return [join $lines \n]
}

# one nodeset line for each node voltage of a solved point
proc model::nodeset_lines {point} {
    set lines {}
    dict for {name value} $point {
        if {[string match v(* $name] && ![string match *#* $name]} {
            lappend lines ".nodeset $name=[measure::number $value "nodeset_lines $name"]"
        }
    }
    if {[llength $lines] == 0} {
        error "nodeset_lines: no node voltage"
    }
    return [join $lines \n]
}

# whole degrees from first to last, both included
proc model::degrees {first last} {
    set first [measure::integer $first "degrees first"]
    set last [measure::integer $last "degrees last"]
    set step [expr {$last > $first ? 1 : -1}]
    set result [list $first]
    while {[lindex $result end] != $last} {
        lappend result [expr {[lindex $result end] + $step}]
    }
    return $result
}

# mid-code vref from one solved temperature to another, a degree a step, run in the folder of
# the first; its last point seeds the runs in the folder of the second
proc model::temperature_leg {circuit from_folder to_folder from to} {
    set name leg_$to
    set table [file join $from_folder $name.dat]
    file delete $table
    set control [state_written [seeded::sweep_control "save all" temp $from $to $name.dat] $name.raw]
    set figures [twophase::run $circuit $control $from_folder $name]
    measure::require_dc_op [file join $from_folder $name.log]
    measure::require_core $figures {core_na core_least_na} $seeded::least_core_na
    set values [measure::read_sweep $table [degrees $from $to]]
    set point [measure::read_raw_final [file join $from_folder $name.raw]]
    twophase::write_text [file join $to_folder nodeset.spice] [nodeset_lines $point]
    return $values
}

# current drawn from the supply at a solved point
proc model::supply_current {point} {
    if {![dict exists $point i(vsup)]} {
        error "supply_current: no i(vsup)"
    }
    return [expr {abs([measure::number [dict get $point i(vsup)] "supply_current i(vsup)"])}]
}

proc model::code_table {circuit folder header} {
    with_header $header {
        lassign [seeded::sweep $circuit $folder codes "" Vcode 0 63 trim.dat] - values
    }
    return $values
}

# vref of the whole circuit at every code and temperature, and its settled supply current: a
# settled run and a code table at the corner's temperature, then mid-code temperature legs,
# each followed by a code table where it ends; the runs must agree wherever two of them meet
proc model::transistors {run temps corner_temp} {
    set circuit [lindex [twophase::split_deck bench/trim.sp] 0]
    set held [seeded::steady $circuit dc]
    set legs [sweep_legs $temps $corner_temp]
    set start [expr {int($corner_temp)}]

    # settled at the corner's temperature and mid code
    lassign [folder $run circuit_$start $start] folder header
    with_header $header {
        set settled [seeded::settle [seeded::steady $circuit ramp] $folder ""]
    }
    set supply_current [supply_current [measure::read_raw_final [file join $folder settle.raw]]]
    dict set tables $start [code_table $held $folder $header]
    seeded::same_sample [seeded::gap_pct $settled [lindex [dict get $tables $start] $seeded::mid_code]] \
        "settled run and code table at $start C"

    # legs and code tables
    foreach leg $legs {
        lassign $leg from to
        set from_folder [file join $run circuit_$from]
        lassign [folder $run circuit_$to $to] to_folder to_header
        with_header [file join $from_folder header.spice] {
            set swept [temperature_leg $held $from_folder $to_folder $from $to]
        }
        dict set tables $to [code_table $held $to_folder $to_header]
        foreach temp [list $from $to] value [list [lindex $swept 0] [lindex $swept end]] {
            seeded::same_sample [seeded::gap_pct [lindex [dict get $tables $temp] $seeded::mid_code] $value] \
                "code table at $temp C and temperature sweep from $from C to $to C"
        }
    }
    return [list $tables $supply_current]
}

# the model's trim at 27 C alone, from the blocks at 27 C, where its temperature terms vanish
proc model::run_trim {run} {
    global env
    set supply [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set blocks [characterise $run 27]
    set current [dict get $blocks current]
    dict set parameters vbe3_27 [dict get $blocks vbe3]
    dict set parameters dvbe_27 [dict get $blocks dvbe]
    dict set parameters r1_27 [dict get $blocks r1]
    dict set parameters r2_zero_27 [dict get $blocks r2_zero]
    foreach segment [dict get $blocks segments] bit {0 1 2 3 4 5} {
        dict set parameters segment${bit}_27 $segment
    }
    dict set parameters offset [dict get $blocks offset]
    dict set parameters vdd_nominal $supply
    lassign [run_model $run $parameters $supply {27} -1] vrefs
    set codes {}
    set values {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
        lappend values [dict get $vrefs [list 27.0 $code]]
    }
    set trim [measure::trim_figures $codes $values 32]
    dict set printed trim_step_pct [dict get $trim step_max_pct]
    dict set printed span_low_pct [dict get $trim span_low_pct]
    dict set printed span_high_pct [dict get $trim span_high_pct]
    dict set printed vref_code0 [lindex $values 0]
    dict set printed vref_code32 [lindex $values 32]
    dict set printed vref_code63 [lindex $values 63]
    dict set printed core_na [expr {$current * 1e9}]
    measure::print_figures $printed
}

proc model::run {run} {
    variable temps
    variable compared_codes
    variable kelvin
    variable boltzmann_over_q
    global env
    set supply [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set corner_temp [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]

    # blocks at 0, 27 and 70 c
    foreach temp $temps {
        dict set blocks $temp [characterise $run $temp]
    }
    foreach key {vbe3 dvbe r1 r2_zero} {
        set $key [lmap temp $temps {dict get $blocks $temp $key}]
    }
    set sums [lmap temp $temps {tcl::mathop::+ {*}[dict get $blocks $temp segments]}]
    lassign [fit_bandgap $temps $vbe3] vbe3_27 vg0 eta
    lassign [fit_ptat $temps $dvbe] dvbe_27 dvbe_tc1 dvbe_tc2
    lassign [fit_quadratic $temps $r1] r1_27 r1_tc1 r1_tc2
    lassign [fit_quadratic $temps $r2_zero] r2_zero_27 r2_zero_tc1 r2_zero_tc2
    lassign [fit_quadratic $temps $sums] - segment_tc1 segment_tc2
    set at_27 [dict get $blocks 27]

    dict set parameters vbe3_27 $vbe3_27
    dict set parameters vg0 $vg0
    dict set parameters eta $eta
    dict set parameters dvbe_27 $dvbe_27
    dict set parameters dvbe_tc1 $dvbe_tc1
    dict set parameters dvbe_tc2 $dvbe_tc2
    dict set parameters r1_27 $r1_27
    dict set parameters r1_tc1 $r1_tc1
    dict set parameters r1_tc2 $r1_tc2
    dict set parameters r2_zero_27 $r2_zero_27
    dict set parameters r2_zero_tc1 $r2_zero_tc1
    dict set parameters r2_zero_tc2 $r2_zero_tc2
    foreach segment [dict get $at_27 segments] bit {0 1 2 3 4 5} {
        dict set parameters segment${bit}_27 $segment
    }
    dict set parameters segment_tc1 $segment_tc1
    dict set parameters segment_tc2 $segment_tc2
    dict set parameters offset [dict get $at_27 offset]
    dict set parameters offset_per_volt [offset_slope $run $at_27]
    dict set parameters vdd_nominal $supply

    # the transistors at each temperature and code
    lassign [transistors $run $temps $corner_temp] tables supply_current

    # start-up delays as the startup bench prints them at the corner; the supply current is the
    # settled run's last point, at 2 ms, where the idle bench's mean from 1.8 to 2 ms is 3 pA
    # (0.0004%) higher at tt and ss because the current still falls
    set startup [bench_figures $run startup bench/startup.sp scripts/startup.tcl]
    dict set parameters supply_current $supply_current
    dict set parameters temp_nominal $corner_temp
    dict set parameters powerdown_current [expr {[figure $startup pd_idd_na startup] * 1e-9}]
    dict set parameters startup_delay [expr {[figure $startup settle_ramp_us startup] * 1e-6}]
    dict set parameters enable_delay [expr {[figure $startup settle_enable_us startup] * 1e-6}]

    # the model at the same temperatures and codes
    lassign [run_model $run $parameters $supply $temps 70] model_vrefs idds
    set model_values {}
    set circuit_values {}
    foreach temp $temps {
        set swept [dict get $tables $temp]
        foreach code $compared_codes {
            set key [list [expr {double($temp)}] $code]
            if {![dict exists $model_vrefs $key]} {
                error "the model printed no vref at $temp C and code $code"
            }
            set modelled [dict get $model_vrefs $key]
            set simulated [lindex $swept $code]
            lappend model_values $modelled
            lappend circuit_values $simulated
            set suffix [expr {$code == 32 ? "" : "_code$code"}]
            dict set figures vref_model_${temp}c$suffix $modelled
            dict set figures vref_circuit_${temp}c$suffix $simulated
        }
    }
    lassign [largest_gap $model_values $circuit_values] worst
    set error_mv [expr {abs([lindex $model_values $worst] - [lindex $circuit_values $worst]) * 1e3}]

    # model figures: trim at 27 c, coefficient at the mid code
    set codes {}
    set trim_values {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
        lappend trim_values [dict get $model_vrefs [list 27.0 $code]]
    }
    set steps {}
    set sweep {}
    for {set step 0} {$step <= 70} {incr step} {
        lappend steps $step
        lappend sweep [dict get $model_vrefs [list [expr {double($step)}] 32]]
    }

    set printed [dict create vref_error_mv $error_mv]
    dict set printed trim_step_pct [dict get [measure::trim_figures $codes $trim_values 32] step_max_pct]
    dict set printed tc_ppm [measure::box_tc $steps $sweep]
    dict set printed core_na [expr {[dict get $at_27 current] * 1e9}]
    dict set printed vg0_v $vg0
    dict set printed eta $eta
    dict set printed vbe3_slope_mv_per_k [expr {(-($vg0 - $vbe3_27) / ($kelvin + 27.0) - $eta * $boltzmann_over_q) * 1e3}]
    dict set printed dvbe_27_mv [expr {$dvbe_27 * 1e3}]
    dict set printed r2_r1_mid [expr {($r2_zero_27 + [dict get $parameters segment5_27]) / $r1_27}]
    dict set printed offset_uv [expr {[dict get $parameters offset] * 1e6}]
    dict set printed gain_db [expr {20.0 * log10(abs([dict get $at_27 gain]))}]
    dict set printed line_uv_per_v [expr {[dict get $parameters offset_per_volt] * 1e6}]
    dict set printed idd_ua [expr {[dict get $parameters supply_current] * 1e6}]
    dict set printed startup_us [expr {[dict get $parameters startup_delay] * 1e6}]
    dict set printed enable_us [expr {[dict get $parameters enable_delay] * 1e6}]
    measure::print_figures [dict merge $printed $figures]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    switch -- [lindex $argv 0] {
        "" {model::run $env(SIGNOFF_DIR)}
        trim {model::run_trim $env(SIGNOFF_DIR)}
        default {error "model.tcl: unknown mode \"[lindex $argv 0]\", none or trim expected"}
    }
}
