if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require tiles

    tiles::trimmed_stage trimmed_stage
    tiles::write trimmed_stage [file join $root build gds] [file join $root build mag]
} problem]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
