package require Tcl 8.6

namespace eval measure {
    namespace export read_table read_figures box_tc crossing settle_time \
        count_pulses worst nearest_code trim_figures span_use run_ngspice \
        print_figures phase_margin read_raw_final read_raw_vectors drop_repeats read_codes \
        require_core read_trim_run settle_band window count_rises \
        peak step_response last_near_floor peaking read_sweep require_dc_op

    variable real_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable integer_pattern {^[+-]?[0-9]+$}
    variable failure_patterns {
        {^Error} {^error:} {^Fatal} {Timestep too small}
        {simulation\(s\) aborted} {failed!}
    }
}

# number checks

# tokens are matched against a decimal pattern and converted with scan,
# because expr reads nan, inf and hex, and takes a leading zero as octal
proc measure::number {token what} {
    variable real_pattern
    if {![regexp $real_pattern $token]} {
        error "$what: not a number: \"$token\""
    }
    set value [scan $token %f]
    if {abs($value) > 1.7976931348623157e308} {
        error "$what: number out of range: \"$token\""
    }
    return $value
}

proc measure::integer {token what} {
    variable integer_pattern
    if {![regexp $integer_pattern $token]} {
        error "$what: not an integer: \"$token\""
    }
    return [scan $token %d]
}

proc measure::numbers {values what {minimum 1}} {
    if {[catch {llength $values} count]} {
        error "$what: not a list"
    }
    if {$count < $minimum} {
        error "$what: $count samples, need at least $minimum"
    }
    set result {}
    foreach token $values {
        lappend result [number $token $what]
    }
    return $result
}

proc measure::same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what: lengths differ ([llength $first] and [llength $second])"
    }
}

proc measure::increasing {values what} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values $i-1]} {
            error "$what: not strictly increasing at sample $i"
        }
    }
}

proc measure::series {times values what {minimum 2}} {
    set times [numbers $times "$what times" $minimum]
    set values [numbers $values "$what values" $minimum]
    same_length $times $values $what
    increasing $times "$what times"
    return [list $times $values]
}

proc measure::interpolate {times values at what} {
    set last [expr {[llength $times] - 1}]
    if {$at < [lindex $times 0] || $at > [lindex $times $last]} {
        error "$what: $at is outside [lindex $times 0] .. [lindex $times $last]"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {[lindex $times $i+1] >= $at} {
            break
        }
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    if {$at == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# file readers

proc measure::read_lines_text {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc measure::read_lines {path what} {
    if {![file isfile $path]} {
        error "$what: no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    return [split $text \n]
}

proc measure::read_table {path columns} {
    set columns [integer $columns "read_table columns"]
    if {$columns < 1} {
        error "read_table: column count must be positive, got $columns"
    }
    set table [lrepeat $columns {}]
    set rows 0
    set line_number 0
    foreach line [read_lines $path read_table] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != $columns} {
            error "read_table: $path line $line_number has [llength $tokens] columns, expected $columns"
        }
        for {set c 0} {$c < $columns} {incr c} {
            lset table $c end+1 \
                [number [lindex $tokens $c] "read_table: $path line $line_number"]
        }
        incr rows
    }
    if {$rows == 0} {
        error "read_table: $path has no rows"
    }
    return $table
}

# a figure line may carry the extra fields of a .meas result, as in
# "tdelay = 6.9e-07 targ= 1.7e-06 trig= 1.0e-06", while other text after the
# value ("Stack = 0 bytes.") means the line is not a figure
proc measure::read_figures {path} {
    variable failure_patterns
    set figure_pattern {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)((\s+[A-Za-z_][A-Za-z0-9_]*=\s*\S+)*)\s*$}
    set figures [dict create]
    set line_number 0
    set text_seen 0
    foreach line [read_lines $path read_figures] {
        incr line_number
        if {[string trim $line] ne ""} {
            set text_seen 1
        }
        set trimmed [string trimleft $line]
        foreach pattern $failure_patterns {
            if {[regexp $pattern $trimmed]} {
                error "read_figures: $path line $line_number reports a failure: [string trim $line]"
            }
        }
        if {![regexp $figure_pattern $line -> name token]} {
            continue
        }
        set value [number $token "read_figures: $path line $line_number ($name)"]
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "read_figures: $path line $line_number gives $name a second value"
        }
        dict set figures $name $value
    }
    if {!$text_seen} {
        error "read_figures: $path is empty"
    }
    if {[dict size $figures] == 0} {
        error "read_figures: $path has no figures"
    }
    return $figures
}

# reference figures

proc measure::box_tc {temps values} {
    lassign [series $temps $values box_tc 3] temps values
    set v27 [interpolate $temps $values 27.0 "box_tc: temperature 27"]
    if {$v27 == 0.0} {
        error "box_tc: value at 27 is zero"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    return [expr {($high - $low) / (abs($v27) * $span) * 1e6}]
}

# least-squares slope of values over temps
proc measure::slope {temps values} {
    lassign [series $temps $values slope 2] temps values
    set count [llength $temps]
    set mean_t [expr {[tcl::mathop::+ {*}$temps] / double($count)}]
    set mean_v [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach t $temps v $values {
        set covariance [expr {$covariance + ($t - $mean_t) * ($v - $mean_v)}]
        set variance [expr {$variance + ($t - $mean_t) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

proc measure::crossing {times values level direction {after ""}} {
    lassign [series $times $values crossing] times values
    set level [number $level "crossing level"]
    if {$direction ni {rise fall}} {
        error "crossing: direction must be rise or fall, got \"$direction\""
    }
    if {$after eq ""} {
        set after [lindex $times 0]
    } else {
        set after [number $after "crossing after"]
    }
    for {set i 0} {$i < [llength $times] - 1} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crossed} {
            continue
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set time [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        if {$time >= $after} {
            return $time
        }
    }
    error "crossing: no $direction through $level at or after $after"
}

proc measure::settle_time {times values start stop tolerance} {
    lassign [series $times $values settle_time] times values
    set stop [number $stop "settle_time stop"]
    set tolerance [number $tolerance "settle_time tolerance"]
    if {$tolerance <= 0} {
        error "settle_time: tolerance must be positive, got $tolerance"
    }
    set final [interpolate $times $values $stop "settle_time stop"]
    if {$final == 0.0} {
        error "settle_time: final value is zero, the band is empty"
    }
    return [settle_band $times $values $start $stop [expr {$tolerance * abs($final)}]]
}

# time from start until the values stay within band of their value at stop
proc measure::settle_band {times values start stop band} {
    lassign [series $times $values settle_band] times values
    set start [number $start "settle_band start"]
    set stop [number $stop "settle_band stop"]
    set band [number $band "settle_band band"]
    if {$band <= 0} {
        error "settle_band: band must be positive, got $band"
    }
    if {$stop <= $start} {
        error "settle_band: window $start .. $stop is empty"
    }
    set final [interpolate $times $values $stop "settle_band stop"]
    set first [interpolate $times $values $start "settle_band start"]

    set window_times [list $start]
    set window_values [list $first]
    set inside 0
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend window_times $t
            lappend window_values $v
        }
        if {$t >= $start && $t <= $stop} {
            incr inside
        }
    }
    if {$inside < 2} {
        error "settle_band: $inside samples in the window $start .. $stop, need at least 2"
    }
    lappend window_times $stop
    lappend window_values $final

    for {set i [expr {[llength $window_values] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $window_values $i] - $final) > $band} {
            break
        }
    }
    if {$i < 0} {
        return 0.0
    }

    set t0 [lindex $window_times $i]
    set t1 [lindex $window_times $i+1]
    set v0 [lindex $window_values $i]
    set v1 [lindex $window_values $i+1]
    if {$v0 > $final} {
        set edge [expr {$final + $band}]
    } else {
        set edge [expr {$final - $band}]
    }
    set leave [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
    return [expr {$leave - $start}]
}

# samples from one time to another, both ends interpolated
proc measure::window {times values from to} {
    lassign [series $times $values window] times values
    set from [number $from "window from"]
    set to [number $to "window to"]
    if {$to <= $from} {
        error "window: $from .. $to is empty"
    }
    set window_times [list $from]
    set window_values [list [interpolate $times $values $from "window from"]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $to
    lappend window_values [interpolate $times $values $to "window to"]
    return [list $window_times $window_values]
}

proc measure::count_rises {times values level from to} {
    set level [number $level "count_rises level"]
    lassign [window $times $values $from $to] times values
    set count 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i-1] < $level && [lindex $values $i] >= $level} {
            incr count
        }
    }
    return $count
}

# the last time from one time to another at which values lie within band of their least
proc measure::last_near_floor {times values from to band} {
    set band [number $band "last_near_floor band"]
    if {$band < 0} {
        error "last_near_floor: band must not be negative"
    }
    lassign [window $times $values $from $to] times values
    set floor [tcl::mathfunc::min {*}$values]
    set last ""
    foreach t $times v $values {
        if {$v <= $floor + $band} {
            set last $t
        }
    }
    return $last
}

proc measure::peak {times values from to how} {
    if {$how ni {max min}} {
        error "peak: how must be max or min, got \"$how\""
    }
    lassign [window $times $values $from $to] times values
    return [tcl::mathfunc::$how {*}$values]
}

# response to a step that starts at start and has settled by stop: the overshoot
# past the final value in percent of the step, and the time until the response
# stays within tolerance of the step around its final value
proc measure::step_response {times values start stop tolerance} {
    set tolerance [number $tolerance "step_response tolerance"]
    if {$tolerance <= 0} {
        error "step_response: tolerance must be positive, got $tolerance"
    }
    lassign [window $times $values $start $stop] window_times window_values
    set initial [lindex $window_values 0]
    set final [lindex $window_values end]
    set step [expr {$final - $initial}]
    if {$step == 0.0} {
        error "step_response: no step between $start and $stop"
    }
    set beyond 0.0
    foreach v $window_values {
        set beyond [expr {max($beyond, ($v - $final) / $step)}]
    }
    set settle [settle_band $times $values $start $stop [expr {$tolerance * abs($step)}]]
    return [list [expr {$beyond * 100}] $settle]
}

proc measure::count_pulses {times values level} {
    lassign [series $times $values count_pulses] times values
    set level [number $level "count_pulses level"]
    set count [expr {[lindex $values 0] >= $level ? 1 : 0}]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i-1] < $level && [lindex $values $i] >= $level} {
            incr count
        }
    }
    return $count
}

# picks

proc measure::worst {values how} {
    set values [numbers $values worst]
    if {$how ni {max min absmax}} {
        error "worst: how must be max, min or absmax, got \"$how\""
    }
    set best_index 0
    set best_score ""
    set index 0
    foreach v $values {
        switch -- $how {
            max {set score $v}
            min {set score [expr {-$v}]}
            absmax {set score [expr {abs($v)}]}
        }
        if {$best_score eq "" || $score > $best_score} {
            set best_index $index
            set best_score $score
        }
        incr index
    }
    return [list $best_index [lindex $values $best_index]]
}

proc measure::nearest_code {codes values target} {
    set values [numbers $values "nearest_code values"]
    same_length $codes $values nearest_code
    set target [number $target "nearest_code target"]
    set best_code ""
    foreach token $codes v $values {
        set code [integer $token "nearest_code codes"]
        set distance [expr {abs($v - $target)}]
        if {$best_code eq "" || $distance < $best_distance
                || ($distance == $best_distance && $code < $best_code)} {
            set best_code $code
            set best_distance $distance
        }
    }
    return $best_code
}

# loop figures

# the loop gain carries the feedback sign, so negative feedback starts between 0 and -90 degrees
# and the margin is 180 degrees plus the phase where the gain falls through 0 dB
proc measure::phase_margin {freqs gains_db phases_deg} {
    lassign [series $freqs $gains_db phase_margin] freqs gains_db
    set phases_deg [numbers $phases_deg "phase_margin phases"]
    same_length $freqs $phases_deg phase_margin
    if {[lindex $gains_db 0] <= 0} {
        error "phase_margin: loop gain is [lindex $gains_db 0] dB at the first frequency, no crossover to find"
    }
    set start [lindex $phases_deg 0]
    if {abs($start) > 135} {
        error "phase_margin: loop phase starts at $start degrees, the feedback is not negative"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set g0 [lindex $gains_db $i-1]
        set g1 [lindex $gains_db $i]
        if {$g0 > 0 && $g1 <= 0} {
            set share [expr {$g0 / ($g0 - $g1)}]
            set p0 [lindex $phases_deg $i-1]
            set p1 [lindex $phases_deg $i]
            set f0 [lindex $freqs $i-1]
            set f1 [lindex $freqs $i]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set crossover [expr {$f0 * pow($f1 / $f0, $share)}]
            return [list [expr {180.0 + $phase}] $crossover]
        }
    }
    error "phase_margin: loop gain never falls through 0 dB"
}

# peaking of a closed-loop magnitude: the largest magnitude over the one at the first,
# lowest frequency, less one, in percent, and the frequency where it falls; a response
# that never rises above its low-frequency value gives 0 at the first frequency
proc measure::peaking {freqs magnitudes} {
    lassign [series $freqs $magnitudes peaking] freqs magnitudes
    set low [lindex $magnitudes 0]
    if {$low <= 0} {
        error "peaking: magnitude is $low at the first frequency"
    }
    set best 0
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        if {[lindex $magnitudes $i] > [lindex $magnitudes $best]} {
            set best $i
        }
    }
    list [expr {([lindex $magnitudes $best] / $low - 1) * 100}] [lindex $freqs $best]
}

# the point count of an ascii rawfile and the name and value of each vector at its last
# point, in the file's order with repeats kept, since ngspice gives two noise sources of an
# osdi mosfet the same name; what names the file in errors
proc measure::read_raw_vectors {path what} {
    set lines [read_lines $path $what]
    set count ""
    set points ""
    set names {}
    set index 0
    foreach line $lines {
        incr index
        switch -glob -- $line {
            "No. Variables:*" {set count [integer [lindex $line end] "$what variable count"]}
            "No. Points:*" {set points [integer [lindex $line end] "$what point count"]}
            "Flags:*" {
                if {[string match *complex* $line]} {
                    error "$what: $path holds complex data"
                }
            }
            "Binary:*" {error "$what: $path is binary"}
            "Variables:*" {
                if {$count eq ""} {
                    error "$what: $path lists variables before their count"
                }
                # index, name, type, and for a sweep variable attributes such as grid=3, apart
                # by tabs; a name may hold spaces, as the rhigh model's noise sources do
                set expected 0
                foreach entry [lrange $lines $index [expr {$index + $count - 1}]] {
                    set fields [split [string trim $entry] \t]
                    if {[llength $fields] < 3 || [lindex $fields 0] ne $expected} {
                        error "$what: $path has a garbled variable line \"$entry\""
                    }
                    lappend names [lindex $fields 1]
                    incr expected
                }
            }
            "Values:*" {
                set values [regexp -all -inline {\S+} [join [lrange $lines $index end] " "]]
                break
            }
        }
    }
    if {$count eq "" || $points eq "" || ![info exists values]} {
        error "$what: $path lacks its header or values"
    }
    if {$points < 1} {
        error "$what: $path holds no point"
    }
    if {[llength $names] != $count || [llength $values] != $points * ($count + 1)} {
        error "$what: $path holds [llength $names] names and [llength $values] tokens,\
            $points points of $count variables expected"
    }
    set result {}
    foreach name $names value [lrange $values end-[expr {$count - 1}] end] {
        lappend result $name [number $value "$what $name"]
    }
    list $points $result
}

# final point of an ascii rawfile, as a dict of vector name and value
proc measure::read_raw_final {path} {
    dict create {*}[lindex [read_raw_vectors $path rawfile] 1]
}

# wrdata rounds time to its print precision, so steps shorter than that repeat a
# time; the later sample of each repeat is kept
proc measure::drop_repeats {columns} {
    set time [lindex $columns 0]
    set keep {}
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        if {$i + 1 < $count && [lindex $time $i+1] == [lindex $time $i]} {
            continue
        }
        if {[llength $keep] && [lindex $time $i] < [lindex $time [lindex $keep end]]} {
            error "drop_repeats: time runs backwards at sample $i"
        }
        lappend keep $i
    }
    set result {}
    foreach column $columns {
        if {[llength $column] != $count} {
            error "drop_repeats: columns differ in length"
        }
        set kept {}
        foreach i $keep {
            lappend kept [lindex $column $i]
        }
        lappend result $kept
    }
    return $result
}

# code table of the trim bench, vref written in microvolts above 1 V
proc measure::read_codes {path} {
    lassign [read_table $path 2] codes offsets
    if {[llength $codes] != 64} {
        error "trim table has [llength $codes] codes, 64 expected"
    }
    set codes [lmap code $codes {expr {int($code)}}]
    set values [lmap offset $offsets {expr {1.0 + $offset * 1e-6}}]
    return [list $codes $values]
}

# a bench that reads a dead core reads nothing: each named current figure, in nA,
# must be there and at least least
proc measure::require_core {figures names least} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "require_core: no figure $name"
        }
        set value [number [dict get $figures $name] "require_core $name"]
        if {$value < $least} {
            error "require_core: $name is $value nA, under $least nA, so the core is not running"
        }
    }
}

# code table of one run of the trim deck, from its log and its table
proc measure::read_trim_run {log table} {
    require_core [read_figures $log] {core_na core_least_na} 10
    return [read_codes $table]
}

# sweep table of keys and vref in microvolts above 1 V, keys in the order asked for
proc measure::read_sweep {path keys} {
    lassign [read_table $path 2] found offsets
    if {[llength $found] != [llength $keys]} {
        error "read_sweep: $path has [llength $found] rows, [llength $keys] expected"
    }
    foreach key $keys value $found {
        if {[number $key "read_sweep key"] != $value} {
            error "read_sweep: $path has key $value where $key was expected"
        }
    }
    return [lmap offset $offsets {expr {1.0 + $offset * 1e-6}}]
}

# operating points solved from their seed, not by source stepping or the transient fallback
proc measure::require_dc_op {log} {
    set line_number 0
    foreach line [read_lines $log require_dc_op] {
        incr line_number
        if {[regexp -nocase {source stepping|transient op} $line]} {
            error "require_dc_op: $log line $line_number, an operating point did not come from its seed: [string trim $line]"
        }
    }
}

# trim figures

proc measure::trim_figures {codes values mid} {
    set values [numbers $values "trim_figures values" 2]
    same_length $codes $values trim_figures
    set mid [integer $mid "trim_figures mid"]
    set first [integer [lindex $codes 0] "trim_figures codes"]
    set code $first
    foreach token $codes {
        if {[integer $token "trim_figures codes"] != $code} {
            error "trim_figures: codes are not consecutive at \"$token\""
        }
        incr code
    }
    set last [expr {$code - 1}]
    if {$mid < $first || $mid > $last} {
        error "trim_figures: mid code $mid is outside $first .. $last"
    }
    set v_mid [lindex $values $mid-$first]
    if {$v_mid == 0.0} {
        error "trim_figures: value at mid code is zero"
    }

    set step_max 0.0
    for {set i 1} {$i < [llength $values]} {incr i} {
        set step [expr {abs([lindex $values $i] - [lindex $values $i-1])}]
        if {$step > $step_max} {
            set step_max $step
        }
    }
    return [dict create \
        span_low_pct [expr {($v_mid - [lindex $values 0]) / $v_mid * 100}] \
        span_high_pct [expr {([lindex $values end] - $v_mid) / $v_mid * 100}] \
        step_max_pct [expr {$step_max / abs($v_mid) * 100}]]
}

proc measure::span_use {low mid high target} {
    set low [number $low "span_use low"]
    set mid [number $mid "span_use mid"]
    set high [number $high "span_use high"]
    set target [number $target "span_use target"]
    if {$mid > $target} {
        set span [expr {$mid - $low}]
        if {$span <= 0} {
            error "span_use: no trim span below mid ($low .. $mid)"
        }
    } elseif {$mid < $target} {
        set span [expr {$high - $mid}]
        if {$span <= 0} {
            error "span_use: no trim span above mid ($mid .. $high)"
        }
    } else {
        return 0.0
    }
    return [expr {($mid - $target) / $span * 100}]
}

# simulator

proc measure::run_ngspice {deck log} {
    if {![file isfile $deck]} {
        error "run_ngspice: no such deck: $deck"
    }
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "run_ngspice: ngspice exited with status [lindex $code 2] on $deck, see $log"
        }
        error "run_ngspice: ngspice did not run on $deck: $message"
    }
    return [read_figures $log]
}

proc measure::print_figures {figures} {
    if {[catch {dict size $figures} count]} {
        error "print_figures: not a list of names and values"
    }
    if {$count == 0} {
        error "print_figures: no figures"
    }
    dict for {name token} $figures {
        set value [number $token "print_figures $name"]
        puts [format "%s = %.6g" $name $value]
    }
}
