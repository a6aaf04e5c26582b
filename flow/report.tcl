# Slack at the flow's corners and power at typical, on the routed sequencer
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

# switching activity from the gate-level run of the routed netlist
read_vcd -scope power_tb/dut $::env(ACTIVITY)
puts "power typical"
report_power -corner typical
puts "report done"
