# Settings of the routed block (Gaddra specification §10).  Sourced by every
# OpenROAD script of block/.  Cell figures (site, height, rails, tracks, the
# met2 VDD strip) are read from tech/figures.tcl with gad::F; this file holds
# only the block's own choices, one per line with its reason.

set blk_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $blk_root tech figures.tcl]

namespace eval blk {
    variable cfg [dict create]
    proc set_cfg {name value reason} { variable cfg; dict set cfg $name $value }
    proc C {name} {
        variable cfg
        if {![dict exists $cfg $name]} { error "blk::C: no block setting '$name' in block/config.tcl" }
        return [dict get $cfg $name]
    }
    # blk::env NAME -- a required environment variable (set by block/block.mk)
    proc env {name} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "block: environment variable $name is not set (block/block.mk sets it)"
        }
        return $::env($name)
    }
    # blk::need_file PATH -- fail when an input file is missing or empty
    proc need_file {path} {
        if {![file exists $path] || [file size $path] == 0} { error "block: missing or empty input $path" }
        return $path
    }
}

blk::set_cfg design        gad_block "top module of block/gad_block.v"
blk::set_cfg core_sites    60        "core width in sites (27.6 um): 34 gad_inv_x1 of 5 sites, 3 gad_ha_x1 of 18 sites and the taps fill about half of 8 rows"
blk::set_cfg core_rows     8         "rows of the core; even, so that the top row is mirrored and every rail is shared"
blk::set_cfg margin_sites  10        "die margin left and right in sites (4.6 um), room for the I/O pins; a whole number of sites keeps the cell tracks on the die's tracks"
blk::set_cfg margin_rows   1         "die margin below and above in rows (one cell height, 14 met1 tracks)"
blk::set_cfg tap_distance  7         "tapcell's checkerboard distance: with 7 every row of 27.6 um gets a gad_gr (14 gave none in rows 1 and 3, OpenROAD 26Q2); each logic cell also carries its own ring and n-tap"
blk::set_cfg strap_layer   met4      "vertical power straps: above met2 (true VDD lines) and met3 (via landing)"
blk::set_cfg strap_width   1.6       "met4 strap width, as the kit's hd flow grid"
blk::set_cfg strap_spacing 0.8       "gap between the VGND, VVDD and VDD straps of one group"
blk::set_cfg strap_pitch   13.8      "one group of three straps every 13.8 um (30 sites): two groups over the 27.6 um core"
blk::set_cfg strap_offset  2.3       "first strap 2.3 um (5 sites) right of the core's left edge"
blk::set_cfg io_hor_layer  met3      "I/O pins on the left/right die edges"
blk::set_cfg io_ver_layer  met2      "I/O pins on the bottom/top die edges"
blk::set_cfg route_bottom  met1      "lowest routing layer: cell pins are on li1 and are reached through mcon"
blk::set_cfg route_top     met5      "highest routing layer"
blk::set_cfg place_density 0.6       "global placement target density"
blk::set_cfg droute_seed   1         "fixed seed of detailed_route (-or_seed)"
blk::set_cfg droute_iters  64        "detailed-route iteration limit: a count, not a time"
blk::set_cfg power_activity 0.1      "report_power: toggles per vclk period (10 ns) set on every input (set_power_activity -input); OpenSTA propagates it through the cells"
blk::set_cfg power_duty     0.5      "report_power: fraction of the time each input is high"
