package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts contribution.tcl]

# temporary files stay outside the work tree
close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] contribution-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

proc close_to {expected actual tolerance} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            if {abs($a - $e) > $tolerance * max(abs($e), 1e-300)} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch approx {apply {{expected actual} {close_to $expected $actual 1e-9}}}
customMatch near {apply {{expected actual} {close_to $expected $actual 1e-5}}}

proc case {name} {
    contribution::read_text [file join $::cases $name]
}

# a run folder of signoff sim with one log a sample
proc sample_folders {bench log names} {
    set run [file join [temporaryDirectory] run-[incr ::folders]]
    foreach {number source} $names {
        set folder [file join $run spec $bench tt_temp_27_sample_$number]
        file mkdir $folder
        file copy [file join $::cases $source] [file join $folder $log]
    }
    return $run
}
set folders 0

# patch

test patch-1.1 {outside the group mm_ok=0 is added, before the comment and on the last continuation, or replaces the drawn value} -body {
    split [contribution::patch [case contribution_ota.spice] input_pair coab_ota] \n
} -result {{.subckt coab_ota vdd vss inp inn out itail inb isense} {XMI1 fa inp itail itail sg13_hv_pmos w=40u l=20u  ; pair} {XMI2 fb inn itail itail sg13_hv_pmos w=40u l=20u} {XMLA pa da vdd vdd sg13_hv_pmos w=20u l=20u mm_ok=0 ; load} {XMLB pb da vdd vdd sg13_hv_pmos w=20u l=20u mm_ok=0 ; load drawn with its mismatch on} {XMPA da vpc pa vdd sg13_hv_pmos w=10u} {+ l=4u mm_ok=0 ; cascode on two lines} {XMR1 inb inb vss vss sg13_hv_nmos w=1u l=200u mm_ok=0} {XC1 out vdd cap_cmim w=36.5u l=36.5u mm_ok=0} {Cwinp inp vss 10f ; estimated wire load} {.ends coab_ota} {}}

test patch-1.2 {the group keeps its lines as drawn, mm_ok=1 included, and the pair loses its mismatch} -body {
    set text [contribution::patch [case contribution_ota.spice] loads coab_ota]
    set lines [split $text \n]
    list [lindex $lines 1] [lindex $lines 3] [lindex $lines 4] [lindex $lines 5] [lindex $lines 6]
} -result {{XMI1 fa inp itail itail sg13_hv_pmos w=40u l=20u mm_ok=0  ; pair} {XMLA pa da vdd vdd sg13_hv_pmos w=20u l=20u ; load} {XMLB pb da vdd vdd sg13_hv_pmos w=20u l=20u mm_ok=1 ; load drawn with its mismatch on} {XMPA da vpc pa vdd sg13_hv_pmos w=10u} {+ l=4u ; cascode on two lines}}

test patch-1.3 {every device keeps its mismatch in the group all} -body {
    expr {[contribution::patch [case contribution_ota.spice] all coab_ota] eq [case contribution_ota.spice]}
} -result 1

test patch-1.4 {a device drawn with mm_ok=0 keeps one mm_ok} -body {
    set text [contribution::patch [case contribution_ota.spice] input_pair coab_ota]
    llength [regexp -all -inline {mm_ok} [lindex [split $text \n] 7]]
} -result 1

test patch-1.5 {devices inside the project's subcircuits are patched, their instances are not} -body {
    set own {coab_core_q2 coab_core_q4 coab_core}
    set lines [split [contribution::patch [case contribution_core.spice] mirror_ab $own] \n]
    list [lsearch -inline $lines {XQ1 c c *}] [lsearch -inline $lines {XQ1 c vss*}] \
        [lsearch -inline $lines {XMa1 *}] [lsearch -inline $lines {XMbf *}]
} -result {{XQ1 c c vss vss npn13G2 selft=0 mm_ok=0} {XQ1 c vss coab_core_q2} {XMa1 pa vgp vdd vdd sg13_hv_pmos w=1u l=16u} {XMbf inb q armed vdd sg13_hv_pmos w=0.3u l=100u mm_ok=0}}

test patch-2.1 {an unknown group fails} -body {
    contribution::patch [case contribution_ota.spice] nogroup coab_ota
} -returnCodes error -result {no device group "nogroup"; there are: all input_pair loads sinks mirror_ab mirror_legs cascodes bipolar_rhigh rest}

test patch-2.2 {a device that is neither the kit's nor the project's fails} -body {
    contribution::patch ".subckt coab_ota a b\nXD1 a b dantenna w=1u l=1u\n.ends" loads coab_ota
} -returnCodes error -result {instance XD1 in coab_ota is a dantenna, which is neither a kit device with mismatch nor a subcircuit of the project}

test patch-2.3 {a device with two mm_ok fails} -body {
    contribution::patch ".subckt coab_ota a b\nXMI1 a b a a sg13_hv_pmos w=1u mm_ok=1\n+ l=1u mm_ok=1\n.ends" loads coab_ota
} -returnCodes error -result {instance XMI1 in coab_ota sets mm_ok 2 times}

test patch-2.4 {a parameter with spaces around its sign fails} -body {
    contribution::patch ".subckt coab_ota a b\nXMI1 a b a a sg13_hv_pmos w = 1u\n.ends" loads coab_ota
} -returnCodes error -result {instance XMI1: parameter "=" not written as name=value}

test patch-2.5 {a device outside any subcircuit fails} -body {
    contribution::patch "XMI1 a b a a sg13_hv_pmos w=1u l=1u" loads coab_ota
} -returnCodes error -result {instance XMI1 lies outside any subcircuit}

# grouping

test group_of-1.1 {legs need a digit after their letter, devices go by kind in any subcircuit} -body {
    list [contribution::group_of coab_core XMb4 sg13_hv_pmos] [contribution::group_of coab_core XMbf sg13_hv_pmos] \
        [contribution::group_of coab_core XMp1 sg13_hv_pmos] [contribution::group_of coab_core XMpd sg13_hv_pmos] \
        [contribution::group_of coab_core_q8 XQ1 npn13G2] [contribution::group_of coab_core_rt XR9 rhigh] \
        [contribution::group_of coab_ota XMC1A sg13_hv_nmos] [contribution::group_of coab_ota XC1 cap_cmim] \
        [contribution::group_of coab_bank XMC0 sg13_hv_nmos] [contribution::group_of coab_ota XMSEN2 sg13_hv_pmos]
} -result {mirror_ab rest mirror_legs rest bipolar_rhigh bipolar_rhigh sinks rest rest input_pair}

test group_of-2.1 {a device that two groups claim fails} -setup {
    set saved $contribution::groups
    dict set contribution::groups loads [list "amplifier loads" {{coab_ota XML* *} {coab_ota XMI1 *}}]
} -body {
    contribution::group_of coab_ota XMI1 sg13_hv_pmos
} -cleanup {
    set contribution::groups $saved
} -returnCodes error -result {coab_ota XMI1 falls in the groups input_pair, loads}

test membership-1.1 {every device in one group} -body {
    set members [contribution::membership [list [case contribution_ota.spice] [case contribution_core.spice]]]
    lmap group [contribution::group_names] {llength [lsearch -all -index 0 $members $group]}
} -result {2 3 1 2 2 1 4 4}

test membership-2.1 {a group that holds no device fails} -body {
    contribution::membership [list [case contribution_ota.spice]]
} -returnCodes error -result {device group mirror_ab holds no device}

test copies-1.1 {copies of nested subcircuits} -body {
    contribution::copies [list [case contribution_ota.spice] [case contribution_core.spice]]
} -result {coab_core 1 coab_ota 1 coab_trim 1 coab_bank 1 coab_ctrl 1 coab_core_q4 2 coab_core_q2 5}

# configuration

test configuration-1.1 {schematics from netdir, vars after the include, offset bench added} -body {
    set text [contribution::configuration "include = \"signoff/coab.limits.toml\"\n\n\[library\]\ncells = \[\"coab_ota\"\]\nschematic = \"spice/{cell}.spice\"\n"]
    set lines [split $text \n]
    list [lrange $lines 0 8] [llength [lsearch -all $lines {name = "offset"}]] [lsearch -inline $lines {statistic = *}]
} -result {{{include = "signoff/coab.limits.toml"} {} {[vars]} {netdir = "spice"} {} {[library]} {cells = ["coab_ota"]} {schematic = "$netdir/{cell}.spice"} {}} 1 {statistic = "sigma"}}

test configuration-1.2 {an offset bench of the project's own is not added twice} -body {
    set text [contribution::configuration "include = \"a.toml\"\nschematic = \"spice/{cell}.spice\"\n\[\[bench\]\]\nname = \"offset\"\n"]
    llength [lsearch -all [split $text \n] {name = "offset"}]
} -result 1

test configuration-2.1 {no schematic line fails} -body {
    contribution::configuration "include = \"a.toml\"\n\[library\]\nschematic = \"netlists/{cell}.spice\"\n"
} -returnCodes error -result {configuration: one line schematic = "spice/{cell}.spice" expected, found 0}

test configuration-2.2 {vars of its own fail} -body {
    contribution::configuration "include = \"a.toml\"\n\[vars\]\nx = \"1\"\nschematic = \"spice/{cell}.spice\"\n"
} -returnCodes error -result {configuration: it has a [vars] table of its own}

# log_figures

test log_figures-1.1 {figures of a tempco sample, a retried settling run in the log} -body {
    contribution::log_figures [file join $cases contribution_sample.log] {untrimmed_mv slope_uv_per_k tc_ppm}
} -match approx -result {untrimmed_mv 2.8036 slope_uv_per_k -2.89586 tc_ppm 2.7005}

test log_figures-1.2 {figures of an offset sample in an ngspice log} -body {
    contribution::log_figures [file join $cases contribution_offset.log] vos_mv
} -match approx -result {vos_mv 0.0662888}

test log_figures-2.1 {a missing figure fails} -body {
    contribution::log_figures [file join $cases contribution_missing.log] {untrimmed_mv slope_uv_per_k tc_ppm}
} -returnCodes error -match glob -result {*contribution_missing.log printed no slope_uv_per_k}

test log_figures-2.2 {a garbled figure fails} -body {
    contribution::log_figures [file join $cases contribution_garbled.log] {slope_uv_per_k}
} -returnCodes error -match glob -result {*slope_uv_per_k: not a number: "nan"}

test log_figures-2.3 {a missing log fails} -body {
    contribution::log_figures [file join $cases contribution_absent.log] vos_mv
} -returnCodes error -match glob -result {log_figures: no such file*}

# check_summary

test check_summary-1.1 {both benches ran every sample} -body {
    set text [case contribution_sim.log]
    contribution::check_summary $text mismatch
    contribution::check_summary $text offset
} -result {}

test check_summary-2.1 {a failed sample fails} -body {
    contribution::check_summary [case contribution_sim_failed.log] mismatch
} -returnCodes error -match glob -result {the mismatch samples did not all run: 1 of 3 runs failed: *}

test check_summary-2.2 {a figure that some sample did not print fails} -body {
    contribution::check_summary [case contribution_sim_none.log] mismatch
} -returnCodes error -result {the mismatch samples did not all print slope_uv_per_k}

test check_summary-2.3 {a bench without its summary fails} -body {
    contribution::check_summary [case contribution_sim.log] tempco
} -returnCodes error -result {signoff sim printed 0 summaries of the tempco samples, one expected}

# read_samples

test read_samples-1.1 {samples in the order of their numbers} -body {
    set run [sample_folders mismatch command.log {10 contribution_sample.log 9 contribution_sample_other.log}]
    contribution::read_samples $run mismatch {tc_ppm untrimmed_mv} 2
} -cleanup {
    file delete -force $run
} -match approx -result {{tc_ppm 41.8479 untrimmed_mv -7.2677} {tc_ppm 2.7005 untrimmed_mv 2.8036}}

test read_samples-1.2 {a deck bench's samples from run.log} -body {
    set run [sample_folders offset run.log {10001 contribution_offset.log 10002 contribution_offset.log}]
    contribution::read_samples $run offset vos_mv 2
} -cleanup {
    file delete -force $run
} -match approx -result {{vos_mv 0.0662888} {vos_mv 0.0662888}}

test read_samples-2.1 {a sample without its figure fails the run} -body {
    set run [sample_folders mismatch command.log {1 contribution_sample.log 2 contribution_missing.log 3 contribution_sample.log}]
    contribution::read_samples $run mismatch {tc_ppm slope_uv_per_k} 3
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*sample_2/command.log printed no slope_uv_per_k}

test read_samples-2.2 {fewer samples than asked fail} -body {
    set run [sample_folders mismatch command.log {1 contribution_sample.log 2 contribution_sample.log}]
    contribution::read_samples $run mismatch tc_ppm 3
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {*holds 2 samples of mismatch, 3 expected}

test read_samples-2.3 {a sample folder without a log fails} -body {
    set run [sample_folders mismatch command.log {1 contribution_sample.log}]
    file mkdir [file join $run spec mismatch tt_temp_27_sample_2]
    contribution::read_samples $run mismatch tc_ppm 2
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {log_figures: no such file: *sample_2/run.log}

# statistics

test sigma-1.1 {sample standard deviation, not the population's} -body {
    contribution::sigma {2 4 4 4 5 5 7 9}
} -cleanup {
    file delete -force $run
} -match approx -result 2.1380899352994

test sigma-1.2 {the order and the offset of the values do not matter} -body {
    list [contribution::sigma {9 7 5 5 4 4 4 2}] [contribution::sigma {-98 -96 -96 -96 -95 -95 -93 -91}]
} -match approx -result {2.1380899352994 2.1380899352994}

test sigma-2.1 {one value fails} -body {
    contribution::sigma 3.0
} -returnCodes error -result {sigma: 1 samples, need at least 2}

test sigma-2.2 {a garbled value fails} -body {
    contribution::sigma {1.0 nan 2.0}
} -returnCodes error -result {sigma: not a number: "nan"}

test mean-1.1 {mean} -body {
    contribution::mean {1.5 -0.5 2.0}
} -match approx -result 1.0

test nonptat_mv-1.1 {a rising slope left by the trim is a negative constant error} -body {
    list [contribution::nonptat_mv 10] [contribution::nonptat_mv -5]
} -match approx -result {-3.0015 1.50075}

test nonptat_mv-2.1 {a garbled slope fails} -body {
    contribution::nonptat_mv ""
} -returnCodes error -result {nonptat_mv slope: not a number: ""}

proc tempco_samples {untrimmed slopes tcs} {
    lmap u $untrimmed s $slopes t $tcs {dict create untrimmed_mv $u slope_uv_per_k $s tc_ppm $t}
}

test figures-1.1 {figures of a group, the worst coefficient last} -body {
    contribution::figures [tempco_samples {1 2 3} {10 20 30} {5 1 9}] {}
} -match approx -result {samples 3 untrimmed_sigma_mv 1.0 nonptat_sigma_mv 3.0015 tc_sigma_ppm 4.0 tc_mean_ppm 5.0 tc_worst_ppm 9.0}

test figures-1.2 {the worst coefficient first} -body {
    dict get [contribution::figures [tempco_samples {1 2 3} {10 20 30} {9 1 5}] {}] tc_worst_ppm
} -match approx -result 9.0

test figures-1.3 {offset figures where the group ran the offset bench} -body {
    set offset [lmap v {0.2 -0.4 0.5} {dict create vos_mv $v}]
    set result [contribution::figures [tempco_samples {1 2 3} {10 20 30} {5 1 9}] $offset]
    list [dict get $result vos_sigma_mv] [dict get $result vos_mean_mv]
} -match approx -result {0.45825756949558 0.1}

test figures-2.1 {a sample without a figure fails} -body {
    contribution::figures [list {untrimmed_mv 1 slope_uv_per_k 1 tc_ppm 1} {untrimmed_mv 2 tc_ppm 1}] {}
} -returnCodes error -match glob -result {key "slope_uv_per_k" not known in dictionary}

# table

test table-1.1 {a row a group and the root sum of squares of the groups} -body {
    set results [dict create \
        all {untrimmed_sigma_mv 5.0 nonptat_sigma_mv 4.0 tc_sigma_ppm 16.6 tc_mean_ppm 29.8 tc_worst_ppm 70.2 vos_sigma_mv 0.36 vos_mean_mv -0.05} \
        input_pair {untrimmed_sigma_mv 3.0 nonptat_sigma_mv 3.0 tc_sigma_ppm 4.0 tc_mean_ppm 6.0 tc_worst_ppm 12.0 vos_sigma_mv 0.3 vos_mean_mv 0.01} \
        mirror_ab {untrimmed_sigma_mv 4.0 nonptat_sigma_mv 1.0 tc_sigma_ppm 3.0 tc_mean_ppm 5.0 tc_worst_ppm 9.0}]
    lrange [split [contribution::table $results {all 194 input_pair 4 mirror_ab 8}] \n] 2 end
} -result {{every device                     194         5         4     16.6     29.8     70.2     0.36    -0.05} {amplifier input pair               4         3         3        4        6       12      0.3     0.01} {core mirror legs a and b           8         4         1        3        5        9        -        -} {root sum of squares                          5      3.16        5        -        -      0.3        -}}

test table-1.2 {a failed group is a row of its own, and left out of the root sum of squares} -body {
    set results [dict create \
        input_pair {untrimmed_sigma_mv 3.0 nonptat_sigma_mv 3.0 tc_sigma_ppm 4.0 tc_mean_ppm 6.0 tc_worst_ppm 12.0 vos_sigma_mv 0.3 vos_mean_mv 0.01} \
        rest failed]
    lrange [split [contribution::table $results {input_pair 4 rest 88}] \n] 3 end
} -result {{the rest                          88    failed    failed   failed   failed   failed   failed   failed} {root sum of squares                          3         3        4        -        -      0.3        -} {} {failed, and left out of the root sum of squares: the rest}}

test report-1.1 {a failed group is not read} -body {
    contribution::report [file join [temporaryDirectory] absent] {rest} 30 {} {rest}
} -result "group                        devices    untrim  non-ptat       tc       tc       tc      vos      vos\n                                      sigma mV  sigma mV    sigma     mean    worst sigma mV  mean mV\nthe rest                           -    failed    failed   failed   failed   failed   failed   failed\n\nfailed, and left out of the root sum of squares: the rest"

test report-2.1 {a group without its run folder fails} -body {
    contribution::report [file join [temporaryDirectory] absent] {loads} 30 {}
} -returnCodes error -match glob -result {*absent/loads/run holds 0 samples of mismatch, 30 expected}

# mm_ok in the kit's mismatch corners

# the kit's plain corners and its mismatch corners at two seeds, one ngspice run each
proc kit_currents {name corner seed} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set folder [file join [temporaryDirectory] kit]
    file mkdir $folder
    set init [list "set num_threads=1" "set ng_nomodcheck"]
    foreach library [lsort [glob [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
        lappend init "osdi $library"
    }
    contribution::write_text [file join $folder .spiceinit] [join $init \n]\n
    set deck [list "* mm_ok at seed $seed" \
        ".lib [file join $models cornerMOShv.lib] mos_tt$corner" \
        ".lib [file join $models cornerRES.lib] res_typ$corner" \
        ".lib [file join $models cornerHBT.lib] hbt_typ$corner" \
        ".option seed=$seed" ".temp 27"]
    lappend deck {*}[lrange [split [case contribution_mm_ok.sp] \n] 1 end]
    contribution::write_text [file join $folder $name.sp] [join $deck \n]
    set start [pwd]
    cd $folder
    try {
        exec ngspice -b $name.sp > $name.log 2>@1
    } finally {
        cd $start
    }
    set currents {}
    foreach line [measure::read_lines [file join $folder $name.log] kit_currents] {
        if {[regexp {^i\(v([a-z]+)([01])\)\s*=\s*(\S+)$} $line -> kind mismatch value]} {
            dict set currents $kind$mismatch [measure::number $value "$name i(v$kind$mismatch)"]
        }
    }
    if {[dict size $currents] != 8} {
        error "$name.log holds [dict size $currents] of the 8 currents"
    }
    return $currents
}

proc apart {first second} {
    expr {abs($first - $second) / abs($second)}
}

test mm_ok-1.1 {mm_ok=0 takes an instance out of the draw of every kind of device} -body {
    set plain [kit_currents plain "" 1]
    set first [kit_currents first _mismatch 1]
    set second [kit_currents second _mismatch 2]
    set result {}
    foreach kind {n p q} {
        lappend result $kind [expr {[apart [dict get $first ${kind}0] [dict get $plain ${kind}0]] < 1e-6
            && [apart [dict get $second ${kind}0] [dict get $plain ${kind}0]] < 1e-6
            && [apart [dict get $first ${kind}1] [dict get $plain ${kind}1]] > 1e-3
            && [apart [dict get $second ${kind}1] [dict get $first ${kind}1]] > 1e-3}]
    }

    # the kit's mismatch rhigh is centred 1.4% off its plain corner, so mm_ok=0 holds it at
    # that centre rather than at the plain value
    lappend result r [expr {[apart [dict get $second r0] [dict get $first r0]] < 1e-6
        && [apart [dict get $first r1] [dict get $first r0]] > 1e-3
        && [apart [dict get $second r1] [dict get $first r1]] > 1e-3}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] kit]
} -result {n 1 p 1 q 1 r 1}

cleanupTests
file delete -force $scratch
