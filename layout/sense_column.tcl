drc off
locking disable
snap internal

set out [file normalize build/layout]
file mkdir $out/devices $out/part

set width 8.0
set railstubs {}
set rails {}
set cuts1 {}
set pitch 0.42

# the bitlines' M4 lanes
array set lane {BL 1.4 BLB 6.6}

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

# device geometry, read back from the generated cell (internal units are 5 nm)
proc shapes {def} {
    global out
    load $def
    cellname filepath $def $out/devices
    save
    set text [read [set file [open $out/devices/$def.mag]]]
    close $file
    set found {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    return $found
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

# A device of nf fingers with its gate contacts on one side (up or down), its left diffusion
# edge at x (or the middle of its gates at x = cX) and its channel's edge on that side at y.
# Strips alternate drain and source from the left; nets names them in that order, then the
# gate, or each finger's gate.
proc device {name model w l nf x y side nets gate} {
    global cell terminals centre
    set kind [expr {[string match *pmos $model] ? "p" : "n"}]
    load $cell
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$model $name w $w l $l nf $nf \
        topc [expr {$side eq "up"}] botc [expr {$side eq "down"}] viasrc 0 viadrn 0 viagate 0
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
        vwire m1 $sx $sy [expr {$sy + $away * 0.3}] 0.3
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
            vwire m1 $x $yc [expr {$y + $dir * 0.15}] 0.3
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
    global railstubs rails
    dict lappend railstubs $y
    dict set rails $y $net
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

# a part's rail cuts, clear of the stubs' own, and its supply lanes tied to every VDD and VSS rail
proc finish {height} {
    global railstubs rails width cuts1
    dict for {y xs} $railstubs { ties $y 0 $width $xs }
    vwire m4 0.4 0 $height 0.4
    vwire m4 [expr {$width - 0.4}] 0 $height 0.4
    dict for {y net} $rails {
        if {$net in {VSS VDD}} { stack [expr {$net eq "VSS" ? 0.4 : $width - 0.4}] $y 2 4 }
    }
    set railstubs {}
    set rails {}
    set cuts1 {}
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
# necks to 0.15 um under a fifth bar, PAE, which makes its switch. The dummy strips at the ends lie
# under one sheet of poly across the bars and their gaps, one device each, tied to VBN at both ends
# so that sign-off drops them as shorted; tied to VSS they would count as a device. The bars'
# contacts line up at x = gate; VBN is brought to x = bias and PAE to x = enable.
set slice_length 10.69

proc slices {name y dir x strips gate bias enable} {
    global terminals slice_length pins cell
    set terminals($name) {}
    set left $x
    set dummies {}
    set bars {}
    for {set k 0} {$k < 4} {incr k} { lappend bars [expr {0.37 + $k * 2.44}] }
    foreach {net w} $strips {
        set xc [expr {$x + $w / 2}]
        set half [expr {max($w, 0.3) / 2}]
        set cut [expr {max($w, 0.3) / 2 - 0.07}]
        if {$net eq "dummy"} {
            rect ndiff $x [along $y $dir 0] [expr {$x + $w}] [along $y $dir 10.06]
            vwire m1 $xc [along $y $dir 0.02] [along $y $dir 10.04] 0.3
            rect poly [expr {$x - 0.18}] [along $y $dir 0.37] [expr {$x + $w + 0.18}] [along $y $dir 9.69]
            lappend dummies $xc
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
        set right [expr {$x + $w}]
        set x [expr {$x + $w + 0.3}]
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
    hwire m2 $yc [expr {min($enable, $gate) - 0.15}] [expr {max($enable, $gate) + 0.15}]
    stack $enable $yc 2 4
    dict set pins $cell PAE [list m4 $enable $yc]
    dict set pins $cell VBN [list m4 $bias [lindex $centres 1]]
    return [along $y $dir $slice_length]
}

proc along {y dir s} {
    return [expr {$y + $dir * $s}]
}

# a slice's contact brought out past the row's end to an M3 link at x
proc drop {name net x y} {
    global terminals
    foreach t $terminals($name) {
        lassign $t n xc yc
        if {$n ne $net} continue
        hwire m1 $yc [expr {min($x, $xc) - 0.13}] [expr {max($x, $xc) + 0.13}] 0.26
        vwire m1 $x $yc [expr {$y + ($y > $yc ? 0.15 : -0.15)}] 0.3
        via via1 $x $y
        vwire m2 $x [expr {$y - 0.37}] [expr {$y + 0.37}]
        via via2 $x $y
        return
    }
    error "slice $net not in $name"
}

proc start {name} {
    global cell
    set cell $name
    load $name -silent
}

# precharge
set precharge [sizes precharge]

start precharge
set row 1.2
lassign [fingers $precharge M1 M2] precharge_w precharge_l
set x [device precharge pmos $precharge_w $precharge_l 2 1.0 $row down {BL VPRE BLB} PRE_N]
device equalize pmos {*}[fingers $precharge M3] [lindex [dict get $precharge M3] 2] [expr {$x + 0.6}] $row down {BLB BL} PRE_N
set devices {precharge equalize}
rect nwell 0.2 0.2 7.8 [expr {$row + $precharge_w + 2.4}]

track PRE_N 0.6 $devices 2.26
pin PRE_N m4 2.26 0.6
track BL [set y [expr {$row + $precharge_w + 0.5}]] $devices $lane(BL)
pin BL m4 $lane(BL) $y
track BLB [set y [expr {$y + $pitch}]] $devices $lane(BLB)
pin BLB m4 $lane(BLB) $y
track VPRE [set y [expr {$y + $pitch}]] $devices 0.95
pin VPRE m4 0.95 $y
set precharge_height [expr {$row + $precharge_w + 2.4}]
rail VDD [expr {$precharge_height - 0.4}] 0 $width
finish $precharge_height
pin VDD m4 7.6 [expr {$precharge_height - 0.4}]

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
place core upper pair nmos {*}[fingers $latch M1 M2] 2 {X FOOT Y} {INP INN}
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
wire core PRE_N 2.26 gate,0
wire core SAE 4.78 gate,1
wire core FOOT {} up,2
link 4.36 [dict get $bands hold gate,0] [dict get $bands core up,0]
link 5.20 [dict get $bands hold gate,1] [dict get $bands core up,4]
finish $y

# coupling capacitors past the core, their top plates brought down beside them on TopMetal1
set capacitors {C1 {2.2 1.84 INP} C2 {6.0 5.62 INN}}
set plate [expr {$y + 2.6}]
dict for {name place} $capacitors {
    lassign $place cx x net
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w 2 l 2
    set def [instance list celldef $name]
    load sense_latch
    select cell $name
    delete
    select cell [getcell $def child 0 0 parent $cx $plate]
    identify $name
    set island [expr {$plate - 2.12}]
    rect m5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$island - 0.31}] [expr {$x + 0.31}] [expr {$island + 0.31}]
    rect m6 [expr {min($cx - 0.82, $x - 0.63)}] [expr {$island - 0.63}] [expr {max($cx + 0.82, $x + 0.63)}] $plate
    stack $x $island 3 4
    via via4 $x $island
    link $x [dict get $bands core gate,[expr {$net eq "INP" ? 5 : 6}]] $island
}
set latch_height [expr {$plate + 1.6}]
select clear
pin SAE m4 4.78 [dict get $bands core gate,1]
pin PRE_N m4 2.26 [dict get $bands core gate,0]
pin VPRE m4 0.95 [dict get $bands core low,1]
pin DOUT m4 6.46 [dict get $bands hold low,0]
foreach {net x} {OUT 3.52 MIR 6.04} {
    vwire m4 $x [expr {$plate - 0.37}] [expr {$plate + 0.37}]
    via via4 $x $plate
    hwire m5 $plate [expr {$x - 0.37}] [expr {$x + 0.37}]
    dict set pins sense_latch $net [list m4 $x $plate]
}
vwire m4 0.4 $y $latch_height 0.4
vwire m4 [expr {$width - 0.4}] $y $latch_height 0.4
pin VSS m4 0.4 0
pin VDD m4 7.6 [dict get $bands hold rail1]

# trim_dac
set trim [sizes trim_dac]
proc slice {bit} {
    global trim
    return [lindex [dict get $trim MU${bit}A] 0]
}

start trim_dac

# slices of bits 4, 1 and 5 from the bottom rail, their switches in the top of each strip
rail VSS 0 0 $width
set end [slices lower 0.45 1 0.5 [list dummy 0.3 G4 [slice 4] G1 [slice 1] MIR [slice 5] dummy 0.3] 7.0 7.0 4.78]
set point [expr {$end + 0.3}]
foreach {net x} {G4 2.7 G1 4.8 MIR 5.4} { drop lower $net $x $point }

# the inverters of bits 4 and 1, and their steering with OUT's strips either side of MIR's
set y [band steer.a [expr {$end + 1.1}] n p 3 4 1 0.15 0.3]
place steer.a lower inverter.4n nmos {*}[fingers $trim MJ4] 1 {T4_N VSS} T4
place steer.a lower inverter.1n nmos {*}[fingers $trim MJ1] 1 {T1_N VSS} T1
place steer.a lower chain.a nmos {*}[fingers $trim MS4 MR4 MS1 MR1] 4 {OUT G4 MIR G1 OUT} {T4 T4_N T1_N T1}
twin steer.a upper inverter.4p pmos {*}[fingers $trim MI4] 1 {T4_N VDD} T4 inverter.4n
twin steer.a upper inverter.1p pmos {*}[fingers $trim MI1] 1 {T1_N VDD} T1 inverter.1n
wire steer.a VSS {} rail0
wire steer.a VDD {} rail1
wire steer.a MIR {6.04 5.4} low,0
wire steer.a G4 2.7 low,0
wire steer.a G1 4.8 low,1
wire steer.a OUT 3.52 low,2
wire steer.a T4_N 0.98 low,2 gate,1 up,0
wire steer.a T1_N 2.15 low,2 gate,2 up,0
wire steer.a T4 1.6 gate,0
wire steer.a T1 2.9 gate,3
foreach {x slot} {2.7 low,0 4.8 low,1 5.4 low,0} { link $x $point [dict get $bands steer.a $slot] }
pin OUT m4 3.52 [dict get $bands steer.a low,2]
pin MIR m4 6.04 [dict get $bands steer.a low,0]
pin T4 m4 1.6 [dict get $bands steer.a gate,0]
pin T1 m4 2.9 [dict get $bands steer.a gate,3]
set out_low [dict get $bands steer.a low,2]
set mir_low [dict get $bands steer.a low,0]

# the inverters of bits 0, 2 and 3, and their steering
set y [band steer.b $y p n 1 6 5 0.3 0.15]
foreach b {0 2 3} {
    place steer.b lower inverter.${b}p pmos {*}[fingers $trim MI$b] 1 [list T${b}_N VDD] T$b
    twin steer.b upper inverter.${b}n nmos {*}[fingers $trim MJ$b] 1 [list T${b}_N VSS] T$b inverter.${b}p
}
dict set bands steer.b upper,x [dict get $bands steer.b lower,x]
place steer.b upper chain.b nmos {*}[fingers $trim MS0 MR0 MS2 MR2 MS3 MR3] 6 {OUT G0 MIR G2 OUT G3 MIR} {T0 T0_N T2_N T2 T3 T3_N}
wire steer.b VDD {} rail0
wire steer.b VSS {} rail1
wire steer.b T0_N 0.98 low,0 gate,1 up,1
wire steer.b T2_N 2.15 low,0 gate,2 up,1
wire steer.b T3_N 3.1 low,0 gate,5 up,1
wire steer.b T0 1.6 gate,0
wire steer.b T2 4.15 gate,3
wire steer.b T3 5.41 gate,4
wire steer.b OUT 3.52 up,0
wire steer.b MIR 6.04 up,2
wire steer.b G2 4.5 up,3
wire steer.b G0 3.7 up,4
wire steer.b G3 6.0 up,4
pin T0 m4 1.6 [dict get $bands steer.b gate,0]
pin T2 m4 4.15 [dict get $bands steer.b gate,3]
pin T3 m4 5.41 [dict get $bands steer.b gate,4]
pin OUT m4 3.52 [dict get $bands steer.b up,0]
pin MIR m4 6.04 [dict get $bands steer.b up,2]
vwire m4 3.52 $out_low [dict get $bands steer.b up,0]
vwire m4 6.04 $mir_low [dict get $bands steer.b up,2]

# slices of bits 0, 2 and 3 hanging from the top rail, right-aligned over their steering
set point [expr {$y + 0.8}]
set top [expr {$point + 0.3 + $slice_length}]
set pae [dict get $pins trim_dac PAE]
set vbn [dict get $pins trim_dac VBN]
slices upper $top -1 3.0 [list dummy 0.3 G0 [slice 0] G2 [slice 2] G3 [slice 3] dummy 0.3] 0.7 7.0 4.78
foreach {net x slot} {G0 3.7 up,4 G2 4.5 up,3 G3 6.0 up,4} {
    drop upper $net $x $point
    link $x $point [dict get $bands steer.b $slot]
}
set trim_height [expr {$top + 0.45}]
rail VSS $trim_height 0 $width
foreach {x from to} [list 4.78 $pae [dict get $pins trim_dac PAE] 7.0 $vbn [dict get $pins trim_dac VBN]] {
    via via4 $x [lindex $from 2]
    via via4 $x [lindex $to 2]
    vwire m5 $x [expr {[lindex $from 2] - 0.37}] [expr {[lindex $to 2] + 0.37}]
}
finish $trim_height
pin VSS m4 0.4 0
pin VDD m4 7.6 [dict get $bands steer.a rail1]

# preamp
set preamp [sizes preamp]

start preamp

# tail in two rows beside its switch, the short of OUT and MIR and the PRE inverter; the switch's
# PAE stubs from below keep the PRE and PRE_N stubs from above clear by the VBN track between
lassign [fingers $preamp M5] tail_w tail_l
set half [expr {[lindex [dict get $preamp M5] 2] / 2}]
set y [band tail 0 n n 2 4 3 [expr {max($tail_w, [lindex [fingers $preamp M6] 0])}] $tail_w]
dict set bands tail lower,x 0.35
dict set bands tail upper,x 0.35
place tail lower tail.0 nmos $tail_w $tail_l $half [alternate VSS FOOT $half] VBN
place tail lower switch nmos {*}[fingers $preamp M6] [lindex [dict get $preamp M6] 2] {FOOT TAIL FOOT} PAE
place tail upper tail.1 nmos $tail_w $tail_l $half [alternate VSS FOOT $half] VBN 0.25
place tail upper short.n nmos {*}[fingers $preamp M7] 1 {OUT MIR} PRE 0.25
place tail upper inverter.n nmos {*}[fingers $preamp M10] 1 {PRE VSS} PRE_N
wire tail VSS {} rail0 rail1
wire tail FOOT 2.9 low,0 up,0
wire tail TAIL 5.4 low,1
wire tail PAE 4.78 gate,0
wire tail VBN 7.0 gate,1
wire tail PRE 4.78 gate,2 up,1
wire tail PRE_N 2.26 gate,3
wire tail MIR 6.04 up,0
wire tail OUT 3.52 up,2

# pair AABBBBAA between dummies, under the mirror's first row CCDDDDCC; OUT and MIR keep a track
# apart in every channel, and the empty gate track keeps the pair's stubs off the mirror's
lassign [fingers $preamp M1 M2] pair_w pair_l
set half [expr {[lindex [dict get $preamp M1] 2] / 2}]
set strips [concat TAIL [alternate TAIL MIR $half] [lrange [alternate TAIL OUT [expr {2 * $half}]] 1 end] \
    [lrange [alternate TAIL MIR $half] 1 end] TAIL]
set gates [concat TAIL [lrepeat $half BL] [lrepeat [expr {2 * $half}] BLB] [lrepeat $half BL] TAIL]
lassign [fingers $preamp M3 M4] mirror_w mirror_l
set y [band pair $y n p 3 4 3 $pair_w $mirror_w VSS VDD]
place pair lower pair nmos $pair_w $pair_l [llength $gates] $strips $gates
set quarter [expr {[lindex [dict get $preamp M3] 2] / 4}]
set first [concat VDD [alternate VDD MIR $quarter] [lrange [alternate VDD OUT [expr {2 * $quarter}]] 1 end] \
    [lrange [alternate VDD MIR $quarter] 1 end] VDD]
set second [concat VDD [alternate VDD OUT $quarter] [lrange [alternate VDD MIR [expr {2 * $quarter}]] 1 end] \
    [lrange [alternate VDD OUT $quarter] 1 end] VDD]
set gates [concat VDD [lrepeat [expr {4 * $quarter}] MIR] VDD]
place pair upper mirror.0 pmos $mirror_w $mirror_l [llength $gates] $first $gates
tie pair
tie mirror.0
wire pair OUT 3.52 low,0 up,2
wire pair TAIL 5.4 low,1
wire pair MIR 6.04 low,2 gate,3 up,0
wire pair BL 1.4 gate,0
wire pair BLB 6.6 gate,1
wire pair VDD {} rail1

# mirror's second row DDCCCCDD, under the PMOS of the short and of the inverter
set y [band mirror $y p p 3 3 3 $mirror_w [lindex [fingers $preamp M8] 0] VDD VDD]
place mirror lower mirror.1 pmos $mirror_w $mirror_l [llength $gates] $second $gates
# the PMOS between the OUT and MIR links, the inverter's drain at the PRE link
dict set bands mirror upper,x 4.0
place mirror upper inverter.p pmos {*}[fingers $preamp M9] 1 {PRE VDD} PRE_N
place mirror upper short.p pmos {*}[fingers $preamp M8] 1 {OUT MIR} PRE_N
tie mirror.1
wire mirror VDD {} rail0 rail1
wire mirror OUT 3.52 low,0 up,0
wire mirror MIR 6.04 low,2 gate,0 up,2
wire mirror PRE_N 2.26 gate,2
wire mirror PRE 4.78 up,1
set preamp_height $y
foreach {net x from to} {
    TAIL 5.4 {tail low,1} {pair low,1}
    OUT 3.52 {tail up,2} {mirror up,0}
    MIR 6.04 {tail up,0} {mirror up,2}
    PRE 4.78 {tail up,1} {mirror up,1}
    PRE_N 2.26 {tail gate,3} {mirror gate,2}
} {
    link $x [dict get $bands {*}$from] [dict get $bands {*}$to]
}
finish $y
pin VBN m4 7.0 [dict get $bands tail gate,1]
pin PAE m4 4.78 [dict get $bands tail gate,0]
pin PRE_N m4 2.26 [dict get $bands tail gate,3]
pin OUT m4 3.52 [dict get $bands tail up,2]
pin MIR m4 6.04 [dict get $bands tail up,0]
pin BL m4 1.4 [dict get $bands pair gate,0]
pin BLB m4 6.6 [dict get $bands pair gate,1]
vwire m4 1.4 [dict get $bands pair gate,0] $y
vwire m4 6.6 [dict get $bands pair gate,1] $y
pin VSS m4 0.4 0
pin VDD m4 7.6 [dict get $bands mirror rail1]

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

# sense_column: the parts stacked from the latch at DOUT's end to the precharge at the bitlines'
proc at_part {part net} {
    global pins base
    lassign [dict get $pins $part $net] layer x y
    return [list $x [expr {$y + $base($part)}]]
}

# a port's strap on Metal5, away from the latch's capacitors
proc strap {net part} {
    global width
    lassign [at_part $part $net] x y
    via via4 $x $y
    hwire m5 $y 0 $width
    box $x $y $x $y
    label $net c m5
}

proc lane {net from to} {
    lassign [at_part $from $net] x y1
    lassign [at_part $to $net] - y2
    vwire m4 $x $y1 $y2
}

start sense_column
set base(sense_latch) 0
# parts keep their own rails, 1 um apart, since each ties its rail to its own stubs
set base(trim_dac) [expr {$latch_height + 1.0}]
set base(preamp) [expr {$base(trim_dac) + $trim_height + 1.0}]
set base(precharge) [expr {$base(preamp) + $preamp_height + 0.6}]
set height [expr {$base(precharge) + $precharge_height}]
foreach part {sense_latch trim_dac preamp precharge} {
    box 0 0 0 0
    select cell [getcell $part child 0 0 parent 0 $base($part)]
    identify $part
}
box 0 0 0 0
select clear

# one well across the gap between the preamp's VDD rail and the precharge
rect nwell 0.2 [expr {$base(preamp) + $preamp_height}] [expr {$width - 0.2}] [expr {$base(precharge) + 0.3}]

# supply lanes, and OUT and MIR from the latch's capacitors to the pair
vwire m4 0.4 0 $height 0.4
vwire m4 [expr {$width - 0.4}] 0 $height 0.4
lane OUT sense_latch preamp
lane MIR sense_latch preamp
# the switching and bias lanes cross the trim on Metal5, away from OUT and MIR
set low [expr {$latch_height + 0.7}]
set high [expr {$base(preamp) - 0.5}]
foreach {net from to} {PRE_N sense_latch precharge VPRE sense_latch precharge PAE trim_dac preamp VBN trim_dac preamp} {
    lassign [at_part $from $net] x y1
    lassign [at_part $to $net] - y2
    set ys [lsort -real [list $y1 $y2 [expr {max($y1, $low)}] $high]]
    vwire m4 $x [lindex $ys 0] [lindex $ys 1]
    vwire m5 $x [expr {[lindex $ys 1] - 0.37}] [expr {[lindex $ys 2] + 0.37}]
    vwire m4 $x [lindex $ys 2] [lindex $ys 3]
    foreach y [lrange $ys 1 2] {
        via via4 $x $y
        vwire m4 $x [expr {$y - 0.37}] [expr {$y + 0.37}]
    }
}
foreach net {BL BLB} {
    lassign [at_part precharge $net] x y
    vwire m4 $x [expr {$base(preamp) + $preamp_height}] $height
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
strap PAE preamp
strap VBN preamp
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
