# drawing procedures that every block's layout script sources
# coordinates in um, cell origin at the lower left; a script loads its cell,
# sets units and snap to internal, then sources this file

proc n {value} {return [expr {int(round($value * 200.0))}]}

proc rect {layer x0 y0 x1 y1} {
    box values [n [expr {min($x0, $x1)}]] [n [expr {min($y0, $y1)}]] \
        [n [expr {max($x0, $x1)}]] [n [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.4}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# via stack centred on x y, from metal1 (or metal2) up to the top layer
proc via {x y top {bottom m1} {width 0} {height 0}} {
    set cuts {m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32}}
    set layers {m1 m2 m3 m4}
    for {set i [lsearch $layers $bottom]} {[lindex $layers $i] ne $top} {incr i} {
        lassign [dict get $cuts [lindex $layers $i]] kind size
        set half_w [expr {max($width, $size) / 2.0}]
        set half_h [expr {max($height, $size) / 2.0}]
        box values [n [expr {$x - $half_w}]] [n [expr {$y - $half_h}]] \
            [n [expr {$x + $half_w}]] [n [expr {$y + $half_h}]]
        sky130::${kind}_draw
    }
}

# kit device placed with its centre at x y, optionally turned (90, 180, 270) or mirrored (h, v)
proc place {name type x y parameters {orientation {}}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name \
        {*}[dict merge [sky130::sky130_fd_pr__${type}_defaults] $parameters]
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def {*}$orientation child 0 0 parent [n $x] [n $y]
    identify $name
    select clear
}

# both gate contacts are kept on every device: with one, the generator moves the device
# off its centre
proc mos {name type x y w l nf} {
    global device
    place $name $type $x $y [list w $w l $l nf $nf guard 0]
    dict set device $name [list $x $y $w $l $nf]
}

# x of source/drain strip k, counted from the left
# multi-finger devices under l = 0.2 are drawn 0.48 um apart, with gate contacts alternating
# top and bottom, so this pitch and bar do not fit them
proc sd {name k} {
    lassign [dict get $::device $name] x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc edge {name side} {
    lassign [dict get $::device $name] x y w
    return [expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]
}

# centre line of the gate strap above (top) or below (bottom) the device
proc bar_y {name side} {
    return [expr {[edge $name $side] + ($side eq "top" ? 0.33 : -0.33)}]
}

# gate strap over every finger's poly contact, optionally stretched to x0 x1
proc bar {name side {x0 {}} {x1 {}}} {
    lassign [dict get $::device $name] x y w l nf
    set pad [expr {$l / 2.0 - 0.02}]
    set left [expr {$x + (0.5 - $nf / 2.0) * ($l + 0.29) - $pad}]
    set right [expr {$x + ($nf / 2.0 - 0.5) * ($l + 0.29) + $pad}]
    if {$x0 ne {}} {set left [expr {min($left, $x0)}]}
    if {$x1 ne {}} {set right [expr {max($right, $x1)}]}
    set e [edge $name $side]
    if {$side eq "top"} {
        rect m1 $left [expr {$e + 0.16}] $right [expr {$e + 0.5}]
    } else {
        rect m1 $left [expr {$e - 0.5}] $right [expr {$e - 0.16}]
    }
}

# a diode: strip k climbs into the top gate strap
proc diode {name k} {
    set x [sd $name $k]
    bar $name top [expr {$x - 0.115}] [expr {$x + 0.115}]
    vwire m1 $x [edge $name top] [expr {[edge $name top] + 0.5}] 0.23
}

proc vias {name strips y {top m2}} {
    foreach k $strips {via [sd $name $k] $y $top}
}

# dummy: gate, source and drain shorted in one metal1 plate
proc dummy {name} {
    lassign [dict get $::device $name] x y w l nf
    rect m1 [expr {[sd $name 0] - 0.115}] [expr {$y - $w / 2.0 - 0.39}] \
        [expr {[sd $name $nf] + 0.115}] [expr {$y + $w / 2.0 + 0.39}]
}

proc evens {nf} {set list {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend list $k}; return $list}
proc odds {nf} {set list {}; for {set k 1} {$k <= $nf} {incr k 2} {lappend list $k}; return $list}

# guard ring on the box's centre line: p taps on vss, or n well with n taps on vdd
proc ring {kind x0 y0 x1 y1} {
    box values [n $x0] [n $y0] [n $x1] [n $y1]
    if {$kind eq "p"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach y [list $y0 $y1] {
        rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
        hwire m1 $y [expr {$x0 - 0.25}] [expr {$x1 + 0.25}] 0.5
    }
    foreach x [list $x0 $x1] {
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
        vwire m1 $x [expr {$y0 - 0.25}] [expr {$y1 + 0.25}] 0.5
    }
}

# p-tap line between rows, tied into the ring sides at x0 and x1
proc ptap {x0 x1 y} {
    box values [n [expr {$x0 + 0.8}]] [n [expr {$y - 0.085}]] [n [expr {$x1 - 0.8}]] [n [expr {$y + 0.085}]]
    sky130::subconn_draw
    rect mcon [expr {$x0 + 0.8}] [expr {$y - 0.085}] [expr {$x1 - 0.8}] [expr {$y + 0.085}]
    hwire m1 $y $x0 $x1 0.5
}

# metal2 strap between two ring sides, dropped onto both
proc rail {y x0 x1 {width 0.4}} {
    hwire m2 $y $x0 $x1 $width
    via $x0 $y m2
    via $x1 $y m2
}

proc pin {name layer index x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}
