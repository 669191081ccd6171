# Global routing: 30 % of each layer's capacity held back (the platform holds 5 %), with the tracks of
# make_tracks.tcl, as 'signoff help closing' gives for IHP, so the detailed router meets little congestion.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
