# Worst setup and hold slack of the routed sequencer at one corner, in its own
# session so that no latency of the other corner is mixed in

foreach name {FLOW_RESULTS CORNER_LIB} {
    if {![info exists ::env($name)]} {
        puts stderr "$name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

read_liberty $::env(CORNER_LIB)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

# constraints, which must leave nothing unchecked
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
