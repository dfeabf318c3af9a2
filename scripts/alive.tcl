# post of the plain decks (main, idle): the run counts only if its log reports no
# failure and the core ran; a dead core would pass the current limits with a low figure
source [file join [file dirname [info script]] measure.tcl]

measure::require_core [measure::read_figures [file join $env(SIGNOFF_DIR) run.log]] core_na 10
