# ------------------------------------------------------------------------------
# fastroute.tcl -- global routing layers of the sequencer
# ------------------------------------------------------------------------------
# Global routing keeps 30 % of each layer's tracks back, against 5 % in the
# platform's script, to leave the detailed router room on the new tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
