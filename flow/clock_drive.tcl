# ----------------------------------------------------------------------------
# clock_drive.tcl    stronger buffers where the code ports' clock passes
# ----------------------------------------------------------------------------

# With sg13g2_buf_4 throughout, the code flops' clock came 1.34 ns after the
# clock port at slow, and the code ports missed their CK period by up to
# 0.16 ns. The root (fanout 16 across the die), the leaves that drive a clock
# gate and the first buffer after each gate are upsized here alone, because
# sg13g2_buf_8 in every tree cost 0.08 mW.

# ----------------------------------------------------------------------------
# Buffers
# ----------------------------------------------------------------------------

proc driven_cells { inst } {
    set net [get_nets -of_objects [get_pins -of_objects $inst -filter "direction == output"]]
    return [get_cells -of_objects [get_pins -of_objects $net -filter "direction == input"]]
}

proc small_buffers { cells } {
    set found {}
    foreach cell $cells {
        if { [get_property $cell ref_name] == "sg13g2_buf_4" } {
            lappend found $cell
        }
    }
    return $found
}

set root [small_buffers [get_cells -of_objects [get_pins -of_objects [get_nets clk_upd] -filter "direction == input"]]]
if { [llength $root] != 1 } {
    error "the clock port drives [llength $root] root buffers, one expected"
}

# Leaves that drive a clock gate
set leaves {}
foreach leaf [small_buffers [driven_cells $root]] {
    foreach cell [driven_cells $leaf] {
        if { [get_property $cell ref_name] == "sg13g2_lgcp_1" } {
            lappend leaves $leaf
            break
        }
    }
}

set gated_roots {}
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1"] {
    lappend gated_roots {*}[small_buffers [driven_cells $gate]]
}

# ----------------------------------------------------------------------------
# Upsizing
# ----------------------------------------------------------------------------

replace_cell $root sg13g2_buf_16
foreach buffer [concat $leaves $gated_roots] {
    replace_cell $buffer sg13g2_buf_8
}
puts "clock_drive: root to sg13g2_buf_16, [llength $leaves] leaves and [llength $gated_roots] gated roots to sg13g2_buf_8"

estimate_parasitics -placement
detailed_placement
check_placement
