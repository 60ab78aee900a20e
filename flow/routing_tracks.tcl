# ==============================================================================
# routing_tracks.tcl : routing tracks of the layers the router uses
# ==============================================================================

# The detailed router builds its maze from the tracks of every routing layer,
# used or not. asap7 has tracks up to Pad on pitches that miss the 36 nm grid
# of M1-M4, so the layers above MAX_ROUTING_LAYER lose their tracks here.
set tech      [ord::get_db_tech]
set block     [ord::get_db_block]
set top_level [[$tech findLayer $::env(MAX_ROUTING_LAYER)] getRoutingLevel]

foreach layer [$tech getLayers] {
    if {[$layer getType] ne "ROUTING" || [$layer getRoutingLevel] <= $top_level} {
        continue
    }
    set grid [$block findTrackGrid $layer]
    if {$grid ne "NULL"} {
        odb::dbTrackGrid_destroy $grid
    }
}
