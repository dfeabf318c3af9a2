# post of the supply bench: an operating point from source stepping or the transient
# fallback leaves the start-up latch where it happens to land, so such a sweep fails
source [file join [file dirname [info script]] measure.tcl]

measure::require_dc_op [file join $env(SIGNOFF_DIR) supply.log]
