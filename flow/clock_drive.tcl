# ----------------------------------------------------------------------------
# clock_drive.tcl    stronger buffers where the code ports' clock passes
# ----------------------------------------------------------------------------

# With sg13g2_buf_4 throughout, the code flops' clock came 1.34 ns after the
# clock port at slow, and the code ports missed their CK period by up to
# 0.16 ns. The root (fanout 16 across the die), the leaves that drive a code
# gate and the first buffer after each code gate are upsized here alone,
# because sg13g2_buf_8 in every tree cost 0.08 mW. The other gates' flops
# drive no code port, and a stronger leaf ahead of them costs power at every
# clk_upd edge for no slack that is needed.

# ----------------------------------------------------------------------------
# Buffers
# ----------------------------------------------------------------------------

proc driven_cells { inst } {
    set net [get_nets -of_objects [get_pins -of_objects $inst -filter "direction == output"]]
    return [get_cells -of_objects [get_pins -of_objects $net -filter "direction == input"]]
}

# Gates of the flops that drive the code ports: both master copies' coarse
# and fine gates and each lane's code gate
proc code_gate { cell } {
    set name [get_full_name $cell]
    return [expr {[string match *_code_gate $name] || [regexp {_(coarse|fine)_[ab]_gate$} $name]}]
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

set code_gates {}
set code_gate_names {}
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1"] {
    if { [code_gate $gate] } {
        lappend code_gates $gate
        lappend code_gate_names [get_full_name $gate]
    }
}
if { [llength $code_gates] == 0 } {
    error "no clock gate of the code flops was found"
}

# Leaves that drive a code gate
set leaves {}
foreach leaf [small_buffers [driven_cells $root]] {
    foreach cell [driven_cells $leaf] {
        if { [lsearch -exact $code_gate_names [get_full_name $cell]] >= 0 } {
            lappend leaves $leaf
            break
        }
    }
}

set gated_roots {}
foreach gate $code_gates {
    lappend gated_roots {*}[small_buffers [driven_cells $gate]]
}

# ----------------------------------------------------------------------------
# Upsizing
# ----------------------------------------------------------------------------

replace_cell $root sg13g2_buf_16
foreach buffer [concat $leaves $gated_roots] {
    replace_cell $buffer sg13g2_buf_8
}
puts "clock_drive: root to sg13g2_buf_16, [llength $leaves] leaves and [llength $gated_roots] roots of [llength $code_gates] code gates to sg13g2_buf_8"

estimate_parasitics -placement
detailed_placement
check_placement
