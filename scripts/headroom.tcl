# saturation margins of the amplifier's stacked devices, from the vds_DEVICE and
# vdss_DEVICE figures in volts that bench/loop.sp prints from its operating point
source [file join [file dirname [info script]] measure.tcl]

namespace eval headroom {
    variable devices {xmna1 xmnb1 xmna2 xmnb2 xmfa1 xmfb1 xmpa xmpb xmla xmlb}
}

# margin of each device in mV, vds less vdss
proc headroom::margins {figures devices} {
    if {[llength $devices] == 0} {
        error "headroom: no devices"
    }
    set margins [dict create]
    foreach device $devices {
        foreach quantity {vds vdss} {
            set name ${quantity}_$device
            if {![dict exists $figures $name]} {
                error "headroom: no figure $name"
            }
            set $quantity [measure::number [dict get $figures $name] "headroom $name"]
        }
        if {$vdss <= 0} {
            error "headroom: vdss_$device is $vdss V, the model gave no saturation voltage"
        }
        dict set margins $device [expr {($vds - $vdss) * 1e3}]
    }
    return $margins
}

# device with the least margin, and that margin
proc headroom::least {margins} {
    if {[catch {dict size $margins} count] || $count == 0} {
        error "headroom: no margins"
    }
    lassign [measure::worst [dict values $margins] min] index value
    return [list [lindex [dict keys $margins] $index] $value]
}
