package require json
source [file join [file dirname [info script]] text.tcl]

proc fail {message} {
    puts stderr "trim_flow: $message"
    exit 1
}

proc report_text {path} {
    if {![file isfile $path]} {
        fail "missing report $path"
    }
    if {[catch {read_text $path} text]} {
        fail "can't read $path: $text"
    }
    return $text
}

proc read_metrics {path} {
    if {[catch {::json::json2dict [report_text $path]} metrics]} {
        fail "can't parse $path: $metrics"
    }
    if {[catch {dict size $metrics}]} {
        fail "$path holds no metrics object"
    }
    return $metrics
}

# OpenSTA reports 1e30 where no path was timed, which is no slack figure.
proc slack {metrics key path} {
    if {![dict exists $metrics $key]} {
        fail "$key missing from $path"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs($value) >= 1e29} {
        fail "$key in $path is no slack ($value)"
    }
    return $value
}

proc count {metrics key path} {
    if {![dict exists $metrics $key]} {
        fail "$key missing from $path"
    }
    set value [dict get $metrics $key]
    if {![regexp {^[0-9]+$} $value]} {
        fail "$key in $path is no count ($value)"
    }
    return $value
}

# SETUP
foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set design pilot_logic
set config [file join $root flow $design config.mk]
set makefile [file join $::env(FLOW_HOME) Makefile]
foreach path [list $config $makefile] {
    if {![file isfile $path]} {
        fail "missing $path"
    }
}

# The whole flow is rerun in a fresh folder, because make would otherwise
# keep results older than the RTL or the constraints.
set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
file delete -force $work
file mkdir $work
set log [file join $work make.log]

# FLOW
cd $work
set command [list make -f $makefile DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish]
if {[catch {exec {*}$command >& $log} message]} {
    if {![catch {read_text $log} text]} {
        puts stderr [join [lrange [split [string trimright $text] \n] end-20 end] \n]
    }
    fail "the flow failed ($message), see $log"
}
cd $root

# REPORTS
set logs [file join $work logs sky130hd $design base]
set report_log [file join $logs 6_report.log]
set text [report_text $report_log]
foreach corner {slow fast} {
    if {![regexp "read_liberty -corner $corner " $text]} {
        fail "the final report did not load the $corner corner ($report_log)"
    }
}

# A name in the SDC that matches nothing drops its constraint with no more
# than a warning, and the slack would then belong to a looser design.
foreach path [lsort [glob -nocomplain -directory $logs *.log]] {
    if {[regexp -line {^.*(\[WARNING STA-[0-9]+\]|Warning: There (is|are) ).*$} [report_text $path] line]} {
        fail "the constraints were not read clean: $line ([file tail $path])"
    }
}

set finish_path [file join $logs 6_report.json]
set route_path [file join $logs 5_2_route.json]
set finish [read_metrics $finish_path]
set route [read_metrics $route_path]

set setup [slack $finish finish__timing__setup__ws $finish_path]
set hold [slack $finish finish__timing__hold__ws $finish_path]

# Routing DRC and antenna nets after detailed routing, and the final slew,
# capacitance and fanout violations
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    incr violations [count $route $key $route_path]
}
foreach key {finish__timing__drv__max_slew finish__timing__drv__max_cap finish__timing__drv__max_fanout} {
    incr violations [count $finish $key $finish_path]
}

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = $violations"
