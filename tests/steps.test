package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs one step in its own build folder, then the summary, and keeps both outputs and the summary's exit code.
proc run_step {case name script} {
    global root
    set folder [file join $root build tests steps $case]
    file delete -force $folder
    file mkdir $folder
    set home [pwd]
    cd $folder
    try {
        set step [exec [file join $root tools step] $name sh -c $script 2>@1]
        set status [catch {exec [file join $root tools summary] 2>@1} summary options]
    } finally {
        cd $home
    }
    if {$status} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            error $summary
        }
        regsub {\nchild process exited abnormally$} $summary {} summary
    }
    set lines [split [string trim $summary] \n]
    set row [lsearch -inline [lrange $lines 0 end-1] "$name *"]
    if {$row eq ""} {
        error "the summary has no row for $name:\n$summary"
    }
    return [dict create step $step result [lindex $row 1] counts [lindex $lines end] status $status]
}

set steps {
    pass    {signoff-tiles {echo checks; echo "SIGNOFF PASS tiles: 12 checks"}}
    open    {signoff-tiles {echo checks; echo "SIGNOFF OPEN tiles (not signed off): drc 2 pending"}}
    partial {signoff-tiles {echo "SIGNOFF PARTIAL tiles (not signed off): drc"}}
    fail    {signoff-tiles {echo checks; echo "SIGNOFF FAIL tiles (not signed off): drc 3"; exit 1}}
    error   {signoff-tiles {echo "SIGNOFF ERROR: no such file signoff/tiles.toml"; exit 2}}
    none    {signoff-tiles {echo checks; echo done}}
    early   {signoff-tiles {echo "SIGNOFF PASS tiles: 12 checks"; echo trailer}}
    plain   {layouts {echo "SIGNOFF FAIL in a log line"}}
    broken  {layouts {echo building; exit 1}}
}
dict for {case step} $steps {
    set failed [catch {run_step $case {*}$step} outcome($case)]
    if {$failed} {
        set outcome($case) [list error $outcome($case)]
    }
}

proc outcome {case key} {
    set result $::outcome($case)
    if {[lindex $result 0] eq "error"} {
        error [lindex $result 1]
    }
    return [dict get $result $key]
}

# VERDICTS
test pass_result {a sign-off PASS shows PASS} -body {
    outcome pass result
} -result PASS

test pass_counts {a sign-off PASS counts as passed} -body {
    outcome pass counts
} -result {1 passed, 0 failed}

test open_result {a sign-off OPEN shows OPEN, not passed} -body {
    outcome open result
} -result OPEN

test open_counts {a sign-off OPEN that exits 0 counts as passed} -body {
    outcome open counts
} -result {1 passed, 0 failed}

test partial_result {a sign-off PARTIAL shows PARTIAL} -body {
    outcome partial result
} -result PARTIAL

test fail_result {a sign-off FAIL shows FAIL} -body {
    outcome fail result
} -result FAIL

test fail_counts {a sign-off FAIL with exit 1 counts as failed} -body {
    outcome fail counts
} -result {0 passed, 1 failed}

test fail_status {the summary exits 1 after a sign-off FAIL} -body {
    outcome fail status
} -result 1

test error_result {a sign-off ERROR shows ERROR} -body {
    outcome error result
} -result ERROR

test error_counts {a sign-off ERROR with exit 2 counts as failed} -body {
    outcome error counts
} -result {0 passed, 1 failed}

# NO VERDICT
test none_result {a sign-off step without a verdict line says so} -body {
    outcome none result
} -result no-verdict

test none_counts {a sign-off step without a verdict line fails despite exit 0} -body {
    outcome none counts
} -result {0 passed, 1 failed}

test none_status {the summary exits 1 after a sign-off step without a verdict} -body {
    outcome none status
} -result 1

test early_result {a verdict before the last line is no verdict} -body {
    outcome early result
} -result no-verdict

test early_counts {a verdict before the last line fails the step} -body {
    outcome early counts
} -result {0 passed, 1 failed}

# OTHER STEPS
test plain_result {a step that is not sign-off shows passed, whatever it prints} -body {
    outcome plain result
} -result passed

test plain_counts {a step that is not sign-off and exits 0 counts as passed} -body {
    outcome plain counts
} -result {1 passed, 0 failed}

test broken_result {a failing step that is not sign-off shows failed} -body {
    outcome broken result
} -result failed

test broken_counts {a failing step that is not sign-off counts as failed} -body {
    outcome broken counts
} -result {0 passed, 1 failed}

# LOG
test output_shown {the step's own output stays in the log} -body {
    lrange [split [outcome open step] \n] 1 2
} -result {checks {SIGNOFF OPEN tiles (not signed off): drc 2 pending}}

cleanupTests
