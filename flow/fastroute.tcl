# ----------------------------------------------------------------------------
# fastroute.tcl    global-routing layers and capacity
# ----------------------------------------------------------------------------

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)

# Metal2 is left mostly to the Via1 landings of the Metal1 pins. Planned as a
# full routing layer, it crowded those landings, and detailed route spent three
# long iterations on Metal2 spacing and shorts while Metal4 stayed nearly
# empty. This line must stay below the range setting, which would overwrite it.
set_global_routing_layer_adjustment Metal2 0.9
