# ----------------------------------------------------------------------------
# draw.tcl   Drawing helpers shared by the core layout scripts
# ----------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc device {name generator parameters} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

# Extent of one layer in a device cell, as {x1 y1 x2 y2}.
proc extent {name layer} {
    load $name -silent
    box values -200um -200um 200um 200um
    select area $layer
    set bounds [select bbox]
    select clear
    return $bounds
}

proc place {name x y {orientation 0}} {
    getcell $name $orientation child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make $index
    select clear
}
