# ----------------------------------------------------------------------------
# lna_core.tcl   Magic layout of the LNA core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (um)
# ----------------------------------------------------------------------------
set finger_w      3.5
set gate_l        0.13
set main_nf       25
set main_blocks   3
set replica_nf    1
set replica_count 2
set switch_w      0.5
set input_cap     51.6
set bypass_cap    51.6
set filter_cap    36.5
set match_cap     17.5
set extra_cap     5.8
set shift_w       1.0
set shift_l       6.8
set gate_res_w    0.5
set gate_res_l    38.6
set load_res_w    1.0
set load_res_l    2.7
set shunt_res_w   1.0
set shunt_res_l   4.0

# ----------------------------------------------------------------------------
# Spacing (um)
# ----------------------------------------------------------------------------
set pitch         0.51
set block_gap     0.6
set row_pitch     4.6
set rail          0.8
set rail_gap      0.4

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]

# Square via stack centred on (x, y), from metal level bottom to level top
# (6 is TopMetal1), each metal grown by 0.1 um around the cuts.
proc stack {x y size bottom top} {
    set half [expr {$size / 2.0}]
    set pad  [expr {$half + 0.1}]
    for {set level $bottom} {$level <= $top} {incr level} {
        set grow $pad
        if {$level == 6} { set grow [expr {$half + 0.45}] }
        rect m$level [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Drawn bounding box of a device cell
proc bbox {name} {
    load $name -silent
    select top cell
    set bounds [box values]
    select clear
    return $bounds
}

drc off

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Gates are strapped at one end only, so the source and drain columns stay
# free for the metal3 straps. The replica fingers take the bottom end.
# The main devices get no full-height metal2 on their columns, because
# facing metal2 columns coupled 77 fF from drain to casc and took mu at
# 10 GHz under 1.1. Each column gets a short metal2 pad in its own band.
set mos [list w $finger_w l $gate_l conn_gates 1 doports 0]
device lna_core_main    sg13_lv_nmos [concat $mos nf $main_nf botc 0 viasrc 0 viadrn 0]
device lna_core_replica sg13_lv_nmos [concat $mos nf $replica_nf topc 0 botc 1]
device lna_core_rcasc   sg13_lv_nmos [concat $mos nf $replica_nf botc 0]
# The switch's source and drain get their vias below the device instead of
# on its columns, because at 0.5 um width the column metal2 comes within
# 0.19 um of the gate contact's.
device lna_core_switch  sg13_lv_nmos [list w $switch_w l $gate_l nf 1 conn_gates 1 botc 0 doports 0 \
                                          viasrc 0 viadrn 0]
foreach {name size} [list input $input_cap bypass $bypass_cap filter $filter_cap \
                          match $match_cap extra $extra_cap] {
    device lna_core_cap_$name cap_cmim [list w $size l $size doports 0]
}
foreach {name w l} [list shift $shift_w $shift_l gate $gate_res_w $gate_res_l \
                         load $load_res_w $load_res_l shunt $shunt_res_w $shunt_res_l] {
    device lna_core_res_$name rppd [list w $w l $l bar 0 doports 0]
}

# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------
# Every device cell is centred on its origin.
set main_half    [lindex [bbox lna_core_main] 2]
set replica_half [lindex [bbox lna_core_replica] 2]
set switch_top   [lindex [extent lna_core_switch m2] 3]
foreach name {input bypass filter match extra} {
    set plate($name) [lindex [extent lna_core_cap_$name m5] 2]
    set top($name)   [lindex [extent lna_core_cap_$name mimcc] 2]
}
# Resistor terminals are 0.37 um metal2 pads at the body ends.
foreach name {shift gate load shunt} {
    set term_mid($name) [expr {[lindex [extent lna_core_res_$name m2] 3] - 0.185}]
}

load lna_core -silent

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# Row A holds M1 in three blocks with the two replica fingers between them,
# A R A R A, so M1 and XM3 share one centroid. Row B repeats the pattern with
# M2 and the replica cascode XM5.
set x0 6.0
set row_a 6.0
set row_b [expr {$row_a + $row_pitch}]
set x $x0
set centres {}
for {set block 0} {$block < 2 * $main_blocks - 1} {incr block} {
    if {$block % 2 == 0} { set half $main_half } else { set half $replica_half }
    lappend centres [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $block_gap}]
}
set x1 [expr {$x - $block_gap}]

foreach centre $centres kind {main replica main replica main} {
    if {$kind eq "main"} {
        place lna_core_main $centre $row_a
        place lna_core_main $centre $row_b
    } else {
        place lna_core_replica $centre $row_a
        place lna_core_rcasc   $centre $row_b
    }
}

# Strap bands inside the finger height, relative to the row centre
set band(upper)  {0.72 1.52}
set band(high)   {0.12 0.46}
set band(low)    {-0.47 -0.13}
set band(lower)  {-1.52 -0.72}

proc band_rect {layer row name x1 x2} {
    global band
    lassign $band($name) low high
    rect $layer $x1 [expr {$row + $low}] $x2 [expr {$row + $high}]
}

# One via2 on a finger column, inset from the band edges
proc column_via {row name x} {
    global band
    lassign $band($name) low high
    rect via2 [expr {$x - 0.1}] [expr {$row + $low + 0.06}] \
        [expr {$x + 0.1}] [expr {$row + $high - 0.06}]
}

# Metal2 pad in a wide band, with two via1 cuts and two via2 cuts stacked
# on them, so that each cut carries at most a quarter of a finger pair
proc column_pad {row name x} {
    global band
    lassign $band($name) low high
    rect m2   [expr {$x - 0.1}] [expr {$row + $low}] [expr {$x + 0.1}] [expr {$row + $high}]
    rect via1 [expr {$x - 0.1}] [expr {$row + $low + 0.06}] [expr {$x + 0.1}] [expr {$row + $high - 0.06}]
    rect via2 [expr {$x - 0.1}] [expr {$row + $low + 0.06}] [expr {$x + 0.1}] [expr {$row + $high - 0.06}]
}

# Source and drain columns. Even columns are the drains.
foreach centre $centres kind {main replica main replica main} {
    if {$kind eq "main"} { set nf $main_nf } else { set nf $replica_nf }
    for {set column 0} {$column <= $nf} {incr column} {
        set x [expr {$centre + ($column - $nf / 2.0) * $pitch}]
        set even [expr {$column % 2 == 0}]
        if {$kind eq "main"} {
            column_pad $row_a [expr {$even ? "upper" : "lower"}] $x
            column_pad $row_b [expr {$even ? "upper" : "lower"}] $x
        } else {
            column_via $row_a [expr {$even ? "high" : "low"}] $x
            column_via $row_b [expr {$even ? "high" : "low"}] $x
        }
    }
}

# Left rails on metal4
set rail_vss     [expr {1.6}]
set rail_replica [expr {$rail_vss + $rail + $rail_gap}]
set rail_rd      [expr {$rail_replica + $rail + $rail_gap}]
proc rail_mid {left} { global rail; return [expr {$left + $rail / 2.0}] }

# Row A bands: casc, replica_drain, vss, src
set replica_end [expr {[lindex $centres 3] + 0.5}]
band_rect m3 $row_a upper $x0 [expr {$x1 + 1.3}]
band_rect m3 $row_a high  $rail_rd $replica_end
band_rect m3 $row_a low   $rail_vss $replica_end
band_rect m3 $row_a lower $x0 54.0

# Row B bands: drain, replica, replica_drain, casc
band_rect m3 $row_b upper $x0 53.5
band_rect m3 $row_b high  $rail_replica $replica_end
band_rect m3 $row_b low   $rail_rd $replica_end
band_rect m3 $row_b lower $x0 [expr {$x1 + 1.3}]

# casc joins the two rows on the right
rect m3 [expr {$x1 + 0.5}] [expr {$row_a + 0.72}] [expr {$x1 + 1.3}] [expr {$row_b - 0.72}]

# Band ends on the left rails
proc rail_via {rail_left row name} {
    global band rail
    lassign $band($name) low high
    rect via3 [expr {$rail_left + 0.1}] [expr {$row + $low + 0.06}] \
        [expr {$rail_left + $rail - 0.1}] [expr {$row + $high - 0.06}]
}
rail_via $rail_vss     $row_a low
rail_via $rail_rd      $row_a high
rail_via $rail_replica $row_b high
rail_via $rail_rd      $row_b low
rect m4 $rail_rd [expr {$row_a}] [expr {$rail_rd + $rail}] [expr {$row_b}]

# ----------------------------------------------------------------------------
# Gate straps
# ----------------------------------------------------------------------------
# M1 gates: metal3 above row A. XM3 gates: metal3 below row A, out to Rs.
set gate_lo  [expr {$row_a + 1.765}]
set gate_hi  [expr {$row_a + 2.02}]
set first [lindex $centres 0]
set last  [lindex $centres end]
set first_gate [expr {$first - 6.375}]
rect m3 $first_gate $gate_lo [expr {$last + 6.375}] $gate_hi
foreach centre $centres kind {main replica main replica main} {
    if {$kind eq "main"} {
        rect via2 [expr {$centre - 6.2}] [expr {$row_a + 1.775}] [expr {$centre + 6.2}] [expr {$row_a + 1.975}]
    } else {
        rect m2   [expr {$centre - 0.4}] [expr {$row_a - 1.975}] [expr {$centre + 0.4}] [expr {$row_a - 1.775}]
        rect via2 [expr {$centre - 0.2}] [expr {$row_a - 1.975}] [expr {$centre + 0.2}] [expr {$row_a - 1.775}]
    }
}
set shift_x -2.0
rect m3 [expr {$shift_x - 0.43}] [expr {$row_a - 2.02}] $replica_end [expr {$row_a - 1.765}]
rect via3 [expr {$rail_replica + 0.1}] [expr {$row_a - 2.0}] [expr {$rail_replica + $rail - 0.1}] [expr {$row_a - 1.785}]

# M2 and XM5 gates: one continuous bar on ibias, out to Rs and to Cdec
rect m1 [expr {$x0 + 0.15}] [expr {$row_b + 1.77}] [expr {$x1 - 0.15}] [expr {$row_b + 1.98}]
rect m2 [expr {$shift_x - 0.43}] [expr {$row_b + 1.775}] 56.9 [expr {$row_b + 1.975}]

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
foreach y [list [expr {$row_a - 3.2}] [expr {$row_b + 2.6}]] {
    rect psd  [expr {$x0 - 0.5}] $y [expr {$x1 + 0.5}] [expr {$y + 0.6}]
    rect psc  [expr {$x0 - 0.3}] [expr {$y + 0.12}] [expr {$x1 + 0.3}] [expr {$y + 0.48}]
    rect m1   $rail_vss [expr {$y + 0.05}] [expr {$x1 + 0.5}] [expr {$y + 0.55}]
    stack [rail_mid $rail_vss] [expr {$y + 0.3}] 0.4 1 4
}

# ----------------------------------------------------------------------------
# Gate filter and pre-charge switch
# ----------------------------------------------------------------------------
# R1 lies on its side under row A, XM4 under its gate end.
set gate_res_y 0.5
set gate_res_x [expr {$x0 + 1.46 + $term_mid(gate)}]
set gate_left  [expr {$gate_res_x - $term_mid(gate)}]
set gate_right [expr {$gate_res_x + $term_mid(gate)}]
place lna_core_res_gate $gate_res_x $gate_res_y 90
stack $gate_left  $gate_res_y 0.2 2 4
stack $gate_right $gate_res_y 0.2 2 4
rect m4 $rail_replica [expr {$gate_res_y - 0.3}] [expr {$gate_left + 0.3}] [expr {$gate_res_y + 0.3}]

set gate_rail [expr {$gate_right - $rail / 2.0}]
set switch_x  [expr {$gate_right - 2.5}]
set switch_y  -3.0
place lna_core_switch $switch_x $switch_y
set switch_drain  [expr {$switch_x - $pitch / 2.0}]
set switch_source [expr {$switch_x + $pitch / 2.0}]
foreach column [list $switch_drain $switch_source] {
    rect m1   [expr {$column - 0.15}] [expr {$switch_y - 0.55}] [expr {$column + 0.15}] [expr {$switch_y + 0.0}]
    rect via1 [expr {$column - 0.1}]  [expr {$switch_y - 0.44}] [expr {$column + 0.1}]  [expr {$switch_y - 0.16}]
    rect m2   [expr {$column - 0.14}] [expr {$switch_y - 0.55}] [expr {$column + 0.14}] [expr {$switch_y - 0.02}]
}
rect via2 [expr {$switch_drain - 0.1}]  [expr {$switch_y - 0.44}] [expr {$switch_drain + 0.1}]  [expr {$switch_y - 0.16}]
rect via2 [expr {$switch_source - 0.1}] [expr {$switch_y - 0.44}] [expr {$switch_source + 0.1}] [expr {$switch_y - 0.16}]
rect m3 $rail_replica [expr {$switch_y - 0.5}] [expr {$switch_drain + 0.1}] [expr {$switch_y - 0.1}]
rect m3 [expr {$switch_source - 0.1}] [expr {$switch_y - 0.5}] [expr {$gate_rail + $rail}] [expr {$switch_y - 0.1}]
rect via3 [expr {$rail_replica + 0.1}] [expr {$switch_y - 0.4}] [expr {$rail_replica + $rail - 0.1}] [expr {$switch_y - 0.2}]
rect via3 [expr {$gate_rail + 0.1}] [expr {$switch_y - 0.4}] [expr {$gate_rail + $rail - 0.1}] [expr {$switch_y - 0.2}]
set pchg_y [expr {$switch_y + $switch_top - 0.1}]
rect m2 [expr {$switch_x - 2.0}] [expr {$pchg_y - 0.1}] [expr {$switch_x + 0.1}] [expr {$pchg_y + 0.1}]

# replica rail, from the switch to the filter capacitor
rect m4 $rail_replica [expr {$switch_y - 0.5}] [expr {$rail_replica + $rail}] 14.6

# gate rail, from the switch and R1 through row A to the M1 gate strap.
# It stops there, because its crossing of the drain strap coupled drain to
# gate. Cin is fed from the left end of the gate strap instead.
rect m4 $gate_rail [expr {$switch_y - 0.8}] [expr {$gate_rail + $rail}] $gate_hi

# ----------------------------------------------------------------------------
# DC straps
# ----------------------------------------------------------------------------
# The source and drain bands carry the whole 4.38 mA of the hottest corner,
# against 2 mA/um for Metal2 to Metal5 and 0.4 mA a Via1 to Via4 cut. Each
# band gets Metal4 and Metal5 on top of its Metal3, joined by via fields
# along its length. The source adds a TopMetal1 strap, which holds its pin.
# The drain has TopMetal1 only at its landing, because a full-length strap
# coupled 1.6 fF to the gate and 1.5 fF to gin, and cost 0.2 dB of S21. Its
# Metal4 is widened over the ibias bar instead.
set strap_tm1 1.8
set drain_top [expr {$row_b + 2.0}]

proc band_mid {row name} {
    global band
    lassign $band($name) low high
    return [expr {$row + ($low + $high) / 2.0}]
}

# Metal4 stays 0.3 um clear of the gate rail where it crosses the row,
# and may reach past the band on one side, to far.
proc band_strap {row name x1 x2 far rail_gap} {
    global band gate_rail rail
    lassign $band($name) low high
    set bottom [expr {$row + $low}]
    set top    [expr {$row + $high}]
    set spans [list $x1 $x2]
    if {$rail_gap} {
        set spans [list $x1 [expr {$gate_rail - 0.3}] [expr {$gate_rail + $rail + 0.3}] $x2]
    }
    foreach {left right} $spans {
        rect m4   $left $bottom $right $top
        rect m4   $left $far $right $top
        rect via3 [expr {$left + 0.06}] [expr {$bottom + 0.06}] [expr {$right - 0.06}] [expr {$top - 0.06}]
        rect via4 [expr {$left + 0.06}] [expr {$bottom + 0.06}] [expr {$right - 0.06}] [expr {$top - 0.06}]
    }
    rect m5 $x1 $bottom $x2 $top
}

proc top_strap {row name x1 x2} {
    global strap_tm1
    set middle [band_mid $row $name]
    rect via5 [expr {$x1 + 0.5}] [expr {$middle - 0.31}] [expr {$x2 - 0.5}] [expr {$middle + 0.31}]
    rect m6 $x1 [expr {$middle - $strap_tm1 / 2.0}] $x2 [expr {$middle + $strap_tm1 / 2.0}]
}

band_strap $row_a lower $x0 54.0 [expr {$row_a - 1.52}] 1
top_strap  $row_a lower $x0 54.0
band_strap $row_b upper $x0 53.5 $drain_top 0

# drain landing for the coil, 10 um of TopMetal1 on ten TopVia1 cuts
set landing_x 43.5
rect m5 $landing_x [expr {$row_b + 0.72}] 53.5 $drain_top
top_strap $row_b upper $landing_x 53.5

# Metal5 shield on vss between the drain strap and the Cin bottom plate,
# tied down to the substrate tie row. Without it the strap added 0.8 fF
# from drain to gate.
rect m5 5.9 13.1 53.4 13.7
foreach x {10.0 25.0 40.0} { stack $x 13.5 0.2 1 5 }

# casc: Metal4 risers from M1's drain band to M2's source band, three on
# each block, so that neither band carries more than a sixth of a block.
# The one that would land on the gate feed is left out.
set riser_half 0.305
proc riser_via {row name x} {
    global band riser_half
    lassign $band($name) low high
    rect via3 [expr {$x - $riser_half}] [expr {$row + $low + 0.06}] \
        [expr {$x + $riser_half}] [expr {$row + $high - 0.06}]
}
set feed_left [expr {$gate_rail - 2.5}]
foreach centre $centres kind {main replica main replica main} {
    if {$kind ne "main"} { continue }
    foreach offset {-4.25 0 4.25} {
        set x [expr {$centre + $offset}]
        if {$x + $riser_half + 0.06 > $feed_left - 0.3} { continue }
        rect m4 [expr {$x - $riser_half - 0.06}] [expr {$row_a + 0.72}] \
            [expr {$x + $riser_half + 0.06}] [expr {$row_b - 0.72}]
        riser_via $row_a upper $x
        riser_via $row_b lower $x
    }
}

# gate rail onto the M1 gate strap, a Metal4 tab with one via3 row
rect m4 $feed_left $gate_lo [expr {$last + 6.3}] $gate_hi
rect via3 [expr {$feed_left + 0.06}] [expr {$gate_lo + 0.02}] [expr {$last + 6.24}] [expr {$gate_hi - 0.02}]

# ----------------------------------------------------------------------------
# Level shift Rs
# ----------------------------------------------------------------------------
# Its bottom end lines up with the XM3 gate strap, and a Metal2 strap takes
# its top end up to the ibias bar, whatever its length.
set shift_y [expr {$row_a - 1.8925 + $term_mid(shift)}]
place lna_core_res_shift $shift_x $shift_y
rect via2 [expr {$shift_x - 0.1}] [expr {$shift_y - $term_mid(shift) - 0.12}] \
    [expr {$shift_x + 0.1}] [expr {$shift_y - $term_mid(shift) + 0.12}]
rect m2 [expr {$shift_x - 0.2}] [expr {$shift_y + $term_mid(shift) - 0.185}] \
    [expr {$shift_x + 0.2}] [expr {$row_b + 1.975}]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
set cap_y 16.0
set input_x  [expr {0.6 + $plate(input)}]
set input_y  [expr {$cap_y + $plate(input)}]
set bypass_x [expr {$input_x + $plate(input) + 2.6 + $plate(bypass)}]
set bypass_y [expr {$cap_y + $plate(bypass)}]
set filter_x [expr {-0.6 - $plate(filter)}]
set filter_y [expr {$cap_y + $plate(filter)}]
place lna_core_cap_input  $input_x  $input_y
place lna_core_cap_bypass $bypass_x $bypass_y
place lna_core_cap_filter $filter_x $filter_y

# Cin bottom plate (gate) from the left end of the M1 gate strap, through
# six via3 and six via4 cuts and a Metal5 riser clear of the drain strap
set feed_x 5.1
rect m3 $feed_x $gate_lo $first_gate $gate_hi
rect m4 $feed_x $gate_lo 7.6 $gate_hi
rect via3 [expr {$feed_x + 0.06}] [expr {$gate_lo + 0.02}] 7.54 [expr {$gate_hi - 0.02}]
rect via4 [expr {$feed_x + 0.06}] [expr {$gate_lo + 0.02}] 7.54 [expr {$gate_hi - 0.02}]
rect m5 4.9 [expr {$gate_lo - 0.2}] 7.6 [expr {$gate_hi + 0.2}]
rect m5 4.9 [expr {$gate_lo - 0.2}] 5.6 [expr {$cap_y + 0.2}]

# Cf top plate (replica) and bottom plate (vss)
stack [rail_mid $rail_replica] 14.0 0.62 4 6
rect m6 -3.04 13.2 [expr {[rail_mid $rail_replica] + 0.9}] 14.84
rect m6 -3.04 13.2 [expr {-0.6 - $plate(filter) + $top(filter) + 0.2}] [expr {$cap_y + 2.0}]
rect m4 -6.0 14.6 [expr {$rail_vss + $rail}] 15.4
rect m5 -6.0 14.6 -5.0 [expr {$cap_y + 0.2}]
rect via4 -5.9 14.7 -5.1 15.3

# Cdec top plate (ibias) from the bar
set ibias_x 56.45
stack $ibias_x [expr {$row_b + 1.875}] 0.2 2 4
rect m4 [expr {$ibias_x - 0.45}] [expr {$row_b + 1.7}] [expr {$ibias_x + 0.45}] 15.6
stack $ibias_x 14.8 0.62 4 6
rect m6 [expr {$ibias_x - 0.95}] 14.0 [expr {$ibias_x + 0.95}] [expr {$cap_y + 4.0}]

# ----------------------------------------------------------------------------
# Output side
# ----------------------------------------------------------------------------
# Cex sits under the source strap, Cm, XRd and XRo to its right.
set extra_x 55.5
set extra_y -3.0
place lna_core_cap_extra $extra_x $extra_y
rect m4 53.2 0.5 54.0 [expr {$row_a - 0.72}]
rect m5 53.2 0.4 54.0 [expr {$extra_y + $plate(extra) + 1.5}]
rect via4 53.3 [expr {$extra_y + $plate(extra) + 0.7}] 53.9 [expr {$extra_y + $plate(extra) + 1.3}]

# Cex top plate (gate) from the gate rail
rect m4 $gate_rail [expr {$extra_y - 0.8}] 50.1 [expr {$extra_y + 0.8}]
stack 49.3 $extra_y 0.62 4 6
rect m6 48.4 [expr {$extra_y - 0.82}] [expr {$extra_x - $top(extra) + 0.8}] [expr {$extra_y + 0.82}]

# drain bus on metal3
set bus_lo 13.8
set bus_hi 14.8
rect m3 52.7 [expr {$row_b + 0.72}] 53.5 $bus_hi
set match_x 72.0
set match_y [expr {$bus_lo - 0.55 - $plate(match)}]
place lna_core_cap_match $match_x $match_y
set load_x 96.5
set load_y [expr {$bus_lo - 1.2 - $term_mid(load)}]
place lna_core_res_load $load_x $load_y
rect m3 52.7 $bus_lo [expr {$load_x + 0.4}] $bus_hi

# Cm top plate (drain)
stack $match_x 14.3 0.62 3 6
rect m6 [expr {$match_x - 0.82}] [expr {$match_y + $top(match) - 0.5}] [expr {$match_x + 0.82}] 15.1

# XRd: drain above, vdd below
rect m3 [expr {$load_x - 0.4}] [expr {$load_y + $term_mid(load) - 0.2}] [expr {$load_x + 0.4}] $bus_hi
rect via2 [expr {$load_x - 0.1}] [expr {$load_y + $term_mid(load) - 0.1}] \
    [expr {$load_x + 0.1}] [expr {$load_y + $term_mid(load) + 0.1}]

# Cm bottom plate (lna_out) to XRo
set shunt_x 90.0
set shunt_y 9.0
place lna_core_res_shunt $shunt_x $shunt_y
set out_y [expr {$shunt_y - $term_mid(shunt)}]
rect m5 [expr {$match_x + $plate(match) - 0.2}] [expr {$out_y - 0.45}] \
    [expr {$match_x + $plate(match) + 1.6}] [expr {$out_y + 0.45}]
rect via4 [expr {$match_x + $plate(match) + 0.7}] [expr {$out_y - 0.3}] \
    [expr {$match_x + $plate(match) + 1.4}] [expr {$out_y + 0.3}]
rect m4 [expr {$match_x + $plate(match) + 0.1}] [expr {$out_y - 0.4}] [expr {$shunt_x + 0.4}] [expr {$out_y + 0.4}]
stack $shunt_x $out_y 0.2 2 4

# XRo far end and Cdec bottom plate (vss) on the right rail
set right_rail 92.6
set vss_top [expr {$shunt_y + $term_mid(shunt)}]
stack $shunt_x $vss_top 0.2 2 3
rect m3 $shunt_x [expr {$vss_top - 0.25}] [expr {$right_rail + $rail}] [expr {$vss_top + 0.25}]
rect via3 [expr {$right_rail + 0.1}] [expr {$vss_top - 0.15}] [expr {$right_rail + $rail - 0.1}] [expr {$vss_top + 0.15}]
rect m4 $right_rail -7.4 [expr {$right_rail + $rail}] 15.8
rect m5 $right_rail 15.0 [expr {$right_rail + $rail}] [expr {$cap_y + 0.2}]
rect via4 [expr {$right_rail + 0.1}] 15.1 [expr {$right_rail + $rail - 0.1}] 15.7

# vss bus under the cell joins the two rails
rect m4 $rail_vss -7.4 [expr {$right_rail + $rail}] -6.6
rect m4 $rail_vss -7.4 [expr {$rail_vss + $rail}] 15.4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin gin     m6 $input_x $input_y 1
pin src     m6 52.0 [band_mid $row_a lower] 2
pin drain   m6 52.0 [band_mid $row_b upper] 3
pin lna_out m4 86.0 $out_y 4
pin ibias   m2 -1.0 [expr {$row_b + 1.875}] 5
pin pchg    m2 [expr {$switch_x - 1.8}] $pchg_y 6
pin vdd     m2 $load_x [expr {$load_y - $term_mid(load)}] 7
pin vss     m4 40.0 -7.0 8

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write lna_core.gds
quit -noprompt
