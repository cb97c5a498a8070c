# ----------------------------------------------------------------------------
# power.tcl    routed strobe_ctrl at typical: delays out, power in
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# Without a VCD, write the delays for the gate-level run
if { ![info exists ::env(FLOW_VCD)] } {
    write_sdf -divider . -digits 4 -include_typ $::env(FLOW_SDF)
    exit
}

read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation
report_power -digits 6
