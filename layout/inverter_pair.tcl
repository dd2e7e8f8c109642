if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require tiles

    tiles::inverter_pair inverter_pair
    tiles::write inverter_pair [file join $root build gds] [file join $root build mag]
} problem]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
