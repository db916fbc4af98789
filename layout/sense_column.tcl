drc off
locking disable
snap internal

source layout/draw.tcl

set out [file normalize build/layout]
file mkdir $out/devices $out/part

set width 8.0
set railstubs {}
set rails {}
set cuts1 {}
set spans {}
set pitch 0.42

# the column's M4 lanes: bitlines, switching and bias lines
array set lane {VPRE 0.95 BL 1.4 PRE_N 3.9 VBN 4.8 BLB 6.6 PAE 7.05}

# A device of nf fingers with its gate contacts on one side (up or down), its left diffusion
# edge at x (or the middle of its gates at x = cX) and its channel's edge on that side at y.
# Strips alternate drain and source from the left; nets names them in that order, then the
# gate, or each finger's gate. Contacts cover the given percentage of each strip.
proc device {name model w l nf x y side nets gate {cover 100}} {
    global cell terminals centre
    set kind [expr {[string match *pmos $model] ? "p" : "n"}]
    load $cell
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name w $w l $l nf $nf \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}] viasrc 0 viadrn 0 viagate 0 diffcov $cover
    set def [instance list celldef $name]
    set geometry [shapes $def]
    load $cell
    select cell $name
    delete
    lassign [span [dict get $geometry ${kind}diff]] left
    lassign [span [dict get $geometry ${kind}mos]] - bottom - top
    set edge [expr {$side eq "up" ? $top : $bottom}]
    set middle [expr {[::tcl::mathop::+ {*}[lmap r [dict get $geometry polycont] {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]] / $nf}]
    set dx [expr {[string match c* $x] ? [string range $x 1 end] - $middle : $x - $left}]
    set dy [expr {$y - $edge}]
    set centre($name) [expr {$middle + $dx}]
    set terminals($name) {}
    select cell [getcell $def child 0 0 parent $dx $dy]
    identify $name
    set away [expr {$side eq "up" ? -1 : 1}]
    set strips [lsort -real -index 0 [lmap r [dict get $geometry ${kind}diffc] {
        lassign $r a b c d
        list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]
    }]]
    foreach strip $strips net $nets {
        lappend terminals($name) [list $net {*}$strip $away s]
        lassign $strip sx sy
        vwire m1 $sx $sy [expr {$sy + $away * 0.3}] 0.26
    }
    set gates [lsort -real -index 0 [lmap r [dict get $geometry polycont] {
        lassign $r a b c d
        list [expr {($a + $c) / 2 + $dx}] [expr {($b + $d) / 2 + $dy}]
    }]]
    foreach g $gates net [lrange [lrepeat $nf {*}$gate] 0 [expr {$nf - 1}]] {
        lappend terminals($name) [list $net {*}$g [expr {-$away}] g]
    }
    lassign [span [dict get $geometry ${kind}diff]] - - right
    return [expr {$right + $dx}]
}

# An M2 track at y joining every terminal of net on the devices listed that faces it (only
# gates g or strips s, if kinds says so), each by an M1 stub, and dropping a via to M3 at each
# x of links.
proc track {net y devices {links {}} {kinds gs}} {
    global terminals rails cuts1
    set xs {}
    foreach name $devices {
        foreach t $terminals($name) {
            lassign $t n x yc dir kind
            if {$n ne $net || ($y - $yc) * $dir <= 0 || [string first $kind $kinds] < 0} continue
            vwire m1 $x $yc [expr {$y + $dir * 0.15}] 0.26
            lappend xs $x
            # a rail's M1 joins stubs that come from both sides, so their cuts need not be apart
            set near [expr {[dict exists $rails $y] ? 0.42 : 0.3}]
            if {[dict exists $cuts1 $y] && [llength [lmap v [dict get $cuts1 $y] {expr {abs($v - $x) < $near ? 1 : [continue]}}]]} continue
            dict lappend cuts1 $y $x
            via via1 $x $y
        }
    }
    if {![llength $xs]} { error "track $net at $y reaches nothing" }
    set x1 [expr {[tcl::mathfunc::min {*}$xs {*}$links] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs {*}$links] + 0.15}]
    set short [expr {max(0, 0.74 - ($x2 - $x1)) / 2}]
    hwire m2 $y [expr {$x1 - $short}] [expr {$x2 + $short}]
    foreach x $links { via via2 $x $y }
    return $xs
}

proc ties {y x1 x2 taken} {
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.6}]} {
        if {[llength [lmap t $taken {expr {abs($t - $x) < 0.45 ? 1 : [continue]}}]]} continue
        via via1 $x $y
    }
}

# substrate tie under a VSS rail, n-well tie under any other
proc rail {net y x1 x2} {
    global railstubs rails spans
    dict lappend railstubs $y
    dict set rails $y $net
    dict set spans $y [list $x1 $x2]
    if {$net eq "VSS"} {
        rect psd [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
        rect psc [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]
    } else {
        rect nwell $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
        rect nsd [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
        rect nsc [expr {$x1 + 0.4}] [expr {$y - 0.08}] [expr {$x2 - 0.4}] [expr {$y + 0.08}]
    }
    hwire m1 $y $x1 $x2 0.36
    hwire m2 $y $x1 $x2 0.36
}

# A band of two rows between two rails. The lower row's gates face up and the upper row's
# down, into the channel between them; drains and sources face the rails, through the channels
# low and up. Slots are counted upwards in each channel.
proc band {name y0 lower upper low gate up wlow wup {net0 ""} {net1 ""}} {
    global bands width pitch railstubs
    dict set bands $name rail0 $y0
    for {set k 0} {$k < $low} {incr k} { dict set bands $name low,$k [expr {$y0 + 0.6 + $k * $pitch}] }
    set y [expr {$y0 + 0.6 + ($low - 1) * $pitch + 0.65 + $wlow}]
    dict set bands $name lower $y
    for {set k 0} {$k < $gate} {incr k} { dict set bands $name gate,$k [expr {$y + 0.75 + $k * $pitch}] }
    set y [expr {$y + 0.75 + ($gate - 1) * $pitch + 0.75}]
    dict set bands $name upper $y
    dict set bands $name upper,top [expr {$y + $wup}]
    set y [expr {$y + $wup + 0.65}]
    for {set k 0} {$k < $up} {incr k} { dict set bands $name up,$k [expr {$y + $k * $pitch}] }
    set y1 [expr {$y + ($up - 1) * $pitch + 0.6}]
    dict set bands $name rail1 $y1
    dict set bands $name lower,x 0.4
    dict set bands $name upper,x 0.4
    dict set bands $name lower,devices {}
    dict set bands $name upper,devices {}
    if {$lower eq "p"} {
        rect nwell 0 $y0 $width [expr {[dict get $bands $name lower] + 0.6}]
    }
    if {$upper eq "p"} {
        rect nwell 0 [expr {[dict get $bands $name upper] - 0.6}] $width $y1
    }
    if {$net0 eq ""} { set net0 [expr {$lower eq "p" ? "VDD" : "VSS"}] }
    if {$net1 eq ""} { set net1 [expr {$upper eq "p" ? "VDD" : "VSS"}] }
    rail $net0 $y0 0 $width
    rail $net1 $y1 0 $width
    return $y1
}

# a device under or over another, their gates lined up
proc twin {name row device model w l nf nets gate other {side ""}} {
    global bands centre
    if {$side eq ""} { set side [expr {$row eq "lower" ? "up" : "down"}] }
    set y [dict get $bands $name [expr {$row eq "upper" && $side eq "up" ? "upper,top" : $row}]]
    device $device $model $w $l $nf c$centre($other) $y $side $nets $gate
    dict set bands $name $row,devices [linsert [dict get $bands $name $row,devices] end $device]
}

# Devices of a row go left to right; the upper row's may face up too, their channel's top
# then on the row's widest.
proc place {name row device model w l nf nets gate {gap 0.3} {side ""}} {
    global bands
    if {$side eq ""} { set side [expr {$row eq "lower" ? "up" : "down"}] }
    set x [dict get $bands $name $row,x]
    set y [dict get $bands $name [expr {$row eq "upper" && $side eq "up" ? "upper,top" : $row}]]
    set right [device $device $model $w $l $nf $x $y $side $nets $gate]
    dict set bands $name $row,x [expr {$right + $gap}]
    dict set bands $name $row,devices [linsert [dict get $bands $name $row,devices] end $device]
}

# A net of a band: a track in each slot named (low,K gate,K up,K rail0 rail1, with :g or :s
# to take only gates or strips) and, where there are several, an M3 link at x through them.
proc wire {name net x args} {
    global bands railstubs
    set ys {}
    foreach slot $args {
        lassign [split $slot :] slot kinds
        if {$kinds eq ""} { set kinds gs }
        set y [dict get $bands $name $slot]
        switch -glob $slot {
            low* - rail0 { set devices [dict get $bands $name lower,devices] }
            up* - rail1 { set devices [dict get $bands $name upper,devices] }
            default { set devices [concat [dict get $bands $name lower,devices] [dict get $bands $name upper,devices]] }
        }
        set xs [track $net $y $devices [expr {$x eq "" ? {} : $x}] $kinds]
        if {[string match rail* $slot]} { dict lappend railstubs $y {*}$xs }
        lappend ys $y
    }
    if {$x ne "" && [llength $ys] > 1} {
        link $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

proc link {x y1 y2} {
    vwire m3 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# a net brought up from an M3 link to the layer that the column wires it on
proc pin {net layer x y} {
    global cell pins
    stack $x $y 2 [string index $layer 1]
    dict set pins $cell $net [list $layer $x $y]
}

# a part's rail cuts, clear of the stubs' own, and its supply lanes from y1 to y2 tied to every
# VDD and VSS rail
proc finish {y1 y2} {
    global railstubs rails width cuts1 spans
    dict for {y xs} $railstubs { ties $y {*}[dict get $spans $y] $xs }
    vwire m4 0.4 $y1 $y2 0.4
    vwire m4 [expr {$width - 0.4}] $y1 $y2 0.4
    dict for {y net} $rails {
        if {$net in {VSS VDD}} { stack [expr {$net eq "VSS" ? 0.4 : $width - 0.4}] $y 2 4 }
    }
    set railstubs {}
    set rails {}
    set cuts1 {}
    set spans {}
}

# a wire through points, each leg straight across or along
proc route {layer points {w 0.2}} {
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        lassign [lrange $points $k [expr {$k + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {min($y1, $y2) - $w / 2}] \
            [expr {max($x1, $x2) + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
    }
}

# an n-well tie beside a row, brought to an M2 track at y
proc welltie {x1 y1 x2 y2 y} {
    set x [expr {($x1 + $x2) / 2}]
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x - 0.08}] [expr {$y1 + 0.1}] [expr {$x + 0.08}] [expr {$y2 - 0.1}]
    vwire m1 $x [expr {$y1 + 0.05}] [expr {max($y2 - 0.05, $y + 0.15)}] 0.3
    via via1 $x $y
}

# a schematic device's total width over its fingers, its length and its fingers; fingers drawn
# together must agree
proc fingers {part args} {
    lassign [dict get $part [lindex $args 0]] w l nf
    foreach name $args {
        lassign [dict get $part $name] w2 l2 nf2
        if {double($w2) / $nf2 != double($w) / $nf || $l2 != $l} { error "$args differ in size and cannot share a diffusion" }
    }
    return [list [expr {double($w) / $nf}] $l]
}

# each MOS of a part's schematic netlist by name: its total width, length and fingers
proc sizes {part} {
    set file [open build/cells/$part.spice]
    set found {}
    foreach line [split [read $file] \n] {
        if {[string match .ends* $line]} break
        if {[regexp {^X(M\S+) .* sg13_lv_[np]mos w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)} $line -> name w l ng]} {
            dict set found $name [list $w $l $ng]
        }
    }
    close $file
    return $found
}

# the dummy fingers at a device's ends, each gate tied to its outer strip on first metal, so that
# no gate track runs beside the device's own
proc tie {name} {
    global terminals
    set strips [lsearch -all -inline -index 4 $terminals($name) s]
    set gates [lsearch -all -inline -index 4 $terminals($name) g]
    foreach gate [list [lindex $gates 0] [lindex $gates end]] strip [list [lindex $strips 0] [lindex $strips end]] {
        lassign $gate gnet gx gy
        lassign $strip snet sx sy
        if {$gnet ne $snet} { error "$name: dummy gate $gnet is not on its strip $snet" }
        set inner [expr {$gx > $sx ? 0.08 : -0.08}]
        set outer [expr {$gx > $sx ? -0.15 : 0.15}]
        rect m1 [expr {$sx + $outer}] [expr {$gy - 0.13}] [expr {$gx + $inner}] [expr {$gy + 0.13}]
        vwire m1 $sx $sy $gy 0.3
    }
    set dummies [list [lindex $gates 0] [lindex $gates end]]
    set terminals($name) [lmap t $terminals($name) {expr {$t in $dummies ? [continue] : $t}}]
}

# the strips of n fingers that alternate between two nets
proc alternate {a b n} {
    set strips {}
    for {set k 0} {$k <= $n} {incr k} { lappend strips [expr {$k % 2 ? $b : $a}] }
    return $strips
}

# A row of trim slices from the VSS end at y to the G end dir away. A slice is one strip of its
# bit's whole width under four VBN bars of the tail's length, one device a step of its stack, then
# necks to 0.15 um under a fifth bar, PAE, which makes its switch. A unit strip stops after the
# fourth bar, its switch being drawn elsewhere. The dummy strips at the ends lie under one sheet of
# poly across the bars and their gaps, one device each, tied to VBN at both ends so that sign-off
# drops them as shorted; tied to VSS they would count as a device. Strips are {net x w} from their
# left edge, the unit's net prefixed by unit:. The bars' contacts line up at x = gate; VBN is
# brought to x = bias and PAE to x = enable.
set slice_length 10.69

proc slices {name y dir strips gate bias enable} {
    global terminals slice_length
    set terminals($name) {}
    set dummies {}
    set bars {}
    for {set k 0} {$k < 4} {incr k} { lappend bars [expr {0.37 + $k * 2.44}] }
    set left 1e9
    set right -1e9
    foreach strip $strips {
        lassign $strip net x w
        set left [expr {min($left, $x)}]
        set right [expr {max($right, $x + $w)}]
        set xc [expr {$x + $w / 2}]
        set half [expr {max($w, 0.3) / 2}]
        set cut [expr {max($w, 0.3) / 2 - 0.07}]
        if {$net eq "dummy"} {
            rect ndiff $x [along $y $dir 0] [expr {$x + $w}] [along $y $dir 10.06]
            vwire m1 $xc [along $y $dir 0.02] [along $y $dir 10.04] 0.3
            rect poly [expr {$x - 0.18}] [along $y $dir 0.37] [expr {$x + $w + 0.18}] [along $y $dir 9.69]
            lappend dummies $xc
            set cuts {0.07 9.83}
        } elseif {[string match unit:* $net]} {
            rect ndiff [expr {$xc - $half}] [along $y $dir 0] [expr {$xc + $half}] [along $y $dir 0.30]
            rect ndiff $x [along $y $dir 0.30] [expr {$x + $w}] [along $y $dir 9.76]
            rect ndiff [expr {$xc - $half}] [along $y $dir 9.76] [expr {$xc + $half}] [along $y $dir 10.06]
            rect m1 [expr {$xc - $cut - 0.05}] [along $y $dir -0.45] [expr {$xc + $cut + 0.05}] [along $y $dir 0.28]
            lappend terminals($name) [list [string range $net 5 end] $xc [along $y $dir 9.91] $dir s]
            set cuts {0.07 9.83}
        } else {
            rect ndiff [expr {$xc - $half}] [along $y $dir 0] [expr {$xc + $half}] [along $y $dir 0.30]
            rect ndiff $x [along $y $dir 0.30] [expr {$x + $w}] [along $y $dir 10.12]
            rect ndiff [expr {$xc - 0.075}] [along $y $dir 10.12] [expr {$xc + 0.075}] [along $y $dir 10.39]
            rect ndiff [expr {$xc - 0.15}] [along $y $dir 10.39] [expr {$xc + 0.15}] [along $y $dir $slice_length]
            rect ndiffc [expr {$xc - 0.08}] [along $y $dir 10.46] [expr {$xc + 0.08}] [along $y $dir 10.62]
            rect m1 [expr {$xc - 0.13}] [along $y $dir 10.41] [expr {$xc + 0.13}] [along $y $dir 10.67]
            rect m1 [expr {$xc - $cut - 0.05}] [along $y $dir -0.45] [expr {$xc + $cut + 0.05}] [along $y $dir 0.28]
            lappend terminals($name) [list $net $xc [along $y $dir 10.54] $dir s]
            set cuts {0.07}
        }
        foreach s $cuts {
            rect ndiffc [expr {$xc - $cut}] [along $y $dir $s] [expr {$xc + $cut}] [along $y $dir [expr {$s + 0.16}]]
            rect m1 [expr {$xc - $cut - 0.05}] [along $y $dir [expr {$s - 0.05}]] [expr {$xc + $cut + 0.05}] [along $y $dir [expr {$s + 0.21}]]
        }
    }
    set x1 [expr {min($left - 0.18, $gate - 0.15)}]
    set x2 [expr {max($right + 0.18, $gate + 0.15)}]

    # VBN bars, and the PAE bar with its pad
    set centres {}
    foreach s $bars {
        rect poly $x1 [along $y $dir $s] $x2 [along $y $dir [expr {$s + 2.0}]]
        set yc [along $y $dir [expr {$s + 1.0}]]
        rect polycont [expr {$gate - 0.08}] [expr {$yc - 0.08}] [expr {$gate + 0.08}] [expr {$yc + 0.08}]
        lappend centres $yc
    }
    vwire m1 $gate [expr {[tcl::mathfunc::min {*}$centres] - 0.13}] [expr {[tcl::mathfunc::max {*}$centres] + 0.13}] 0.26
    set yc [lindex $centres 1]
    foreach xc [concat $gate $dummies] { via via1 $xc $yc }
    set ends [concat $gate $bias $dummies]
    hwire m2 $yc [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
    stack $bias $yc 2 4
    rect poly $x1 [along $y $dir 10.19] $x2 [along $y $dir 10.32]
    set yc [along $y $dir 10.255]
    rect poly [expr {$gate - 0.15}] [expr {$yc - 0.15}] [expr {$gate + 0.15}] [expr {$yc + 0.15}]
    rect polycont [expr {$gate - 0.08}] [expr {$yc - 0.08}] [expr {$gate + 0.08}] [expr {$yc + 0.08}]
    rect m1 [expr {$gate - 0.2}] [expr {$yc - 0.13}] [expr {$gate + 0.2}] [expr {$yc + 0.13}]
    via via1 $gate $yc
    bridge $gate $enable $yc
    return [along $y $dir $slice_length]
}

proc along {y dir s} {
    return [expr {$y + $dir * $s}]
}

# a slice's contact brought sideways to x, then past the row's end to y, up to a lane on M5
proc lead {name net x y} {
    global terminals
    foreach t $terminals($name) {
        lassign $t n xc yc
        if {$n ne $net} continue
        hwire m1 $yc [expr {min($x, $xc) - 0.13}] [expr {max($x, $xc) + 0.13}] 0.26
        vwire m1 $x $yc [expr {$y + ($y > $yc ? 0.15 : -0.15)}] 0.3
        stack $x $y 1 5
        return
    }
    error "slice $net not in $name"
}

proc start {name} {
    global cell
    set cell $name
    load $name -silent
}

# precharge, drawn at its own origin and placed at the top
set precharge [sizes precharge]

start precharge
set row 1.2
lassign [fingers $precharge M1 M2] precharge_w precharge_l
set x [device precharge pmos $precharge_w $precharge_l 2 1.0 $row down {BL VPRE BLB} PRE_N]
device equalize pmos {*}[fingers $precharge M3] [lindex [dict get $precharge M3] 2] [expr {$x + 0.6}] $row down {BLB BL} PRE_N
set devices {precharge equalize}
rect nwell 0.2 0.2 7.8 [expr {$row + $precharge_w + 2.4}]

track PRE_N 0.6 $devices $lane(PRE_N)
pin PRE_N m4 $lane(PRE_N) 0.6
track BL [set y [expr {$row + $precharge_w + 0.5}]] $devices $lane(BL)
pin BL m4 $lane(BL) $y
track BLB [set y [expr {$y + $pitch}]] $devices $lane(BLB)
pin BLB m4 $lane(BLB) $y
track VPRE [set y [expr {$y + $pitch}]] $devices $lane(VPRE)
pin VPRE m4 $lane(VPRE) $y
set precharge_height [expr {$row + $precharge_w + 2.4}]
rail VDD [expr {$precharge_height - 0.4}] 0 $width
finish 0 $precharge_height
pin VDD m4 7.6 [expr {$precharge_height - 0.4}]

# The other parts are drawn where they sit in the column. From the bottom: the latch, the trim's
# inverters and switches, the pre-amplifier's mirror, pair, reset switches and tail, the trim's
# slices, the precharge. OUT and MIR stay between the switches and the pair, with the latch's
# capacitors over the switches.

# sense_latch
set latch [sizes sense_latch]

start sense_latch

# inverters of A and B, the NOR hold latch and the DOUT inverter
set y [band hold 0 n p 2 6 2 0.3 0.6]
place hold lower set.n nmos {*}[fingers $latch M13] 1 {SET VSS} A
place hold lower clear.n nmos {*}[fingers $latch M15] 1 {RESET VSS} B
place hold lower hold_n.n nmos {*}[fingers $latch M18 M19] 2 {HOLD_N VSS HOLD_N} {SET HOLD}
place hold lower hold.n nmos {*}[fingers $latch M26 M27] 2 {HOLD VSS HOLD} {RESET HOLD_N}
place hold lower dout.n nmos {*}[fingers $latch M21] 1 {DOUT VSS} HOLD_N
twin hold upper set.p pmos {*}[fingers $latch M12] 1 {SET VDD} A set.n
twin hold upper clear.p pmos {*}[fingers $latch M14] 1 {RESET VDD} B clear.n
twin hold upper hold_n.p pmos {*}[fingers $latch M16 M17] 2 {HOLD_N HOLD_P VDD} {SET HOLD} hold_n.n
twin hold upper hold.p pmos {*}[fingers $latch M24 M25] 2 {HOLD HOLD_Q VDD} {RESET HOLD_N} hold.n
twin hold upper dout.p pmos {*}[fingers $latch M20] 1 {DOUT VDD} HOLD_N dout.n
wire hold VSS {} rail0
wire hold VDD {} rail1
wire hold SET 1.42 low,0 gate,2 up,0
wire hold RESET 1.84 low,1 gate,4 up,1
wire hold HOLD_N 2.68 low,0 gate,5 up,0
wire hold HOLD 3.94 low,1 gate,3 up,1
wire hold DOUT 6.46 low,0 up,0
wire hold A 4.36 gate,0
wire hold B 5.20 gate,1

# StrongARM core and the reset of its inputs; gate track 3 stays empty, since the stubs of B
# from below and of A from above pass 0.47 um apart
set y [band core $y p n 3 7 5 0.3 1.0]
place core lower reset.i pmos {*}[fingers $latch M22 M23] 2 {INP VPRE INN} PRE_N
place core lower cross.p pmos {*}[fingers $latch M6 M7] 2 {A VDD B} {B A}
place core lower reset.p pmos {*}[fingers $latch M8 M9] 2 {A VDD B} SAE
place core lower inner.p pmos {*}[fingers $latch M10 M11] 2 {X VDD Y} SAE
place core upper cross.a nmos {*}[fingers $latch M4] 1 {A X} B
place core upper input nmos {*}[fingers $latch M1 M2] 2 {X FOOT Y} {INP INN}
place core upper cross.b nmos {*}[fingers $latch M5] 1 {Y B} A
place core upper foot nmos {*}[fingers $latch M3] 1 {FOOT VSS} SAE
wire core VDD {} rail0
wire core VSS {} rail1
wire core INP 1.84 low,0 gate,5
wire core A 4.36 low,0 gate,4 up,0
wire core X 6.46 low,0 up,1
wire core VPRE 0.95 low,1
wire core B 5.20 low,1 gate,2 up,4
wire core Y 6.88 low,1 up,3
wire core INN 5.62 low,2 gate,6
wire core PRE_N $lane(PRE_N) gate,0
wire core SAE 4.78 gate,1
wire core FOOT {} up,2
link 4.36 [dict get $bands hold gate,0] [dict get $bands core up,0]
link 5.20 [dict get $bands hold gate,1] [dict get $bands core up,4]
set latch_height $y
finish 0 $latch_height
select clear
pin SAE m4 4.78 [dict get $bands core gate,1]
pin PRE_N m4 $lane(PRE_N) [dict get $bands core gate,0]
pin VPRE m4 $lane(VPRE) [dict get $bands core low,1]
pin DOUT m4 6.46 [dict get $bands hold low,0]
pin VSS m4 0.4 0
pin VDD m4 7.6 [dict get $bands hold rail1]

# the inputs INP and INN leave the core on M3 and turn onto M4 lanes just above it, clear of the
# trim's gate pins, towards the capacitors' top plates
set turn [expr {$latch_height + 0.5}]
array set input {INP {1.84 gate,5 2.05} INN {5.62 gate,6 7.05}}
foreach net {INP INN} {
    lassign $input($net) x slot up
    link $x [dict get $bands core $slot] $turn
    via via3 $x $turn
    route m4 [list [expr {$x - 0.05}] $turn $up $turn]
}

# trim_dac: the inverters under the switches
set trim [sizes trim_dac]
proc slice {bit} {
    global trim
    return [lindex [dict get $trim MU${bit}A] 0]
}

start trim_dac

# The switches are one row of fingers OUT G MIR G OUT ... with a bit's two switches either side
# of its G strip, and the switch of the unit slice to MIR at the end. Each bit's inverter sits
# under its switch gates: its input gate under the switch to OUT, its output strip under the
# switch to MIR, so that each gate net rises on M3 at the gate it drives.
set first 0.625
proc chain {k} {
    global first
    return [expr {$first + 0.285 + 0.57 * $k}]
}
set bottom [expr {$latch_height + 1.0}]
set y [band steer $bottom n p 2 2 2 0.15 0.3]
device inverter.2n nmos {*}[fingers $trim MJ2] 1 [expr {$first - 0.15}] [dict get $bands steer lower] up {VSS T2_N} T2
device inverter.41n nmos {*}[fingers $trim MJ4 MJ1] 2 [expr {$first + 1.56}] [dict get $bands steer lower] up {T4_N VSS T1_N} {T4 T1}
device inverter.03n nmos {*}[fingers $trim MJ0 MJ3] 2 [expr {$first + 3.84}] [dict get $bands steer lower] up {T0_N VSS T3_N} {T0 T3}
dict set bands steer lower,devices {inverter.2n inverter.41n inverter.03n}
twin steer upper inverter.2p pmos {*}[fingers $trim MI2] 1 {VDD T2_N} T2 inverter.2n
twin steer upper inverter.41p pmos {*}[fingers $trim MI4 MI1] 2 {T4_N VDD T1_N} {T4 T1} inverter.41n
twin steer upper inverter.03p pmos {*}[fingers $trim MI0 MI3] 2 {T0_N VDD T3_N} {T0 T3} inverter.03n
wire steer VSS {} rail0
wire steer VDD {} rail1
foreach {net k slot} {T2 0 gate,0 T4 3 gate,0 T1 4 gate,1 T0 7 gate,0 T3 8 gate,1} {
    wire steer $net [chain $k] $slot
}
foreach {net k slot} {T2_N 1 0 T4_N 2 1 T1_N 5 0 T0_N 6 1 T3_N 9 0} {
    wire steer $net [chain $k] low,$slot up,$slot
}

# the switches, gates down to their stacks at join, the fixed unit's on to the VDD rail
set edge [expr {$y + 1.3}]
set join [expr {$y + 0.76}]
device switches nmos {*}[fingers $trim MS2 MR2 MS4 MR4 MS1 MR1 MS0 MR0 MS3 MR3 MR5] 11 [expr {$first - 0.15}] $edge down \
    {OUT G2 MIR G4 OUT G1 MIR G0 OUT G3 MIR U5} {T2 T2_N T4_N T4 T1 T1_N T0_N T0 T3 T3_N VDD}
foreach t [lsearch -all -inline -index 4 $terminals(switches) g] {
    lassign $t net x yc
    vwire m1 $x $yc [expr {$net eq "VDD" ? $y : $join - 0.15}] 0.3
    if {$net ne "VDD"} { stack $x $join 1 3 }
}
foreach {net k slot} {T2 0 gate,0 T2_N 1 up,0 T4_N 2 up,1 T4 3 gate,0 T1 4 gate,1 T1_N 5 up,0 T0_N 6 up,1 T0 7 gate,0 T3 8 gate,1 T3_N 9 up,0} {
    link [chain $k] [dict get $bands steer $slot] $join
}
foreach {net k} {T2 0 T4 3 T1 4 T0 7 T3 8} {
    pin $net m4 [chain $k] [dict get $bands steer [expr {$k in {4 8} ? "gate,1" : "gate,0"}]]
}

# Above the switches: each G strip on M2 to its lane to the slices, at two heights so that
# neighbours' pads keep apart, then OUT and MIR, which the pre-amplifier shares. The mirror's
# gates come down onto MIR.
set strip [lindex [lsearch -inline -index 0 $terminals(switches) OUT] 2]
set level0 [expr {$strip + 0.55}]
set level1 [expr {$level0 + $pitch}]
set out_d [expr {$level1 + 0.55}]
set mir_d [expr {$out_d + 0.84}]
array set g_lane {G2 1.85 G4 2.65 G1 3.45 G0 4.35 G3 5.25 U5 6.15}
foreach t [lsearch -all -inline -index 4 $terminals(switches) s] {
    lassign $t net x yc
    if {$net eq "OUT" || $net eq "MIR"} continue
    set lx $g_lane($net)
    set yl [expr {[lsearch {G2 G1 G3} $net] >= 0 ? $level0 : $level1}]
    vwire m1 $x $yc [expr {$yl + 0.15}] 0.3
    via via1 $x $yl
    bridge $x $lx $yl
}
track OUT $out_d switches {} s
track MIR $mir_d switches {} s
set mir_cuts [dict get $cuts1 $mir_d]
set steer_top [expr {$edge + 0.3}]
finish $bottom $steer_top

# preamp
set preamp [sizes preamp]

start preamp

# Mirror DDCCCCDD between dummies, its gates down onto MIR, its drains up into the channel where
# they meet the pair's BBAAAABB above: each drain strip of one row faces the same net's strip of
# the other, so OUT and MIR run straight between them. OUT and MIR are joined across on M2, a
# track apart from each other and from VDD and TAIL, and drop to the switches at the column's
# sides, under the capacitors. Contacts cover half of each strip, which halves the first metal
# beside the drains.
set left 0.575
# Each mirror device is drawn in four fingers of 2.5 um rather than the schematic's eight of
# 1.25 um, since Magic extracts a device a finger; the wider fingers cost about 0.1 dB of gain at
# sf and fs.
lassign [fingers $preamp M3 M4] - mirror_l
set mirror_w [expr {[lindex [dict get $preamp M3] 0] / 4.0}]
set quarter 2
set drains [concat VDD [alternate VDD OUT $quarter] [lrange [alternate VDD MIR [expr {2 * $quarter}]] 1 end] \
    [lrange [alternate VDD OUT $quarter] 1 end] VDD]
set gates [concat VDD [lrepeat [expr {4 * $quarter}] MIR] VDD]
set mirror_edge [expr {$mir_d + 0.6}]
device mirror pmos $mirror_w $mirror_l [llength $gates] $left $mirror_edge down $drains $gates 50
tie mirror
# the switches' MIR cuts serve the mirror's gate stubs that they overlap
dict set cuts1 $mir_d $mir_cuts
track MIR $mir_d mirror 6.6 g

set top [expr {$mirror_edge + $mirror_w}]
set vdd_c [expr {$top + 0.45}]
set mir_c [expr {$vdd_c + 0.84}]
set out_c [expr {$mir_c + 0.84}]
set tail_c [expr {$out_c + 0.84}]
lassign [fingers $preamp M1 M2] pair_w pair_l
set half [expr {[lindex [dict get $preamp M1] 2] / 2}]
set strips [concat TAIL [alternate TAIL OUT $half] [lrange [alternate TAIL MIR [expr {2 * $half}]] 1 end] \
    [lrange [alternate TAIL OUT $half] 1 end] TAIL]
set gates [concat TAIL [lrepeat $half BLB] [lrepeat [expr {2 * $half}] BL] [lrepeat $half BLB] TAIL]
set pair_edge [expr {$tail_c + 0.45 + $pair_w}]
device pair nmos $pair_w $pair_l [llength $gates] $left $pair_edge up $strips $gates 50
tie pair

# the mirror's n-well, tied at its right end
rect nwell 0 [expr {$mirror_edge - 0.31}] $width [expr {$top + 0.31}]
welltie 7.4 [expr {$mirror_edge + 0.2}] 7.75 [expr {$top - 0.2}] $vdd_c
track VDD $vdd_c mirror 7.6 s
stack 7.6 $vdd_c 2 4
track MIR $mir_c {mirror pair} {6.6 4.7} s
track OUT $out_c {mirror pair} {1.4 3.3} s
track TAIL $tail_c pair 7.05 s
link 1.4 $out_d $out_c
link 6.6 $mir_d $mir_c
stack 1.4 $out_d 2 5
stack 6.6 $mir_d 2 5

# the pair's gates, then the gate of the PMOS reset switch a track clear of BLB
set bl_g [expr {$pair_edge + 0.67}]
set blb_g [expr {$bl_g + $pitch}]
set pre_n_g [expr {$blb_g + 0.84}]
track BL $bl_g pair $lane(BL) g
track BLB $blb_g pair $lane(BLB) g
stack $lane(BL) $bl_g 2 4
stack $lane(BLB) $blb_g 2 4

# Reset switches between OUT and MIR and the PRE inverter, each PMOS under its NMOS, their strips
# facing as in the pair and mirror; OUT and MIR come up to them from the channel between pair and
# mirror.
set x 3.565
set reset_edge [expr {$pre_n_g + 0.55}]
set n_edge [expr {$reset_edge + 1.45 + [lindex [fingers $preamp M7] 0]}]
device reset.p pmos {*}[fingers $preamp M8] 1 $x $reset_edge down {OUT MIR} PRE_N
device inverter.p pmos {*}[fingers $preamp M9] 1 5.2 $reset_edge down {PRE VDD} PRE_N
device reset.n nmos {*}[fingers $preamp M7] 1 $x $n_edge up {OUT MIR} PRE
device inverter.n nmos {*}[fingers $preamp M10] 1 c$centre(inverter.p) $n_edge up {PRE VSS} PRE_N
rect nwell 2.9 [expr {$reset_edge - 0.31}] $width [expr {$reset_edge + 0.7 + 0.31}]
set tie_y [expr {$reset_edge + 0.35}]
welltie 6.95 $reset_edge 7.35 [expr {$reset_edge + 0.7}] $tie_y
lassign [lsearch -inline -index 0 $terminals(inverter.p) VDD] - vdd_x vdd_y
vwire m1 $vdd_x $vdd_y [expr {$tie_y + 0.15}] 0.3
via via1 $vdd_x $tie_y
hwire m2 $tie_y [expr {$vdd_x - 0.15}] 7.75
stack 7.6 $tie_y 2 4
track PRE_N $pre_n_g {reset.p inverter.p} $lane(PRE_N) g
stack $lane(PRE_N) $pre_n_g 2 4
# OUT and MIR land a track apart, their strips being too close for end-to-end pads
set meet [expr {$reset_edge + 1.0}]
track OUT $meet {reset.p reset.n} 3.3 s
track MIR [expr {$meet + $pitch}] {reset.p reset.n} 4.7 s
link 3.3 $out_c $meet
link 4.7 $mir_c [expr {$meet + $pitch}]

# PRE straight between the inverter's drains, then up to the NMOS switch's gate; the inverter's
# source up to the tail's rail
set pre_g [expr {$n_edge + 0.67}]
set pre_n_g2 [expr {$pre_g + $pitch}]
lassign [lsearch -inline -index 0 $terminals(inverter.p) PRE] - pre_x pre_low
lassign [lsearch -inline -index 0 $terminals(inverter.n) PRE] - - pre_high
lassign [lsearch -inline -index 0 $terminals(inverter.n) VSS] - vss_x
set drop [expr {$n_edge - 0.3}]
vwire m1 $pre_x $pre_low $pre_high 0.3
foreach x [list $pre_x $vss_x] {
    vwire m1 $x $pre_high [expr {$drop - 0.15}] 0.3
    stack $x $drop 1 3
}
track PRE $pre_g reset.n $pre_x g
link $pre_x $drop $pre_g
track PRE_N $pre_n_g2 inverter.n $lane(PRE_N) g
stack $lane(PRE_N) $pre_n_g2 2 4

# the tail in two rows of the schematic's fingers, its switch beside the lower at TAIL's end
lassign [fingers $preamp M5] tail_w tail_l
set y [band tail [expr {$pre_n_g2 + 0.6}] n n 2 1 1 $tail_w $tail_w VSS VSS]
dict set bands tail lower,x 0.3
place tail lower tail.0 nmos $tail_w $tail_l 2 {VSS FOOT VSS} VBN
place tail lower switch nmos {*}[fingers $preamp M6] [lindex [dict get $preamp M6] 2] {FOOT TAIL FOOT} PAE
twin tail upper tail.1 nmos $tail_w $tail_l 2 {VSS FOOT VSS} VBN tail.0
link $vss_x $drop [dict get $bands tail rail0]
via via2 $vss_x [dict get $bands tail rail0]
wire tail VSS {} rail0 rail1
set foot_x [lindex [lsearch -inline -index 0 $terminals(tail.0) FOOT] 1]
wire tail FOOT $foot_x low,1 up,0
wire tail TAIL 7.05 low,0
wire tail VBN $lane(VBN) gate,0
wire tail PAE $lane(PAE) gate,0
link 7.05 $tail_c [dict get $bands tail low,0]
pin VBN m4 $lane(VBN) [dict get $bands tail gate,0]
pin PAE m4 $lane(PAE) [dict get $bands tail gate,0]
set preamp_top $y
finish $mir_d $preamp_top
pin VSS m4 0.4 [dict get $bands tail rail0]
pin VDD m4 7.6 $vdd_c

# trim_dac: the slices above the tail, their G ends towards it. Each G node follows OUT or MIR
# through its closed switch, so its lane down to the switches runs on M5, spread and clear of the
# bitlines and PRE_N on M4, and turns to M4 only over the mirror, above the capacitors.
start trim_dac
set row_a [expr {$preamp_top + 12.4}]
set row_b [expr {$row_a + 12.4}]
rail VSS $row_a 0 $width
rail VSS $row_b 0 $width
set end_a [slices lower [expr {$row_a - 0.45}] -1 [list {dummy 0.3 0.3} [list G4 0.9 [slice 4]] [list G3 4.4 [slice 3]] \
    {dummy 6.3 0.3}] 7.0 $lane(VBN) $lane(PAE)]
set end_b [slices upper [expr {$row_b - 0.45}] -1 [list {dummy 0.95 0.3} [list G2 1.55 [slice 2]] [list G1 3.0 [slice 1]] \
    [list G0 4.25 [slice 0]] [list unit:U5 6.05 [slice 5]] {dummy 6.55 0.3}] 0.5 $lane(VBN) $lane(PAE)]
# The lanes stand about 1.3 um apart, since a G node on OUT's side beside one on MIR's couples OUT
# to MIR. Over the mirror each steps across to its place among the switches' stacks, G4 and U5 a
# little higher, clear of their neighbours' steps. Each step's end runs past its cut, which the
# rules treat as a line end.
set descent [expr {$mir_d + 1.8}]
foreach {row net contact high step level} {lower G4 2.4 1.95 0.6 1 lower G3 5.3 5.7 0 0 upper G2 1.85 0.7 0 0
        upper G1 3.3 3.2 0 0 upper G0 4.35 4.55 0 1 upper U5 6.15 7.3 0.6 1} {
    set from [expr {($row eq "lower" ? $end_a : $end_b) - 0.45}]
    set x $g_lane($net)
    set y [expr {$descent + $step}]
    set past [expr {$step ? $x : $x + ($x > $high ? 0.15 : -0.15)}]
    lead $row $net $contact $from
    route m5 [list $contact $from $high $from $high $y $past $y]
    if {$step} { route m5 [list $x $y $x [expr {$descent - 0.15}]] }
    via via4 $x $descent
    route m4 [list $x [expr {$descent + 0.15}] $x [expr {$level ? $level1 : $level0}]]
}
set pae_top [expr {$row_b - 0.45 - 10.255}]
set vbn_top [expr {$row_b - 0.45 - 3.81}]
dict set pins trim_dac PAE [list m4 $lane(PAE) $pae_top]
dict set pins trim_dac VBN [list m4 $lane(VBN) $vbn_top]
finish $preamp_top $row_b

# the latch's coupling capacitors over the switches, each bottom plate on its stack from OUT or
# MIR, each top plate brought down on TopMetal1 to the input's lane
start sense_latch
set plate [expr {($out_d + $mir_d) / 2}]
set island [expr {$edge - 0.7}]
set capacitors {C1 {2.0 INP} C2 {6.0 INN}}
dict for {name place} $capacitors {
    lassign $place cx net
    set x [lindex $input($net) 2]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 2 l 2
    set def [instance list celldef $name]
    load sense_latch
    select cell $name
    delete
    select cell [getcell $def child 0 0 parent $cx $plate]
    identify $name
    rect m5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    rect m6 [expr {min($cx - 0.82, $x - 0.63)}] [expr {$island - 0.63}] [expr {max($cx + 0.82, $x + 0.63)}] $plate
    via via4 $x $island
    vwire m4 $x [expr {$turn - 0.1}] [expr {$island + 0.37}]
}
select clear

# a part alone, labelled, to check it by itself
if {[info exists env(PART)]} {
    load $env(PART)
    dict for {net place} [dict get $pins $env(PART)] {
        lassign $place layer x y
        box $x $y $x $y
        label $net c $layer
    }
    gds write $out/part/$env(PART).gds
    quit -noprompt
}

# sense_column: the parts in place, the precharge moved up to the top
proc at_part {part net} {
    global pins base
    lassign [dict get $pins $part $net] layer x y
    return [list $x [expr {$y + $base($part)}]]
}

# a port's strap on Metal5
proc strap {net part} {
    global width
    lassign [at_part $part $net] x y
    via via4 $x $y
    hwire m5 $y 0 $width
    box $x $y $x $y
    label $net c m5
}

start sense_column
foreach part {sense_latch trim_dac preamp} { set base($part) 0 }
set base(precharge) [expr {$row_b + 0.6}]
set height [expr {$base(precharge) + $precharge_height}]
foreach part {sense_latch trim_dac preamp precharge} {
    box 0 0 0 0
    select cell [getcell $part child 0 0 parent 0 $base($part)]
    identify $part
}
box 0 0 0 0
select clear

# supply lanes, and the lanes of the switching and bias lines
vwire m4 0.4 0 $height 0.4
vwire m4 [expr {$width - 0.4}] 0 $height 0.4

# VPRE steps aside past the trim's gate pins
lassign [at_part precharge VPRE] x top
lassign [at_part sense_latch VPRE] - low
route m4 [list $x $top $x $edge 1.37 $edge 1.37 $turn $x $turn $x $low]
lassign [at_part precharge PRE_N] x top
lassign [at_part sense_latch PRE_N] - low
vwire m4 $x $low $top
vwire m4 $lane(PAE) [dict get $bands tail gate,0] $pae_top
vwire m4 $lane(VBN) [dict get $bands tail gate,0] $vbn_top
foreach {net y0} [list BL $bl_g BLB $blb_g] {
    set x $lane($net)
    vwire m4 $x $y0 $height
    box $x [expr {$height - 0.2}] $x [expr {$height - 0.2}]
    label $net c m4
}
lassign [at_part sense_latch DOUT] x y
vwire m4 $x 0 $y
box $x 0.2 $x 0.2
label DOUT c m4

# ports
strap PRE_N precharge
strap VPRE precharge
strap PAE trim_dac
strap VBN trim_dac
strap SAE sense_latch
# each column has its own trim code, so T0 to T4 stay on their pads: a strap would join neighbours
foreach net {T0 T1 T2 T3 T4} {
    lassign [at_part trim_dac $net] x y
    vwire m4 $x [expr {$y - 0.37}] [expr {$y + 0.37}]
    box $x $y $x $y
    label $net c m4
}
box 0.4 [expr {$height / 2}] 0.4 [expr {$height / 2}]
label VSS c m4
box [expr {$width - 0.4}] [expr {$height / 2}] [expr {$width - 0.4}] [expr {$height / 2}]
label VDD c m4

select top cell
expand
gds write $out/sense_column.gds
puts "sense_column: $width x $height um"
quit -noprompt
