# ----------------------------------------------------------------------------
# flat_names.tcl    dots out of the flattened instance and net names
# ----------------------------------------------------------------------------

# Flattening joins the names of the master and the lanes with dots. Icarus
# splits an SDF path at every dot, escaped or not, so the gate-level activity
# run would lose the delays of those cells. The dots become underscores.
set block [ord::get_db_block]

proc flat_name { name } {
    return [string map {. _} $name]
}

foreach inst [$block getInsts] {
    set name [$inst getName]
    if { [string first . $name] < 0 } {
        continue
    }
    set flat [flat_name $name]
    if { [$block findInst $flat] != "NULL" || ![$inst rename $flat] } {
        error "instance $name cannot be renamed $flat"
    }
}

foreach net [$block getNets] {
    set name [$net getName]
    if { [string first . $name] < 0 } {
        continue
    }
    set flat [flat_name $name]
    if { [$block findNet $flat] != "NULL" || ![$net rename $flat] } {
        error "net $name cannot be renamed $flat"
    }
}
