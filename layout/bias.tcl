drc off
locking disable
snap internal

source layout/draw.tcl

set out [file normalize build/layout]
file mkdir $out/devices

proc label_at {net layer x y} {
    box $x $y $x $y
    label $net c $layer
}

# each device of the schematic netlist by name, its parameters in um
proc sizes {part} {
    set file [open build/cells/$part.spice]
    set found {}
    foreach line [split [read $file] \n] {
        if {[string match .ends* $line]} break
        if {![regexp {^X(\S+) } $line -> name]} continue
        foreach {- key value} [regexp -all -inline {(\w+)=([0-9.]+)u?} $line] {
            dict set found $name $key $value
        }
    }
    close $file
    return $found
}

proc centres {rects} {
    lsort -real -index 0 [lmap r $rects {
        lassign $r a b c d
        list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]
    }]
}

# a generated device: its cell's geometry, kept aside until put places it
proc generate {name generator args} {
    global defs
    load bias
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set defs($name) [instance list celldef $name]
    set geometry [shapes $defs($name)]
    load bias
    select cell $name
    delete
    return $geometry
}

proc put {name x y} {
    global defs
    box 0 0 0 0
    select cell [getcell $defs($name) child 0 0 parent $x $y]
    identify $name
}

load bias -silent
set bias [sizes bias]

# capacitor, its Metal5 plate from the origin; the generator stops at 30 um, while the kit's
# MIM.g allows 5625 um2 per device
set c [dict get $bias C1]
set cap [generate C1 cap_cmim w [dict get $c w] l [dict get $c l] wmax [dict get $c w] lmax [dict get $c l]]
lassign [span [dict get $cap metal5]] left bottom right top
set plate [expr {$right - $left}]
put C1 [expr {-$left}] [expr {-$bottom}]

# the devices under the plate's lower right corner, which is VSS; the resistor's guard ring is
# its body, tied to VSS
set r [dict get $bias R1]
set res [generate R1 rppd w [dict get $r w] l [dict get $r l] bar 0]
lassign [span [dict get $res pwell]] - well_bottom well_right
lassign [span [dict get $res psubdiff]] ring_left ring_bottom
set rx [expr {$plate - 0.6 - $well_right}]
set ry [expr {0.6 - $well_bottom}]
put R1 $rx $ry
lassign [centres [lsort -real -index 1 [dict get $res polycont]]] low high
set upper [list [expr {$rx + [lindex $high 0]}] [expr {$ry + [lindex $high 1]}]]
set lower [list [expr {$rx + [lindex $low 0]}] [expr {$ry + [lindex $low 1]}]]

# diode left of the ring, its N+ clear of the ring's well, its gate contact level with the
# resistor's upper one
set m [dict get $bias M1]
set mos [generate M1 sg13_lv_nmos w [dict get $m w] l [dict get $m l] nf [dict get $m ng] \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [span [dict get $mos ndiff]] - - diff_right
lassign [lindex [centres [dict get $mos polycont]] 0] gate_x gate_y
set mx [expr {$rx + $ring_left - 0.8 - $diff_right}]
set my [expr {[lindex $upper 1] - $gate_y}]
put M1 $mx $my
lassign [lmap s [centres [dict get $mos ndiffc]] {list [expr {$mx + [lindex $s 0]}] [expr {$my + [lindex $s 1]}]}] drain source
set gx [expr {$mx + $gate_x}]
set gy [lindex $upper 1]

# drain to gate
lassign $drain dx dy
vwire m1 $dx $dy [expr {$gy + 0.13}] 0.3
hwire m1 $gy [expr {$dx - 0.15}] [expr {$gx + 0.15}] 0.26

# substrate tie under the diode, joined to the ring's lower left corner and to the source
set ty [expr {$ry + $ring_bottom + 0.15}]
set tx1 [expr {$mx - $diff_right}]
set tx2 [expr {$rx + $ring_left + 0.3}]
rect psd $tx1 [expr {$ty - 0.15}] $tx2 [expr {$ty + 0.15}]
rect psc [expr {$tx1 + 0.1}] [expr {$ty - 0.08}] [expr {$rx + $ring_left - 0.15}] [expr {$ty + 0.08}]
hwire m1 $ty $tx1 [expr {$tx2 - 0.07}] 0.3
lassign $source sx sy
vwire m1 $sx $ty $sy 0.3

# VSS up to the plate
stack $mx $ty 1 5
label_at VSS m5 [expr {$mx + 0.27}] $ty

# IBIAS and VBN out past the plate, VBN up to the top plate on TopMetal1; labels sit beside
# the cuts, on the pads' own metal
set x [expr {$plate + 0.6 + 0.31}]
via via1 $gx $gy
hwire m2 $gy [expr {$gx - 0.15}] [expr {$x + 0.15}]
stack $x $gy 2 4
label_at IBIAS m4 $x [expr {$gy + 0.27}]
lassign $lower lx ly
hwire m2 $ly [expr {$lx - 0.15}] [expr {$x + 0.15}]
stack $x $ly 2 4
via via4 $x $ly
rect m5 [expr {$x - 0.31}] [expr {$ly - 0.31}] [expr {$x + 0.31}] [expr {$ly + 0.31}]
rect via5 [expr {$x - 0.31}] [expr {$ly - 0.31}] [expr {$x + 0.31}] [expr {$ly + 0.31}]
rect m6 [expr {$plate - 3.0}] [expr {$ly - 0.82}] [expr {$x + 0.63}] [expr {$ly + 0.82}]
label_at VBN m4 $x [expr {$ly + 0.27}]

select top cell
expand
gds write $out/bias.gds
lassign [box values] x1 y1 x2 y2
puts "bias: [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"
quit -noprompt
