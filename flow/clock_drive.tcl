# ----------------------------------------------------------------------------
# clock_drive.tcl    stronger buffers at the top of the clock tree
# ----------------------------------------------------------------------------

# The tree's root drives sixteen leaf buffers across the die, and the leaves
# drive the clock gates. With sg13g2_buf_4 there, the code flops' clock came
# 1.34 ns after the clock port at slow and the code ports missed their CK
# period by up to 0.16 ns. The root and its leaves are upsized here alone,
# since stronger buffers in every gated tree cost 0.08 mW.
set root_net [get_nets clk_upd]
set top_buffers {}
foreach pin [get_pins -of_objects $root_net -filter "direction == input"] {
    set inst [get_cells -of_objects $pin]
    if { [get_property $inst ref_name] == "sg13g2_buf_4" } {
        lappend top_buffers $inst
    }
}
if { [llength $top_buffers] != 1 } {
    error "the clock port drives [llength $top_buffers] root buffers, one expected"
}
set root [lindex $top_buffers 0]
set root_out [get_nets -of_objects [get_pins -of_objects $root -filter "direction == output"]]

set leaves {}
foreach pin [get_pins -of_objects $root_out -filter "direction == input"] {
    set inst [get_cells -of_objects $pin]
    if { [get_property $inst ref_name] == "sg13g2_buf_4" } {
        lappend leaves $inst
    }
}

replace_cell $root sg13g2_buf_16
foreach leaf $leaves {
    replace_cell $leaf sg13g2_buf_8
}
puts "clock_drive: [get_full_name $root] to sg13g2_buf_16, [llength $leaves] leaves to sg13g2_buf_8"

estimate_parasitics -placement
detailed_placement
check_placement
