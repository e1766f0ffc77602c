# ----------------------------------------------------------------------------
# resonator_core.tcl   Magic layout of the resonator core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
set moscap_w      {23.2 13.9 14.55 14.45 24.45}
set moscap_l      0.25
set moscap_nf     5
set tap_cap       11.85
set cross_cap     8.45
set node_cap      2
set level_cap     18.2
set stub_cap      51.5
set stub_count    4
set feed_w        2
set feed_l        0.9
set bleed_w       0.5
set bleed_l       19

# ----------------------------------------------------------------------------
# Spacing (um)
# ----------------------------------------------------------------------------
set gap           2.0
set stack         2.0
set small_stack   1.0
set spine_width   1.0
set bus_width     0.6
set fan_pitch     2.5
set row_gap       1.0
set overlap       0.25

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# Paints the shape and its mirror image about the centre line x = 0.
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# Via stack from metal level bottom to metal level top (6 is TopMetal1).
# TopMetal1 is grown by 0.1 um around a TopVia1 stack because Magic places
# the cuts 0.37 um inside the box and TV1.d asks for 0.42 um.
proc stack {x y size bottom top {paint rect}} {
    set half [expr {$size / 2.0}]
    if {$top == 6} {
        set grown [expr {$half + 0.1}]
        $paint m6 [expr {$x - $grown}] [expr {$y - $grown}] \
            [expr {$x + $grown}] [expr {$y + $grown}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        $paint via$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

drc off

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# The bottom gate contacts are left off to make room for the source and
# drain comb. The generator then puts the guard ring 0.22 um from the gates
# (pSD.j needs 0.30 um), so set_y_to_guard moves the ring out by 0.15 um.
set banks [llength $moscap_w]
for {set bank 1} {$bank <= $banks} {incr bank} {
    set finger [expr {[lindex $moscap_w [expr {$bank - 1}]] / double($moscap_nf)}]
    device resonator_moscap$bank sg13_lv_nmos [list w $finger l $moscap_l nf $moscap_nf \
        guard 1 conn_gates 1 botc 0 set_y_to_guard 0.37 doports 0]
}
foreach {name size} [list tap $tap_cap cross $cross_cap node $node_cap \
                          level $level_cap stub $stub_cap] {
    device resonator_cap_$name cap_cmim [list w $size l $size doports 0]
}
device resonator_res_feed  rppd [list w $feed_w  l $feed_l  bar 0 doports 0]
device resonator_res_bleed rppd [list w $bleed_w l $bleed_l bar 0 doports 0]

# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------
# Every device cell is centred on its origin, so each size is a half width.
foreach name {tap cross node level stub} {
    set plate($name) [lindex [extent resonator_cap_$name m5] 2]
    set top($name)   [lindex [extent resonator_cap_$name mimcc] 2]
}
set moscap_half 0
for {set bank 1} {$bank <= $banks} {incr bank} {
    set ring($bank)  [extent resonator_moscap$bank m1]
    set metal($bank) [extent resonator_moscap$bank m2]
    set moscap_half  [expr {max($moscap_half, [lindex $ring($bank) 2])}]
}
foreach name {feed bleed} {
    set res_ring($name)     [extent resonator_res_$name m1]
    set res_terminal($name) [extent resonator_res_$name m2]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Distances from the centre line. Bank A is drawn at negative x and bank B
# is its mirror image.
set x_bank    [expr {$plate(cross) + 2 * $gap + $stack + $plate(tap)}]
set ring_edge [expr {$x_bank + $moscap_half}]
set x_node    [expr {$ring_edge + $gap + $plate(node)}]
set x_fan     [expr {$ring_edge + $gap + $stack / 2.0}]
set x_sheet   [expr {$x_fan + ($banks - 1) * $fan_pitch + $stack / 2.0 + $gap}]
set x_ground  [expr {$x_sheet + $small_stack / 2.0 + 0.5}]
set x_level   [expr {$x_sheet + $small_stack + 1.0 + $plate(level)}]
set x_outer   [expr {$x_level + $plate(level)}]

# The sub-banks are stacked tightly under the taps to keep the node spines
# short. Their level nets fan out to the bypass capacitors.
set y [expr {-($plate(tap) + $gap)}]
for {set bank 1} {$bank <= $banks} {incr bank} {
    set y_moscap($bank) [expr {$y - [lindex $metal($bank) 3] - 1.5 * $small_stack}]
    set y_bus($bank)    [expr {$y_moscap($bank) + [lindex $ring($bank) 1] - $bus_width}]
    set y [expr {$y_bus($bank) - $bus_width / 2.0 - $row_gap}]
}
set pitch [expr {2 * $plate(level) + $gap}]
for {set bank 1} {$bank <= $banks} {incr bank} {
    set y_level($bank) [expr {$y_bus(1) - ($bank - 1) * $pitch}]
}
set y_node          [expr {$y_level(1) - $pitch / 2.0}]
set y_column_top    [expr {$y_level(1) + $plate(level)}]
set y_column_bottom [expr {$y_level($banks) - $plate(level)}]
set y_stub_top      [expr {$y_column_bottom - $gap}]

load resonator_core -silent
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Taps and cross-coupling
# ----------------------------------------------------------------------------
place resonator_cap_tap   [expr {-$x_bank}] 0
place resonator_cap_cross 0 0
place resonator_cap_tap   $x_bank 0

# res_in joins the cross-coupling top plate to the node_a tap
rect m6 0 [expr {-$stack / 2.0}] [expr {-$x_bank}] [expr {$stack / 2.0}]

# rf_out leaves the cross-coupling bottom plate on Metal5 and climbs to the node_b tap
set x_rf [expr {$plate(cross) + $gap + $stack / 2.0}]
rect m5 0 [expr {-$stack / 2.0}] $x_rf [expr {$stack / 2.0}]
stack $x_rf 0 $stack 5 6
rect m6 $x_rf [expr {-$stack / 2.0}] $x_bank [expr {$stack / 2.0}]

# ----------------------------------------------------------------------------
# MOSCAP sub-banks
# ----------------------------------------------------------------------------
for {set bank 1} {$bank <= $banks} {incr bank} {
    set y $y_moscap($bank)
    set left  [expr {-$x_bank + [lindex $metal($bank) 0]}]
    set right [expr {-$x_bank + [lindex $metal($bank) 2]}]
    place resonator_moscap$bank [expr {-$x_bank}] $y
    place resonator_moscap$bank $x_bank $y

    # gate strap up to the spine
    set gate_top [expr {$y + [lindex $metal($bank) 3]}]
    set y_gate($bank) [expr {$gate_top + $small_stack}]
    mirrored m2 $left [expr {$gate_top - 0.2}] $right $y_gate($bank)
    stack [expr {-$x_bank}] $y_gate($bank) $small_stack 2 5 mirrored

    # source and drain comb down to the level bus
    mirrored m2 $left [expr {$y_bus($bank) - $bus_width / 2.0}] \
        $right [expr {$y + [lindex $metal($bank) 1] + $overlap}]
}

# Metal5 spines carry node_a and node_b from the tap bottom plates down over
# the gates.
mirrored m5 [expr {-$x_bank - $spine_width / 2.0}] [expr {-$plate(tap) + $overlap}] \
    [expr {-$x_bank + $spine_width / 2.0}] [expr {$y_gate($banks) - $small_stack / 2.0}]

# node capacitors, top plate to the spine and bottom plate to the sheet
place resonator_cap_node [expr {-$x_node}] $y_node
place resonator_cap_node $x_node $y_node
mirrored m6 [expr {-$x_node}] [expr {$y_node - $stack / 2.0}] \
    [expr {-$x_bank}] [expr {$y_node + $stack / 2.0}]
stack [expr {-$x_bank}] $y_node $stack 5 6 mirrored
mirrored m5 [expr {-$x_node}] [expr {$y_node - $stack / 2.0}] \
    [expr {-$x_sheet - $overlap}] [expr {$y_node + $stack / 2.0}]

# ----------------------------------------------------------------------------
# Level nets
# ----------------------------------------------------------------------------
# Each bus crosses both banks on Metal2, turns down on Metal3 and climbs to
# the top plates of its two bypass capacitors.
for {set bank 1} {$bank <= $banks} {incr bank} {
    set x [expr {$x_fan + ($bank - 1) * $fan_pitch}]
    set y $y_bus($bank)
    set half [expr {$bus_width / 2.0}]
    rect m2 [expr {-$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    mirrored via2 [expr {-$x - $half}] [expr {$y - $half}] [expr {-$x + $half}] [expr {$y + $half}]
    mirrored m3 [expr {-$x - $half}] [expr {$y + $half}] \
        [expr {-$x + $half}] [expr {$y_level($bank) - $half}]
    stack [expr {-$x}] $y_level($bank) $stack 3 6 mirrored
    mirrored m6 [expr {-$x_level}] [expr {$y_level($bank) - $stack / 2.0}] \
        [expr {-$x}] [expr {$y_level($bank) + $stack / 2.0}]
    place resonator_cap_level [expr {-$x_level}] $y_level($bank)
    place resonator_cap_level $x_level $y_level($bank)
}

# ----------------------------------------------------------------------------
# Substrate ties and vss
# ----------------------------------------------------------------------------
# The guard rings of a bank are joined on Metal1 along its outer side, and
# reach the Metal5 sheet under the bypass capacitors.
mirrored m1 [expr {-$ring_edge + 0.15}] [expr {$y_moscap(1) + [lindex $ring(1) 3]}] \
    [expr {-$ring_edge - 0.5}] [expr {$y_moscap($banks) + [lindex $ring($banks) 1]}]
for {set bank 1} {$bank <= $banks} {incr bank} {
    set y $y_moscap($bank)
    mirrored m1 [expr {-$ring_edge}] [expr {$y - $small_stack / 2.0}] \
        [expr {-$x_ground}] [expr {$y + $small_stack / 2.0}]
    stack [expr {-$x_ground}] $y $small_stack 1 5 mirrored
}
mirrored m5 [expr {-$x_sheet}] $y_column_top [expr {-$x_outer}] [expr {$y_stub_top - $overlap}]

# ----------------------------------------------------------------------------
# Input bleed
# ----------------------------------------------------------------------------
set bleed_half [lindex $res_ring(bleed) 3]
set bleed_end  [expr {[lindex $res_terminal(bleed) 3] - 0.15}]
set bleed_pad  [lindex $res_terminal(bleed) 2]
set x_bleed_in [expr {-($x_bank + $plate(tap) + $gap + $stack / 2.0)}]
set x_bleed    [expr {$x_bleed_in - $stack / 2.0 - $gap - $bleed_half}]
set x_bleed_vss [expr {$x_bleed - $bleed_half - $gap - $small_stack / 2.0}]
place resonator_res_bleed $x_bleed 0 90

# res_in end, up to TopMetal1
rect m2 [expr {$x_bleed + $bleed_end}] -$bleed_pad $x_bleed_in $bleed_pad
stack $x_bleed_in 0 $stack 2 6
rect m6 $x_bleed_in [expr {-$stack / 2.0}] [expr {-$x_bank}] [expr {$stack / 2.0}]

# vss end and guard ring, down to the sheet
rect m2 [expr {$x_bleed - $bleed_end}] -$bleed_pad $x_bleed_vss $bleed_pad
rect m1 [expr {$x_bleed - $bleed_half + 0.15}] [expr {-$small_stack / 2.0}] \
    $x_bleed_vss [expr {$small_stack / 2.0}]
stack $x_bleed_vss 0 $small_stack 1 5
rect m5 [expr {$x_bleed_vss - $small_stack / 2.0}] [expr {$small_stack / 2.0}] \
    [expr {max($x_bleed_vss + $small_stack / 2.0, -$x_outer + $overlap)}] \
    [expr {$y_column_top - $overlap}]

# ----------------------------------------------------------------------------
# Stub bypass
# ----------------------------------------------------------------------------
set columns 2
set rows [expr {$stub_count / $columns}]
set x_stub [expr {$plate(stub) + $gap / 2.0}]
set y_stub_bottom [expr {$y_stub_top - $rows * 2 * $plate(stub) - ($rows - 1) * $gap}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$y_stub_top - $plate(stub) - $row * (2 * $plate(stub) + $gap)}]
    place resonator_cap_stub [expr {-$x_stub}] $y
    place resonator_cap_stub $x_stub $y
}
rect m5 [expr {-$x_stub - $plate(stub)}] $y_stub_top \
    [expr {$x_stub + $plate(stub)}] $y_stub_bottom

# node_s bridge over the gap between the columns, down past the sheet to
# the feed resistor
set bridge [expr {$x_stub - $top(stub) + $overlap}]
set y_node_s [expr {$y_stub_bottom - $gap - $stack / 2.0}]
rect m6 -$bridge [expr {$y_stub_top - $plate(stub)}] $bridge $y_stub_bottom
rect m6 [expr {-$stack / 2.0}] $y_stub_bottom [expr {$stack / 2.0}] $y_node_s
stack 0 $y_node_s $stack 2 6

# ----------------------------------------------------------------------------
# Tune feed
# ----------------------------------------------------------------------------
set feed_half  [lindex $res_ring(feed) 3]
set feed_end   [expr {[lindex $res_terminal(feed) 3] - 0.15}]
set feed_pad   [lindex $res_terminal(feed) 2]
set y_feed     [expr {$y_node_s - $stack / 2.0 - $gap - $feed_half}]
set x_feed_vss [expr {-([lindex $res_ring(feed) 2] + $gap + $small_stack / 2.0)}]
place resonator_res_feed 0 $y_feed
rect m2 -$feed_pad [expr {$y_feed + $feed_end}] $feed_pad $y_node_s
set y_vtune [expr {$y_feed - $feed_half - $gap}]
rect m2 -$feed_pad [expr {$y_feed - $feed_end}] $feed_pad $y_vtune

# guard ring to the sheet
rect m1 [expr {$x_feed_vss}] [expr {$y_feed - $small_stack / 2.0}] \
    [expr {-[lindex $res_ring(feed) 2] + 0.15}] [expr {$y_feed + $small_stack / 2.0}]
stack $x_feed_vss $y_feed $small_stack 1 5
rect m5 [expr {$x_feed_vss - $small_stack / 2.0}] [expr {$y_feed - $small_stack / 2.0}] \
    [expr {$x_feed_vss + $small_stack / 2.0}] [expr {$y_stub_bottom + $overlap}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set y_spine [expr {-$plate(tap) - $gap / 2.0}]
pin res_in m6 [expr {-$x_bank - $plate(tap) - $gap / 2.0}] 0 1
pin rf_out m6 [expr {$x_bank - $plate(tap) - $gap / 2.0}] 0 2
pin node_a m5 [expr {-$x_bank}] $y_spine 3
pin node_b m5 $x_bank $y_spine 4
pin node_s m6 0 [expr {$y_stub_bottom - $gap / 2.0}] 5
pin vtune  m2 0 [expr {$y_vtune + 0.2}] 6
for {set bank 1} {$bank <= $banks} {incr bank} {
    pin vlev$bank m2 0 $y_bus($bank) [expr {6 + $bank}]
}
pin vss m5 0 [expr {$y_stub_top - $gap / 2.0}] [expr {7 + $banks}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write resonator_core.gds
quit -noprompt
