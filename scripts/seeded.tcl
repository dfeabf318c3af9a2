# trim deck as one settled state and dc sweeps seeded from it:
# tclsh scripts/seeded.tcl DECK POST [tempco]
source [file join [file dirname [info script]] twophase.tcl]
source [file join [file dirname [info script]] design.tcl]

namespace eval seeded {
    variable mid_code 32
    variable least_core_na 10

    # the settled run ends while the injector reference still leaks down, about 20 uV off
    # its operating point; another sample, or a temperature the models did not take, lands
    # millivolts away
    variable gap_limit_pct 0.005

    # temperatures of the box method
    variable tempco_temps {0 10 20 27 35 45 55 70}
}

# trim deck with the counter on one code source; ramp keeps the deck's power-up, dc holds vdd
# ngspice draws mismatch device by device in netlist order and these sources draw nothing, so
# every run of one sample simulates the same circuit
proc seeded::steady {circuit supply} {
    variable mid_code
    if {$supply ni {ramp dc}} {
        error "steady: supply must be ramp or dc, not \"$supply\""
    }
    set steady {}
    set bits {}
    set supplies 0
    foreach line [split $circuit \n] {
        if {[regexp -nocase {^Vt([0-5])\s+(td[0-5])\s+0\s+pulse} $line -> bit node]} {
            set weight [expr {1 << $bit}]

            # the code is read a quarter code high, so that floor never meets an integer
            # that rounding has left just below itself
            set line "Bt$bit $node 0 v = v(vdd)*(floor((v(code) + 0.25)/$weight) - 2*floor((v(code) + 0.25)/[expr {2 * $weight}]))"
            lappend bits $bit
        } elseif {[regexp -nocase {^Vsup\s+(\S+)\s+(\S+)\s+pwl\s*\(} $line -> plus minus]} {
            if {$supply eq "dc"} {
                set line "Vsup $plus $minus dc {vdd}"
            }
            incr supplies
        } elseif {[regexp -nocase {^\.tran} $line]} {
            continue
        }
        lappend steady $line
    }
    if {[lsort $bits] ne {0 1 2 3 4 5}} {
        error "steady: six counter sources Vt0 to Vt5 expected, found bits [lsort $bits]"
    }
    if {$supplies != 1} {
        error "steady: one supply Vsup with a pwl ramp expected, found $supplies"
    }
    lappend steady "Vcode code 0 dc $mid_code"
    return [join $steady \n]
}

proc seeded::code_line {code} {
    set code [measure::integer $code "code_line code"]
    if {$code < 0 || $code > 63} {
        error "code_line: code $code outside 0 to 63"
    }
    return "alter Vcode dc = $code"
}

# control lines that save vref and the core current, then the prelude
proc seeded::control_head {prelude} {
    set lines [list .control "save v(vref) i(Vs100)"]
    if {$prelude ne ""} {
        lappend lines $prelude
    }
    return $lines
}

# dc sweep in steps of one, up or down, then an operating point of its own at check
# each point is written as its key and vref in microvolts above 1 V, as in the trim deck,
# because echo keeps six digits, which would round a volt to 10 uV
proc seeded::sweep_control {prelude source first last table {check ""}} {
    set first [measure::integer $first "sweep_control first"]
    set last [measure::integer $last "sweep_control last"]
    if {$last == $first} {
        error "sweep_control: sweep from $first to $last is empty"
    }
    set step [expr {$last > $first ? 1 : -1}]
    if {[string equal -nocase $source temp]} {
        set scale temp-sweep
        set setting "option temp="
    } elseif {[regexp -nocase {^V[A-Za-z0-9_]+$} $source]} {
        set scale v-sweep
        set setting "alter $source dc = "
    } else {
        error "sweep_control: sweep of \"$source\", a voltage source or temp expected"
    }
    set lines [control_head $prelude]
    lappend lines "dc $source $first $last $step" \
        "let keys = \"$scale\"" \
        "let core = mean(i(Vs100))" \
        "let cores = abs(i(Vs100))*1e9" \
        "let core_na = mean(cores)" \
        "let core_least_na = vecmin(cores)" \
        {echo "core = $&core"} \
        {echo "core_na = $&core_na"} \
        {echo "core_least_na = $&core_least_na"} \
        "let index = 0" \
        "while index < length(keys)" \
        "  let key = keys\[index\]" \
        "  let offset_uv = (v(vref)\[index\] - 1)*1e6" \
        "  echo \"\$&key \$&offset_uv\" >> $table" \
        "  let index = index + 1" \
        end
    if {$check ne ""} {
        set check [measure::integer $check "sweep_control check"]
        if {$check < min($first, $last) || $check > max($first, $last)} {
            error "sweep_control: check at $check outside the sweep from $first to $last"
        }
        lappend lines "$setting$check" op \
            "let check_uv = (v(vref) - 1)*1e6" \
            "let check_core_na = abs(i(Vs100))*1e9" \
            {echo "check_uv = $&check_uv"} \
            {echo "check_core_na = $&check_core_na"}
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# one operating point a code, for a code sweep whose dc sweep did not converge
# each point is the code table's key and vref in microvolts above 1 V, as in sweep_control
proc seeded::code_points_control {prelude first last table} {
    set first [measure::integer $first "code_points_control first"]
    set last [measure::integer $last "code_points_control last"]
    if {$last == $first} {
        error "code_points_control: codes from $first to $last are one point"
    }
    set step [expr {$last > $first ? 1 : -1}]
    set lines [control_head $prelude]
    lappend lines "let code = $first" \
        "let core_sum = 0" \
        "let core_sum_na = 0" \
        "let core_least_na = 1e9" \
        "let count = 0" \
        "while code [expr {$step > 0 ? "<=" : ">="}] $last" \
        {  alter Vcode dc = $&code} \
        "  op" \
        "  let offset_uv = (v(vref) - 1)*1e6" \
        "  echo \"\$&code \$&offset_uv\" >> $table" \
        "  let point_na = abs(i(Vs100))*1e9" \
        "  let core_sum = core_sum + i(Vs100)" \
        "  let core_sum_na = core_sum_na + point_na" \
        "  if point_na < core_least_na" \
        "    let core_least_na = point_na" \
        "  end" \
        "  let count = count + 1" \
        "  let code = code + $step" \
        end \
        "let core = core_sum/count" \
        "let core_na = core_sum_na/count" \
        {echo "core = $&core"} \
        {echo "core_na = $&core_na"} \
        {echo "core_least_na = $&core_least_na"} \
        .endc .end
    return [join $lines \n]
}

# nodesets without the trim path, whose settled values belong to the mid code; held at
# those values while the core settles, the switches of another code did not converge
proc seeded::core_nodesets {text} {
    set kept {}
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.nodeset\s+v\((td[0-5]|trim[0-5]|xdut\.xtrim\.[^)]+|xdut\.t[0-6])\)=} $line]} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {$dropped == 0} {
        error "core_nodesets: no nodeset of the trim path"
    }
    return [join $kept \n]
}

# body run with the nodesets of the trim path left out of the run folder's nodeset file,
# which is put back afterwards whatever the body did
proc seeded::with_core_nodesets {run body} {
    set nodesets [file join $run nodeset.spice]
    set full [measure::read_lines_text $nodesets]
    twophase::write_text $nodesets [core_nodesets $full]
    try {
        return [uplevel 1 $body]
    } finally {
        twophase::write_text $nodesets $full
    }
}

# settled vref from a power-up transient, which also writes the nodesets
proc seeded::settle {circuit run prelude} {
    variable least_core_na
    twophase::settle $circuit $run $prelude
    set final [measure::read_raw_final [file join $run settle.raw]]
    foreach name {v(vref) i(vs100)} {
        if {![dict exists $final $name]} {
            error "settle: the settling run saved no $name"
        }
    }
    set core [expr {abs([dict get $final i(vs100)]) * 1e9}]
    if {$core < $least_core_na} {
        error "settle: core current $core nA at the end of the settling run, the core has not started"
    }
    return [dict get $final v(vref)]
}

# source stepping and the transient fallback of ngspice start from a zero supply and leave
# the start-up latch where it happens to land, so a sweep that used either fails
proc seeded::sweep {circuit run name prelude source first last table {check ""}} {
    variable least_core_na
    set control [sweep_control $prelude $source $first $last $table $check]
    file delete [file join $run $table]

    # on the extracted core some mismatch samples stop at a code step that no stepping
    # method of ngspice recovers, so a code sweep falls back to one operating point a code;
    # on those samples the temperature sweep at the trimmed code failed too from the mid
    # code's nodesets of the trim path, and runs again without them
    if {[catch {twophase::run $circuit $control $run $name} figures]} {
        if {[string equal -nocase $source temp]} {
            puts stderr "$name: the temperature sweep failed ($figures), so it runs again without the nodesets of the trim path"
            set again $control
        } elseif {[string equal -nocase $source Vcode] && $check eq ""} {
            puts stderr "$name: the dc sweep over the codes failed ($figures), so each code is an operating point of its own"
            set again [code_points_control $prelude $first $last $table]
        } else {
            error $figures
        }
        file delete [file join $run $table]
        foreach suffix {sp log} {
            file rename -force [file join $run $name.$suffix] [file join $run ${name}_sweep.$suffix]
        }
        set figures [with_core_nodesets $run {twophase::run $circuit $again $run $name}]
    }
    measure::require_dc_op [file join $run $name.log]
    set cores {core_na core_least_na}
    if {$check ne ""} {
        lappend cores check_core_na
    }
    measure::require_core $figures $cores $least_core_na
    set step [expr {$last > $first ? 1 : -1}]
    set keys [list $first]
    while {[lindex $keys end] != $last} {
        lappend keys [expr {[lindex $keys end] + $step}]
    }
    set result [list $figures [measure::read_sweep [file join $run $table] $keys]]
    if {$check ne ""} {
        if {![dict exists $figures check_uv]} {
            error "sweep: $name.log has no check_uv"
        }
        lappend result [expr {1.0 + [dict get $figures check_uv] * 1e-6}]
    }
    return $result
}

# distance in percent of the first
proc seeded::gap_pct {reference value} {
    set reference [measure::number $reference "gap_pct reference"]
    set value [measure::number $value "gap_pct value"]
    if {$reference == 0.0} {
        error "gap_pct: reference is zero"
    }
    return [expr {abs($value - $reference) / abs($reference) * 100}]
}

proc seeded::agree {gap what reason} {
    variable gap_limit_pct
    set gap [measure::number $gap "agree gap"]
    if {$gap > $gap_limit_pct} {
        error "$what differ by $gap %, more than $gap_limit_pct %, so $reason"
    }
}

# separate runs of one sample agree where they meet
proc seeded::same_sample {gap what} {
    agree $gap $what "they did not simulate one circuit"
}

# the code nearest the target in a code table at 27 C, then vref at that code from 27 C down
# to 0 C and up to 70 C
# on the extracted core an operating point at 0 c seeded from the 27 c state did not always
# converge, so both sweeps start at 27 c and step away from it
# a temperature that the kit's osdi models took only at setup once moved vref by 4 mV, so an
# operating point of its own at 28 c must agree with the sweep; one at 35 c seeded from the
# 27 c state did not always converge either
proc seeded::tempco {circuit run values target} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    set code [measure::nearest_code $codes $values $target]
    lassign [sweep $circuit $run cold [code_line $code] temp 27 0 cold.dat] - cold
    lassign [sweep $circuit $run hot [code_line $code] temp 27 70 hot.dat 28] - hot check
    return [tempco_figures $values $target $code $cold $hot $check]
}

# box coefficient and trim error from the code table at 27 C, the trimmed code, its sweeps
# from 27 C down to 0 C and up to 70 C, and its operating point at 28 C
proc seeded::tempco_figures {values target code cold hot check} {
    variable tempco_temps
    variable mid_code
    set values [measure::numbers $values "tempco_figures values"]
    set cold [measure::numbers $cold "tempco_figures cold"]
    set hot [measure::numbers $hot "tempco_figures hot"]
    if {[llength $values] != 64 || [llength $cold] != 28 || [llength $hot] != 44} {
        error "tempco_figures: 64 codes, 28 cold and 44 hot points expected, found [llength $values], [llength $cold] and [llength $hot]"
    }
    set code [measure::integer $code "tempco_figures code"]
    if {$code < 0 || $code > 63} {
        error "tempco_figures: code $code outside 0 to 63"
    }
    set target [measure::number $target "tempco_figures target"]
    set check [measure::number $check "tempco_figures check"]

    set trimmed [lindex $values $code]

    # one point a degree from 0 to 70 c
    set swept [concat [lreverse [lrange $cold 1 end]] $hot]
    set hot_gap [gap_pct $check [lindex $swept 28]]
    agree $hot_gap "temperature sweep and an operating point of its own at 28 C" \
        "the sweep did not take its temperature"
    set sweep_gap [gap_pct $trimmed [lindex $hot 0]]
    same_sample $sweep_gap "code table and temperature sweep at code $code and 27 C"

    dict set figures trim_code $code
    dict set figures sweep_gap_pct $sweep_gap
    dict set figures hot_gap_pct $hot_gap
    dict set figures tc_ppm [measure::box_tc $tempco_temps [lmap temp $tempco_temps {lindex $swept $temp}]]
    dict set figures trim_error_pct [expr {abs($trimmed - $target) / $target * 100}]

    # the untrimmed error and the slope that the trim leaves, whose spread over samples
    # shows the part of the error that is not proportional to absolute temperature
    dict set figures untrimmed_mv [expr {([lindex $values $mid_code] - $target) * 1e3}]
    set temps {}
    for {set temp 0} {$temp <= 70} {incr temp} {
        lappend temps $temp
    }
    dict set figures slope_uv_per_k [expr {[measure::slope $temps $swept] * 1e6}]
    return $figures
}

# code table at the header's temperature, written as run.log and trim.dat, then the post;
# with tempco the settled run and the code table are at 27 C, as in the tempco bench, and
# the figures of its sweeps over temperature come before the post's
proc seeded::run {deck post run {tempco ""}} {
    variable mid_code
    if {$tempco ni {"" tempco}} {
        error "run: tempco or nothing expected after the post, not \"$tempco\""
    }
    set prelude [expr {$tempco eq "" ? "" : "option temp=27"}]
    set circuit [lindex [twophase::split_deck $deck] 0]
    set held [steady $circuit dc]
    set settled [settle [steady $circuit ramp] $run $prelude]
    lassign [sweep $held $run run $prelude Vcode 0 63 trim.dat] figures values

    set gap [gap_pct $settled [lindex $values $mid_code]]
    same_sample $gap "settled run and code table at code $mid_code"

    dict set printed core [dict get $figures core]
    dict set printed core_na [dict get $figures core_na]
    dict set printed core_least_na [dict get $figures core_least_na]
    dict set printed table_gap_pct $gap
    if {$tempco ne ""} {
        set printed [dict merge $printed [tempco $held $run $values $design::vref_target]]
    }
    measure::print_figures $printed
    uplevel #0 [list source $post]
}

if {[info exists argv0] && [file tail $argv0] eq "seeded.tcl"} {
    seeded::run [lindex $argv 0] [lindex $argv 1] $env(SIGNOFF_DIR) {*}[lrange $argv 2 end]
}
