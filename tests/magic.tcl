set root [file dirname [file dirname [file normalize [info script]]]]

# Each run writes its script and log into build/tests/NAME and runs Magic as the Makefile does. The
# script reports with `report KEY VALUE` and tries a refused call with `attempt KEY COMMAND`.
proc magic_run {name script} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $folder run.tcl] w]
    puts $channel [format {lappend auto_path %s
package require tiles

proc report {key value} {
    puts [list report $key $value]
}

proc attempt {key command} {
    set code [catch {uplevel #0 $command} message]
    report $key [list $code $message]
}

if {[catch %s]} {
    puts stderr $::errorInfo
    exit 1
}
puts "report done 1"
quit -noprompt} [list [file join $root tiles]] [list $script]]
    close $channel

    # Magic exits 0 on a script that does not parse, so stdin holds an 'exit 1' behind it.
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set home [pwd]
    cd $folder
    try {
        set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc run.tcl << "exit 1\n" >& magic.log}]
    } finally {
        cd $home
    }
    set log [file join $folder magic.log]
    set channel [open $log]
    set lines [split [read $channel] \n]
    close $channel

    set reports [dict create]
    foreach line $lines {
        if {[string match {report *} $line] && [string is list $line] && [llength $line] == 3} {
            dict set reports [lindex $line 1] [lindex $line 2]
        }
    }
    if {$failed || ![dict exists $reports done]} {
        error "Magic run $name stopped early, see $log:\n[join [lrange $lines end-15 end] \n]"
    }
    return $reports
}

# The reports of each run are kept, or its error, so that every test of a failed run fails.
proc magic_runs {scripts} {
    global magic_result
    dict for {name script} $scripts {
        if {[catch {magic_run $name $script} result]} {
            set magic_result($name) [list error $result]
        } else {
            set magic_result($name) [list ok $result]
        }
    }
}

proc reported {name key} {
    global magic_result
    lassign $magic_result($name) status result
    if {$status eq "error"} {
        error $result
    }
    if {![dict exists $result $key]} {
        error "Magic run $name reported no $key"
    }
    return [dict get $result $key]
}
