# mismatch of the trimmed tempco and of the amplifier offset, split by device group:
# tclsh scripts/contribution.tcl ?-samples N? ?-seed N? ?-jobs N? ?-out FOLDER? ?-groups "NAME ..."?
source [file join [file dirname [info script]] measure.tcl]

namespace eval contribution {
    variable cells {coab_core coab_ota coab_trim coab_bank coab_ctrl}

    # kit devices that draw mismatch unless mm_ok=0
    variable kit_devices {
        sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos sg13_hv_svaricap
        npn13G2 npn13G2_5t npn13G2l npn13G2l_5t npn13G2v npn13G2v_5t
        rsil rhigh rppd cap_cmim cap_rfcmim
    }

    # name, label, rules as {cell instance device} globs, matched without case; the group
    # without rules takes every device that no other group takes
    # mirror legs and cascodes are named by a digit after the leg letter, so XMbf, XMpn,
    # XMps and XMpd (bias boost and cascode bias) stay out of them
    variable groups {
        input_pair {
            "amplifier input pair"
            {{coab_ota XMI* *} {coab_ota XMSEN* *}}
        }
        loads {
            "amplifier loads"
            {{coab_ota XMLA* *} {coab_ota XMLB* *} {coab_ota XMPA* *} {coab_ota XMPB* *}}
        }
        sinks {
            "amplifier sinks and bias"
            {{coab_ota XMR* *} {coab_ota XMFA* *} {coab_ota XMFB* *} {coab_ota XMC* *}
             {coab_ota XMNA* *} {coab_ota XMNB* *}}
        }
        mirror_ab {
            "core mirror legs a and b"
            {{coab_core XMa[0-9]* *} {coab_core XMb[0-9]* *}}
        }
        mirror_legs {
            "other core mirror legs"
            {{coab_core XMo[0-9]* *} {coab_core XMk[0-9]* *} {coab_core XMn[0-9]* *}
             {coab_core XMc[0-9]* *} {coab_core XMt[0-9]* *} {coab_core XMp[0-9]* *}}
        }
        cascodes {
            "core cascodes"
            {{coab_core XCa[0-9]* *} {coab_core XCb[0-9]* *} {coab_core XCo[0-9]* *}
             {coab_core XCk[0-9]* *} {coab_core XCn[0-9]* *} {coab_core XCc[0-9]* *}}
        }
        bipolar_rhigh {
            "npn13G2 and rhigh"
            {{* * npn13G2*} {* * rhigh}}
        }
        rest {
            "the rest"
            {}
        }
    }

    # groups whose runs also take the offset bench
    variable offset_groups {all input_pair loads sinks}

    variable T0 300.15

    variable offset_bench {
[[bench]]
name = "offset"
deck = "bench/offset.sp"

[[spec]]
name = "amplifier_offset"
figure = "offset.vos_mv"
max = 0.37
unit = "mV"
samples = 30
statistic = "sigma"
about = "input offset of coab_ota biased as in the core, sigma over the mismatch samples"
}
}

proc contribution::group_names {} {
    variable groups
    return [dict keys $groups]
}

proc contribution::require_group {group} {
    if {$group ne "all" && $group ni [group_names]} {
        error "no device group \"$group\"; there are: all [group_names]"
    }
}

# netlist reading

# logical lines of a netlist as lists of physical line indices, continuations joined
proc contribution::logical_lines {lines} {
    set result {}
    set index 0
    foreach line $lines {
        if {[string match +* [string trimleft $line]] && [llength $result]} {
            lset result end end+1 $index
        } else {
            lappend result [list $index]
        }
        incr index
    }
    return $result
}

proc contribution::code_part {line} {
    set cut [string first ";" $line]
    if {$cut >= 0} {
        set line [string range $line 0 $cut-1]
    }
    return $line
}

# name and model of an instance line, or nothing for another line
proc contribution::instance {text} {
    set tokens [regexp -all -inline {\S+} $text]
    if {![string match -nocase x* [lindex $tokens 0]]} {
        return {}
    }
    set model ""
    set parameters 0
    foreach token [lrange $tokens 1 end] {
        set token [string trimleft $token +]
        if {$token eq ""} {
            continue
        }
        if {[string first = $token] < 0} {
            if {$parameters} {
                error "instance [lindex $tokens 0]: \"$token\" after its parameters"
            }
            set model $token
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S} $token]} {
            error "instance [lindex $tokens 0]: parameter \"$token\" not written as name=value"
        }
        incr parameters
    }
    if {$model eq ""} {
        error "instance [lindex $tokens 0] names no model"
    }
    return [list [lindex $tokens 0] $model]
}

# subcircuits that a set of netlist texts defines
proc contribution::defined_cells {texts} {
    set names {}
    foreach text $texts {
        foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# kit devices of one netlist as {cell instance model first last} with its physical lines, or
# with uses the instances of the project's own subcircuits as {cell instance model}
proc contribution::devices {text own {uses ""}} {
    variable kit_devices
    set lines [split $text \n]
    set cell ""
    set found {}
    foreach logical [logical_lines $lines] {
        set first [lindex $logical 0]
        set code [join [lmap index $logical {code_part [lindex $lines $index]}] " "]
        set head [string trimleft $code]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $head -> name]} {
            if {$cell ne ""} {
                error "subcircuit $name opens inside $cell"
            }
            set cell $name
            continue
        }
        if {[regexp -nocase {^\.ends\M} $head]} {
            set cell ""
            continue
        }
        set parsed [instance $head]
        if {$parsed eq {}} {
            continue
        }
        lassign $parsed name model
        if {[string tolower $model] in $own} {
            if {$uses ne ""} {
                lappend found [list $cell $name [string tolower $model]]
            }
            continue
        }
        if {$uses ne ""} {
            continue
        }
        if {[string tolower $model] ni [string tolower $kit_devices]} {
            error "instance $name in [expr {$cell eq "" ? "the top level" : $cell}] is a $model, which is neither a kit device with mismatch nor a subcircuit of the project"
        }
        if {$cell eq ""} {
            error "instance $name lies outside any subcircuit"
        }
        lappend found [list $cell $name $model $first [lindex $logical end]]
    }
    return $found
}

# copies of each subcircuit in the whole circuit, the five cells once each
proc contribution::copies {texts} {
    variable cells
    set own [defined_cells $texts]
    set parents [dict create]
    foreach text $texts {
        foreach use [devices $text $own uses] {
            dict lappend parents [lindex $use 2] [string tolower [lindex $use 0]]
        }
    }
    set count [dict create]
    foreach cell $cells {
        dict set count $cell 1
    }
    set pending {}
    foreach name $own {
        if {$name ni $cells} {
            lappend pending $name
        }
    }
    while {[llength $pending]} {
        set left {}
        foreach name $pending {
            set total 0
            set users [expr {[dict exists $parents $name] ? [dict get $parents $name] : {}}]
            foreach parent $users {
                if {![dict exists $count $parent]} {
                    lappend left $name
                    break
                }
                incr total [dict get $count $parent]
            }
            if {$name ni $left} {
                dict set count $name $total
            }
        }
        if {[llength $left] == [llength $pending]} {
            error "subcircuits [join $left {, }] are never reached from the cells"
        }
        set pending $left
    }
    return $count
}

# grouping

proc contribution::matches {rule cell name model} {
    lassign $rule cell_glob name_glob model_glob
    return [expr {[string match -nocase $cell_glob $cell]
        && [string match -nocase $name_glob $name]
        && [string match -nocase $model_glob $model]}]
}

# the group of one device; a device that two groups claim is an error
proc contribution::group_of {cell name model} {
    variable groups
    set claimed {}
    set rest ""
    dict for {group entry} $groups {
        set rules [lindex $entry 1]
        if {[llength $rules] == 0} {
            set rest $group
            continue
        }
        foreach rule $rules {
            if {[matches $rule $cell $name $model]} {
                lappend claimed $group
                break
            }
        }
    }
    if {[llength $claimed] > 1} {
        error "$cell $name falls in the groups [join $claimed {, }]"
    }
    if {[llength $claimed] == 1} {
        return [lindex $claimed 0]
    }
    if {$rest eq ""} {
        error "$cell $name falls in no group"
    }
    return $rest
}

# group of each device in the netlists, as {group cell name model}; every group must hold one
proc contribution::membership {texts} {
    set own [defined_cells $texts]
    set members {}
    foreach text $texts {
        foreach device [devices $text $own] {
            lassign $device cell name model
            lappend members [list [group_of $cell $name $model] $cell $name $model]
        }
    }
    foreach group [group_names] {
        if {[lsearch -exact -index 0 $members $group] < 0} {
            error "device group $group holds no device"
        }
    }
    return $members
}

# patching

# a netlist with mismatch off in every kit device outside the group; a device of the group
# keeps its line as drawn, mm_ok included
proc contribution::patch {text group own} {
    require_group $group
    if {$group eq "all"} {
        return $text
    }
    set lines [split $text \n]
    foreach device [devices $text $own] {
        lassign $device cell name model first last
        if {[group_of $cell $name $model] eq $group} {
            continue
        }
        set replaced 0
        for {set index $first} {$index <= $last} {incr index} {
            set line [lindex $lines $index]
            set code [code_part $line]
            set comment [string range $line [string length $code] end]
            set count [regsub -all -nocase {(^|\s|\+)mm_ok=\S+} $code {\1mm_ok=0} code]
            if {$count} {
                lset lines $index $code$comment
                incr replaced $count
            }
        }
        if {$replaced > 1} {
            error "instance $name in $cell sets mm_ok $replaced times"
        }
        if {$replaced == 0} {
            set line [lindex $lines $last]
            set code [code_part $line]
            set comment [string range $line [string length $code] end]
            set trimmed [string trimright $code]
            set gap [string range $code [string length $trimmed] end]
            lset lines $last "$trimmed mm_ok=0[expr {$gap eq "" && $comment ne "" ? " " : $gap}]$comment"
        }
    }
    return [join $lines \n]
}

proc contribution::read_text {path} {
    return [measure::read_lines_text $path]
}

proc contribution::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# the five schematics with mismatch left in one group, written to folder
proc contribution::write_netlists {texts folder group} {
    variable cells
    set own [defined_cells $texts]
    foreach cell $cells text $texts {
        write_text [file join $folder $cell.spice] [patch $text $group $own]
    }
}

# configuration

# the project's configuration with its schematics taken from $netdir, plus the offset bench
# where the project has none
proc contribution::configuration {text} {
    variable offset_bench
    set lines [split $text \n]
    set schematic [lsearch -all -regexp $lines {^schematic\s*=\s*"spice/\{cell\}\.spice"\s*$}]
    if {[llength $schematic] != 1} {
        error "configuration: one line schematic = \"spice/{cell}.spice\" expected, found [llength $schematic]"
    }
    lset lines [lindex $schematic 0] {schematic = "$netdir/{cell}.spice"}
    if {[lsearch -regexp $lines {^\[vars\]\s*$}] >= 0} {
        error "configuration: it has a \[vars\] table of its own"
    }
    set include [lsearch -all -regexp $lines {^include\s*=}]
    if {[llength $include] != 1} {
        error "configuration: one include line expected, found [llength $include]"
    }
    set lines [linsert $lines [expr {[lindex $include 0] + 1}] "" {[vars]} {netdir = "spice"}]
    set text [join $lines \n]
    if {![regexp -line {^name\s*=\s*"offset"\s*$} $text]} {
        append text $offset_bench
    }
    return $text
}

# samples

# the last value of each named figure in a log, every one of them a number
proc contribution::log_figures {path names} {
    set lines [measure::read_lines $path log_figures]
    set figures {}
    foreach name $names {
        set found ""
        foreach line $lines {
            if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> token]} {
                set found $token
            }
        }
        if {$found eq ""} {
            error "$path printed no $name"
        }
        dict set figures $name [measure::number $found "$path $name"]
    }
    return $figures
}

# the summary line that signoff sim prints for a bench's samples; any failed run fails
proc contribution::check_summary {text bench} {
    set found 0
    foreach line [split $text \n] {
        if {![regexp "^$bench \[^:\]* mismatch: (.*)$" $line -> body]} {
            continue
        }
        incr found
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=} $body]} {
            error "the $bench samples did not all run: $body"
        }
        if {[regexp {(^|, )([A-Za-z_][A-Za-z0-9_]*)=none} $body -> - name]} {
            error "the $bench samples did not all print $name"
        }
    }
    if {$found != 1} {
        error "signoff sim printed $found summaries of the $bench samples, one expected"
    }
}

# figures of each sample of a bench in signoff's run folder, in sample order
proc contribution::read_samples {run bench names count} {
    set folders [glob -nocomplain -type d -directory [file join $run spec $bench] *sample_*]
    if {[llength $folders] != $count} {
        error "$run holds [llength $folders] samples of $bench, $count expected"
    }
    set numbered {}
    foreach folder $folders {
        if {![regexp {sample_([0-9]+)$} $folder -> number]} {
            error "sample folder $folder has no number"
        }
        lappend numbered [list [scan $number %d] $folder]
    }
    set samples {}
    foreach entry [lsort -integer -index 0 $numbered] {
        set folder [lindex $entry 1]
        set log [file join $folder command.log]
        if {![file exists $log]} {
            set log [file join $folder run.log]
        }
        lappend samples [log_figures $log $names]
    }
    return $samples
}

# statistics

proc contribution::mean {values} {
    set values [measure::numbers $values mean]
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, as signoff's sigma rows take it
proc contribution::sigma {values} {
    set values [measure::numbers $values sigma 2]
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# the constant error at vref that leaves the slope after a trim at 27 C
proc contribution::nonptat_mv {slope_uv_per_k} {
    variable T0
    set slope [measure::number $slope_uv_per_k "nonptat_mv slope"]
    return [expr {-$T0 * $slope * 1e-3}]
}

proc contribution::column {samples name} {
    return [lmap sample $samples {dict get $sample $name}]
}

# the table's figures of a group from its tempco samples and, where run, its offset samples
proc contribution::figures {tempco offset} {
    set untrimmed [column $tempco untrimmed_mv]
    set nonptat [lmap slope [column $tempco slope_uv_per_k] {nonptat_mv $slope}]
    set tc [column $tempco tc_ppm]
    dict set result samples [llength $tempco]
    dict set result untrimmed_sigma_mv [sigma $untrimmed]
    dict set result nonptat_sigma_mv [sigma $nonptat]
    dict set result tc_sigma_ppm [sigma $tc]
    dict set result tc_mean_ppm [mean $tc]
    dict set result tc_worst_ppm [lindex [measure::worst $tc max] 1]
    if {[llength $offset]} {
        set vos [column $offset vos_mv]
        dict set result vos_sigma_mv [sigma $vos]
        dict set result vos_mean_mv [mean $vos]
    }
    return $result
}

# table

proc contribution::cell {result name} {
    if {![dict exists $result $name]} {
        return -
    }
    return [format %.3g [dict get $result $name]]
}

# one row a group, failed for a group whose runs failed; the last row is the root sum of
# squares of the groups' sigmas, which matches the all row when the groups add up independently
proc contribution::table {results counts} {
    variable groups
    set columns {untrimmed_sigma_mv nonptat_sigma_mv tc_sigma_ppm tc_mean_ppm tc_worst_ppm vos_sigma_mv vos_mean_mv}
    set lines {}
    lappend lines [format "%-28s %7s %9s %9s %8s %8s %8s %8s %8s" group devices \
        "untrim" "non-ptat" "tc" "tc" "tc" "vos" "vos"]
    lappend lines [format "%-28s %7s %9s %9s %8s %8s %8s %8s %8s" "" "" \
        "sigma mV" "sigma mV" "sigma" "mean" "worst" "sigma mV" "mean mV"]
    set squares [dict create untrimmed_sigma_mv 0.0 nonptat_sigma_mv 0.0 tc_sigma_ppm 0.0 vos_sigma_mv 0.0]
    set summed 0
    set missing {}
    foreach group [dict keys $results] {
        set result [dict get $results $group]
        set label [expr {$group eq "all" ? "every device" : [lindex [dict get $groups $group] 0]}]
        set count [expr {[dict exists $counts $group] ? [dict get $counts $group] : "-"}]
        if {$result eq "failed"} {
            lappend lines [format "%-28s %7s %9s %9s %8s %8s %8s %8s %8s" $label $count \
                {*}[lrepeat [llength $columns] failed]]
            lappend missing $label
            continue
        }
        lappend lines [format "%-28s %7s %9s %9s %8s %8s %8s %8s %8s" $label $count \
            {*}[lmap name $columns {cell $result $name}]]
        if {$group eq "all"} {
            continue
        }
        incr summed
        foreach name [dict keys $squares] {
            if {[dict exists $result $name]} {
                dict set squares $name [expr {[dict get $squares $name] + [dict get $result $name] ** 2}]
            }
        }
    }
    if {$summed} {
        set root [dict map {name square} $squares {expr {sqrt($square)}}]
        lappend lines [format "%-28s %7s %9s %9s %8s %8s %8s %8s %8s" "root sum of squares" "" \
            {*}[lmap name $columns {cell $root $name}]]
    }
    if {[llength $missing]} {
        lappend lines "" "failed, and left out of the root sum of squares: [join $missing {, }]"
    }
    return [join $lines \n]
}

# runs

proc contribution::simulate {configuration group folder benches samples seed jobs} {
    set log [file join $folder sim.log]
    set command [list signoff sim $configuration {*}$benches --schematic -D netdir=$folder \
        --corner tt --samples $samples --seed $seed -j $jobs --out [file join $folder run]]
    puts "$group: [join $command]"

    # signoff sim fails when a row misses its limit, which says nothing of the figures
    # here, so its exit status is not used and each sample is checked instead
    catch {exec {*}$command > $log 2>@1}
    set text [read_text $log]
    foreach bench $benches {
        check_summary $text $bench
    }
}

# table of the groups' figures from their run folders
proc contribution::report {out chosen samples counts {failed {}}} {
    variable offset_groups
    set results [dict create]
    foreach group $chosen {
        if {$group in $failed} {
            dict set results $group failed
            continue
        }
        set run [file join $out $group run]
        set tempco [read_samples $run mismatch {untrimmed_mv slope_uv_per_k tc_ppm} $samples]
        set offset {}
        if {$group in $offset_groups} {
            set offset [read_samples $run offset vos_mv $samples]
        }
        dict set results $group [figures $tempco $offset]
    }
    return [table $results $counts]
}

# the schematics and the configuration are read once, so that every group simulates
# the same circuit while they change underneath
proc contribution::run {samples seed jobs out chosen} {
    variable cells
    variable offset_groups
    foreach group $chosen {
        require_group $group
    }
    set texts [lmap cell $cells {read_text [file join spice $cell.spice]}]
    set copies [copies $texts]
    set counts [dict create all 0]
    foreach member [membership $texts] {
        lassign $member group cell
        set number [dict get $copies [string tolower $cell]]
        dict incr counts $group $number
        dict incr counts all $number
        lappend listing "[join $member " "] $number"
    }
    file mkdir $out
    write_text [file join $out groups.txt] [join [lsort $listing] \n]\n
    set configuration [file join $out coab.toml]
    write_text $configuration [configuration [read_text signoff/coab.toml]]
    exec signoff validate $configuration

    # a group that failed does not stop the others, and fails the run after the table
    set failed {}
    set messages {}
    foreach group $chosen {
        set folder [file join $out $group]
        file delete -force $folder
        write_netlists $texts $folder $group
        set benches mismatch
        if {$group in $offset_groups} {
            lappend benches offset
        }
        if {[catch {simulate $configuration $group $folder $benches $samples $seed $jobs} message]} {
            puts "$group: $message"
            lappend failed $group
            lappend messages "$group: $message"
        }
    }
    set text [report $out $chosen $samples $counts $failed]
    write_text [file join $out table.txt] $text\n
    puts $text
    if {[llength $failed]} {
        error "[llength $failed] of [llength $chosen] groups failed:\n[join $messages \n]"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "contribution.tcl"} {
    set options [dict create -samples 30 -seed 1 -jobs 3 -out build/contribution \
        -groups [list all {*}[contribution::group_names]]]
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/contribution.tcl ?-samples N? ?-seed N? ?-jobs N? ?-out FOLDER? ?-groups \"NAME ...\"?"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "contribution: unknown option $name, expected one of [dict keys $options]"
            exit 2
        }
        dict set options $name $value
    }
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        contribution::run [measure::integer [dict get $options -samples] -samples] \
            [measure::integer [dict get $options -seed] -seed] \
            [measure::integer [dict get $options -jobs] -jobs] \
            [dict get $options -out] [dict get $options -groups]
    } message]} {
        puts stderr "contribution: $message"
        exit 1
    }
}
