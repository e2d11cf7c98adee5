package require json

set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize [file join $env(SIGNOFF_DIR) flow]]
} else {
    set folder [file normalize [file join $root build flow]]
}
set work [file join $folder work]
set results [file join $work results ihp-sg13g2 lovar_trim base]
set reports [file join $work reports ihp-sg13g2 lovar_trim base]
set logs [file join $work logs ihp-sg13g2 lovar_trim base]
set library [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc metric {path key} {
    set metrics [json::json2dict [read_text $path]]
    if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
        fail "no number for $key in $path"
    }
    return [dict get $metrics $key]
}

# stock flow, from scratch
file delete -force $work
file mkdir $work
set start [clock milliseconds]
set status [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish > [file join $folder make.log] 2>@1
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    fail "make failed after $seconds s: $message (see [file join $folder make.log])"
}

# worst slack over both corners, from the final report and its metrics
set setup [metric [file join $logs 6_report.json] finish__timing__setup__ws]
set hold [metric [file join $logs 6_report.json] finish__timing__hold__ws]
if {![regexp -line {^worst slack max (\S+)$} [read_text [file join $reports 6_finish.rpt]] -> printed]
        || ![string is double -strict $printed]} {
    fail "no worst setup slack in 6_finish.rpt"
}
if {abs($printed - $setup) > 0.01} {
    fail "6_finish.rpt gives $printed ns of setup slack, its metrics $setup ns"
}

# detailed-route violations, from the metrics and the violation list
set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set listed [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {$listed != $violations} {
    fail "5_route_drc.rpt lists $listed violations, the route metrics $violations"
}

# each corner alone, for the datasheet
set script [file join $folder corners.tcl]
set handle [open $script w]
puts $handle "define_corners slow fast
read_liberty -corner slow [file join $library sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $library sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef -corner slow [file join $results 6_final.spef]
read_spef -corner fast [file join $results 6_final.spef]
foreach corner {slow fast} {
    foreach delay {max min} {
        puts \"corner \$corner \$delay\"
        report_checks -scenes \$corner -path_delay \$delay -format slack_only
    }
}"
close $handle
if {[catch {exec openroad -no_init -threads 1 -exit $script > [file join $folder corners.log] 2>@1} message]} {
    fail "openroad on the final database failed: $message"
}
set corner_slack {}
set heading {}
foreach line [split [read_text [file join $folder corners.log]] \n] {
    if {[regexp {^corner (\w+) (\w+)$} $line -> corner delay]} {
        set heading $corner.$delay
    } elseif {$heading ne "" && [regexp {^\S+\s+(-?[0-9.]+)$} $line -> slack]} {
        if {![dict exists $corner_slack $heading] || $slack < [dict get $corner_slack $heading]} {
            dict set corner_slack $heading $slack
        }
    }
}
foreach heading {slow.max slow.min fast.max fast.min} {
    if {![dict exists $corner_slack $heading]} {
        fail "no $heading slack in corners.log"
    }
}
set worst_setup [expr {min([dict get $corner_slack slow.max], [dict get $corner_slack fast.max])}]
set worst_hold [expr {min([dict get $corner_slack slow.min], [dict get $corner_slack fast.min])}]
if {abs($worst_setup - $setup) > 0.01 || abs($worst_hold - $hold) > 0.01} {
    fail "the corners alone give $worst_setup and $worst_hold ns, the flow $setup and $hold ns"
}

set area [metric [file join $logs 6_report.json] finish__design__instance__area__stdcell]
set core [metric [file join $logs 6_report.json] finish__design__core__area]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "route_violations = %d" [expr {int($violations)}]]
puts [format "setup_slack_slow_ns = %.3f" [dict get $corner_slack slow.max]]
puts [format "setup_slack_fast_ns = %.3f" [dict get $corner_slack fast.max]]
puts [format "hold_slack_slow_ns = %.3f" [dict get $corner_slack slow.min]]
puts [format "hold_slack_fast_ns = %.3f" [dict get $corner_slack fast.min]]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "core_area_um2 = %.1f" $core]
puts [format "flow_seconds = %.0f" $seconds]
