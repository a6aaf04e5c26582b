# Slack, timing checks and power on the routed sequencer; bench/flow.py reads every section
foreach name {RESULTS SLOW_LIB FAST_LIB TYPICAL_LIB ACTIVITY} {
    if {![info exists ::env($name)]} { error "report.tcl: $name is not set" }
}

define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

foreach corner {slow fast} {
    puts "setup_slack_ns $corner [worst_slack -corner $corner -max]"
    puts "hold_slack_ns $corner [worst_slack -corner $corner -min]"
}

# unclocked registers and unconstrained endpoints, each pin listed
# check_setup returns 1 when it found nothing, and the count is checked against the list.
foreach check {no_clock unconstrained_endpoints} {
    puts "check_setup $check begin"
    set clean [check_setup -verbose -$check]
    puts "check_setup $check end $clean"
}

# recovery and removal of the asynchronous resets
# A corner without such a path prints missing, which bench/flow.py refuses.
foreach corner {slow fast} {
    foreach {check delay} {recovery max removal min} {
        set ends {}
        catch {set ends [find_timing_paths -path_group asynchronous -path_delay $delay -scenes $corner -group_path_count 1]}
        if {[llength $ends] == 0} {
            puts "${check}_slack_ns $corner missing"
        } else {
            puts "${check}_slack_ns $corner [get_property [lindex $ends 0] slack]"
        }
    }
}

# slew, capacitance and fanout: every violator, then the worst pin of each check
foreach corner {slow fast} {
    puts "limits $corner violators begin"
    report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -violators -max_count 10000 -no_line_splits
    puts "limits $corner violators end"
    puts "limits $corner worst begin"
    report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -no_line_splits
    puts "limits $corner worst end"
}

# switching activity from the gate-level run of the routed netlist
read_vcd -scope power_tb/dut $::env(ACTIVITY)
puts "activity begin"
report_activity_annotation
puts "activity end"
puts "power typical"
report_power -corner typical
puts "report done"
