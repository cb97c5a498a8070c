# ----------------------------------------------------------------------------
# slack.tcl    routed strobe_ctrl timed at one corner
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef
report_parasitic_annotation
check_setup -verbose

# Worst paths, for the record
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins]
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_outputs]
report_clock_skew
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "flops [llength [all_registers -edge_triggered]]"

# Antenna rule on the routed layout
if { [info exists ::env(FLOW_ANTENNAS)] } {
    check_antennas
}
