if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tiles]
    package require tiles

    tiles::trim_array trim_array
    tiles::write trim_array [file join $root build gds] [file join $root build mag]
} problem]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
