proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# a cut alone: the wires through it carry its enclosure
proc via {cut x y} {
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# pads of stacked cuts run along the lanes, long enough for the 0.144 um2 minimum area of M3 to M5
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via via$n $x $y
        if {$n + 1 < 5} {
            vwire m[expr {$n + 1}] $x [expr {$y - 0.37}] [expr {$y + 0.37}]
        } else {
            hwire m5 $y [expr {$x - 0.37}] [expr {$x + 0.37}]
        }
    }
}

proc span {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# a device's geometry, read back from its generated cell; Magic saves a cell without
# magscale in 10 nm units and one with magscale 1 2 in 5 nm units
proc shapes {def} {
    global out
    load $def
    cellname filepath $def $out/devices
    save
    set text [read [set file [open $out/devices/$def.mag]]]
    close $file
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set unit [expr {0.01 * $a / $b}] }
    set found {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $unit}}]
        }
    }
    return $found
}

# an M2 bridge from x to a lane at lx, long enough for M2's minimum area, and up to M4 on the lane
proc bridge {x lx y} {
    set x1 [expr {min($x, $lx) - 0.15}]
    set x2 [expr {max($x, $lx) + 0.15}]
    set short [expr {max(0, 0.74 - ($x2 - $x1)) / 2}]
    hwire m2 $y [expr {$x1 - $short}] [expr {$x2 + $short}]
    stack $lx $y 2 4
}
