# run from the project root by layout/layout.mk
# coordinates in um, cell origin at the lower left

file mkdir build/layout
load ninob_amp -silent
units internal
snap internal

source layout/procs.tcl

set nfet nfet_01v8_lvt
set pfet pfet_01v8_lvt

# floor plan
# first stage in a column on the left: tails, quad with cascodes, mirror load
# second stage in the middle column, miller capacitor and nulling resistor on the right
set width 147.0
set height 69.7
set xq 31.0
set yt 8.0
set yq2 19.0
set yq1 26.2
set yc 31.7
set yl 44.6
set top_b 59.8
set trim_up_y 61.1
set cascode_bias_y 35.25
set stage_gap_y 45.45
set column_gap_x 62.5

# tails and cascode diodes
# a b a b with the diodes in the middle, sources on one vss strap
set tail_row {
    tail_dummy_left D -25.39  xta1 a -21.79  xtb1 b -18.19  xta2 a -14.59  xtb2 b -10.99
    xta3 a -7.39  xdiode_b db -2.79  xdiode_a da 2.79  xtb3 b 7.39  xta4 a 10.99
    xtb4 b 14.59  xta5 a 18.19  xtb5 b 21.79  tail_dummy_right D 25.39
}
set tail_strap {a 0.4 b -0.4}
foreach {name role dx} $tail_row {
    set x [expr {$xq + $dx}]
    # source on the outer strip, drain towards the centre
    set source [expr {$dx < 0 ? 0 : 1}]
    set drain [expr {1 - $source}]
    switch $role {
        D {
            mos $name $nfet $x $yt 8 2 1
            dummy $name
            hwire m1 $yt [expr {$xq + ($dx < 0 ? -27.8 : 27.8)}] $x 0.6
        }
        a - b {
            mos $name $nfet $x $yt 8 2 1
            vias $name $source [expr {$yt - 2.5}]
            vias $name $drain [expr {$yt + [dict get $tail_strap $role]}]
        }
        da - db {
            mos $name $nfet $x $yt 1.5 4 1
            vias $name $source [expr {$yt + [dict get $tail_strap [string index $role 1]]}]
            vwire m1 [sd $name $drain] [edge $name top] [expr {[edge $name top] + 0.5}] 0.23
        }
    }
}

# diode drains and gates in one bridge, cascode bias taken up from its middle
rect m1 [expr {$xq - 4.77}] [expr {$yt + 0.91}] [expr {$xq + 4.77}] [expr {$yt + 1.25}]
via $xq [expr {$yt + 1.08}] m3

# nbias strap over the tail gates, clear above the shorter diodes
rect m1 [expr {$xq - 22.77}] [expr {$yt + 4.16}] [expr {$xq + 22.77}] [expr {$yt + 4.5}]
foreach {net dy} $tail_strap {hwire m2 [expr {$yt + $dy}] [expr {$xq - 21}] [expr {$xq + 21}]}

# tail names, which the fault copies use to find pair a in the extracted netlist
foreach {net dy} $tail_strap {
    set y [expr {$yt + $dy}]
    box values [n [expr {$xq - 20.8}]] [n [expr {$y - 0.1}]] [n [expr {$xq - 20.6}]] [n [expr {$y + 0.1}]]
    label tail_$net c m2
}
rail [expr {$yt - 2.5}] [expr {$xq - 27.8}] [expr {$xq + 27.8}]
ring p [expr {$xq - 27.8}] [expr {$yt - 6.2}] [expr {$xq + 27.8}] [expr {$yt + 5.5}]

# input quad
# rows A B B A over B A A B, a = xq1 xq2, b = xq3 xq4, halves of two fingers;
# inp, inm, pair a and pair b all have their centroid on the array centre
set quad {
    xq1_1 1 0 inp up a  xq3_1 1 1 inp up b  xq4_1 1 2 inm down b  xq2_1 1 3 inm down a
    xq4_2 2 0 inm down b  xq2_2 2 1 inm down a  xq1_2 2 2 inp up a  xq3_2 2 3 inp up b
}
set row_y [dict create 1 $yq1 2 $yq2]
# strap offsets, row 2 mirrors row 1 about the gate channel
set strap {1 {up 1.5 down 0.5 a -0.5 b -1.5} 2 {a 1.5 b 0.5 up -0.5 down -1.5}}
# inp and inm tracks of equal length, each crossed by the other's two long stubs
set channel {inp 23.0 inm 22.2}
foreach {name row slot gate drain source} $quad {
    set x [expr {$xq + ($slot - 1.5) * 5.6}]
    set y [dict get $row_y $row]
    mos $name $nfet $x $y 4 2 2
    vias $name 1 [expr {$y + [dict get $strap $row $drain]}]
    vias $name {0 2} [expr {$y + [dict get $strap $row $source]}]
    # row 1 reaches the channel from its bottom gate strap, row 2 from its top one
    set track [dict get $channel $gate]
    if {$row == 1} {
        bar $name bottom
        set stub [expr {$x - 0.6}]
        vwire m1 $stub [expr {$track - 0.13}] [bar_y $name bottom] 0.3
    } else {
        bar $name top
        set stub [expr {$x + 0.6}]
        vwire m1 $stub [bar_y $name top] [expr {$track + 0.13}] 0.3
    }
    via $stub $track m2
}
foreach row {1 2} {
    set y [dict get $row_y $row]
    foreach {side slot} {left -1 right 4} {
        set name quad_dummy_${side}_$row
        set x [expr {$xq + ($slot - 1.5) * 5.6}]
        mos $name $nfet $x $y 4 2 2
        dummy $name
        hwire m1 $y [expr {$xq + ($slot < 0 ? -19.8 : 19.8)}] $x 0.6
    }
    foreach {net dy} [dict get $strap $row] {
        hwire m2 [expr {$y + $dy}] [expr {$xq - 18.8}] [expr {$xq + 18.8}]
    }
}
foreach {net y} $channel {hwire m2 $y 0 [expr {$xq + 9.5}]}

# quad cascodes above their drains
mos xcas_up $nfet [expr {$xq - 5.6}] $yc 4 0.5 8
mos xcas_down $nfet [expr {$xq + 5.6}] $yc 4 0.5 8
foreach name {xcas_up xcas_down} {
    vias $name [evens 8] [expr {$yc - 1.0}]
    vias $name [odds 8] [expr {$yc + 1.0}]
}
rect m1 [expr {$xq - 8.595}] [expr {$yc + 2.16}] [expr {$xq + 8.595}] [expr {$yc + 2.5}]
hwire m2 [expr {$yc - 1.0}] [expr {$xq - 17.7}] [expr {$xq - 2.24}]
hwire m2 [expr {$yc - 1.0}] [expr {$xq + 2.24}] [expr {$xq + 17.7}]
hwire m2 [expr {$yc + 1.0}] [expr {$xq - 8.17}] [expr {$xq - 2.6}]
hwire m2 [expr {$yc + 1.0}] [expr {$xq + 2.6}] [expr {$xq + 8.17}]

# quad drains and tails up the sides of the quad
set risers [list \
    [expr {$xq - 17.5}] [list [expr {$yq2 - 0.5}] [expr {$yq1 + 1.5}] [expr {$yc - 1.0}]] \
    [expr {$xq + 17.5}] [list [expr {$yq2 - 1.5}] [expr {$yq1 + 0.5}] [expr {$yc - 1.0}]] \
    [expr {$xq - 18.5}] [list [expr {$yt + 0.4}] [expr {$yq2 + 1.5}] [expr {$yq1 - 0.5}]] \
    [expr {$xq + 18.5}] [list [expr {$yt - 0.4}] [expr {$yq2 + 0.5}] [expr {$yq1 - 1.5}]]]
foreach {x ys} $risers {
    vwire m3 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via $x $y m3 m2}
}

# cascode bias up the centre line, and out to its source
vwire m3 $xq [expr {$yt + 1.08}] [expr {$yc + 2.33}]
via $xq [expr {$yc + 2.33}] m3
via [expr {$xq + 8.3}] [expr {$yc + 2.33}] m2
vwire m2 [expr {$xq + 8.3}] [expr {$yc + 2.33}] $cascode_bias_y
ring p [expr {$xq - 19.8}] 15.4 [expr {$xq + 19.8}] 35.0

# the quad's ring reaches vss through metal at both sides, not only through the substrate
foreach x [list [expr {$xq - 19.8}] [expr {$xq + 19.8}]] {vwire m1 $x [expr {$yt + 5.5}] 15.4 0.5}

# mirror load
# d u d u u d u d between dummies, common centroid
set load_row {D d u d u u d u d D}
set load_strap {u -1.0 d 1.0}
for {set i 0} {$i < 10} {incr i} {
    set role [lindex $load_row $i]
    set x [expr {$xq + ($i - 4.5) * 5.6}]
    set name [dict get {D load_dummy u xload_up d xload_down} $role]_$i
    mos $name $pfet $x $yl 10 2 2
    if {$role eq "D"} {
        dummy $name
        hwire m1 $yl [expr {$xq + ($i == 0 ? -28.8 : 28.8)}] $x 0.6
    } else {
        vias $name {0 2} [expr {$yl - 2.5}]
        vias $name 1 [expr {$yl + [dict get $load_strap $role]}]
    }
}
rect m1 [expr {$xq - 21.725}] [expr {$yl + 5.16}] [expr {$xq + 21.725}] [expr {$yl + 5.5}]
hwire m2 [expr {$yl - 1.0}] [expr {$xq - 19.9}] 61.8
hwire m2 [expr {$yl + 1.0}] [expr {$xq - 19.9}] [expr {$xq + 19.9}]
rail [expr {$yl - 2.5}] [expr {$xq - 28.8}] [expr {$xq + 28.8}]
ring n [expr {$xq - 28.8}] [expr {$yl - 7.2}] [expr {$xq + 28.8}] [expr {$yl + 6.5}]

# trim_up and trim_down rise as mirror images from the cascodes to the top edge,
# each over a vdd strip of the two centre load units
set riser 5.09
foreach {x strap} [list [expr {$xq - $riser}] [expr {$yl - 1.0}] [expr {$xq + $riser}] [expr {$yl + 1.0}]] {
    vwire m3 $x [expr {$yc + 1.0}] $height
    via $x [expr {$yc + 1.0}] m3 m2
    via $x $strap m3 m2
}
via [expr {$xq + $riser}] [expr {$yl + 5.33}] m3

# trim_up over to the driver gate and the nulling resistor
vwire m3 61.6 [expr {$yl - 1.0}] $trim_up_y
via 61.6 [expr {$yl - 1.0}] m3 m2
via 61.6 $trim_up_y m3 m2
hwire m2 $trim_up_y 61.6 115.3

# second stage, nmos
# sink in four rows with tap lines between them, mirror and sink bias stack to the right,
# sink cascode above those
set sink_rows {
    xsink_1 13 8.0 8.0 5.5  xsink_2 13 18.2 18.2 15.7  xsink_3 13 28.4 26.4 28.4
    xsink_4 12 38.6 38.6 36.1
}
foreach {name nf y drain source} $sink_rows {
    # every row starts on the same strip
    mos $name $nfet [expr {64.945 + $nf * 1.145}] $y 8 2 $nf
    vias $name [odds $nf] $drain
    vias $name [evens $nf] $source
    hwire m2 $drain [expr {[sd $name 1] - 0.2}] 98.55 0.8
    via 64.35 [bar_y $name top] m3
}
bar xsink_1 top 64.1 105.02
bar xsink_2 top 64.1
bar xsink_3 top 64.1
bar xsink_4 top 64.1
rail 5.5 63.5 112.3 0.8
foreach {name nf y} {xsink_2 13 15.7 xsink_3 13 28.4 xsink_4 12 36.1} {
    hwire m2 $y 63.5 [expr {[sd $name $nf] + 0.2}] 0.8
    via 63.5 $y m2
}
foreach y {13.15 23.35 33.55} {ptap 63.5 [expr {[sd xsink_1 13] + 0.5}] $y}

mos xref1 $nfet 100.44 8.0 8 2 1
mos xref2 $nfet 104.04 8.0 8 2 1
mos xsink_stack_bottom $nfet 107.64 8.0 8 2 1
mos xsink_stack_top $nfet 110.47 8.0 3 0.5 1
foreach name {xref1 xref2 xsink_stack_bottom} {vias $name 0 5.5}
vias xref1 1 8.0
vias xref2 1 8.0
hwire m2 8.0 101.385 105.385
diode xsink_stack_bottom 1
rect m1 [expr {[sd xsink_stack_bottom 1] - 0.115}] 7.0 [expr {[sd xsink_stack_top 0] + 0.115}] 7.4
diode xsink_stack_top 1

mos xsink_cascode $nfet 104.0 36.2 12 0.5 10
vias xsink_cascode [evens 10] 33.2
vias xsink_cascode [odds 10] 40.7
hwire m2 33.2 97.75 108.15 0.8
hwire m2 40.7 83.73 107.36 0.8
bar xsink_cascode top {} 108.85

# sink drain joins the four rows and the cascode
vwire m3 98.15 7.7 38.9 0.8
foreach y {8.0 18.2 26.4 33.2 38.6} {via 98.15 $y m3 m2 0.6 0.6}

# nbias from the tails to the sink rows and the port
hwire m2 [expr {$yt + 4.33}] [expr {$xq + 22.5}] 64.35
via [expr {$xq + 22.5}] [expr {$yt + 4.33}] m2
vwire m3 64.35 0 [bar_y xsink_4 top]
ring p 63.5 1.8 112.3 44.1

# second stage, pmos
# driver, then the bias mirror and its two sources, tops aligned on one gate strap height
mos xdrive $pfet 74.065 [expr {$top_b - 5.5}] 11 0.85 16
mos xpsource $pfet 90.055 [expr {$top_b - 3.625}] 7.25 2 4
mos xpmirror $pfet 100.505 [expr {$top_b - 4.0}] 8 2 4
mos xpsource_sink $pfet 108.665 [expr {$top_b - 3.75}] 7.5 2 2
set vdd_b [expr {$top_b - 5.5}]
vias xdrive [evens 16] $vdd_b
foreach {name nf} {xpsource 4 xpmirror 4 xpsource_sink 2} {vias $name [evens $nf] $vdd_b}
rail $vdd_b 63.5 112.3 1.0
bar xdrive top
bar xpsource top {} [expr {[sd xpsource_sink 2] - 0.165}]
diode xpmirror 1
diode xpmirror 3
ring n 63.5 46.8 112.3 62.2

# driver gate from trim_up
vwire m1 65.5 [expr {$top_b + 0.5}] [expr {$trim_up_y + 0.13}] 0.3
via 65.5 $trim_up_y m2

# output, wide from the driver and the cascode up to the top edge
set out_x 84.33
foreach y [list [expr {$top_b - 3.0}] [expr {$top_b - 8.0}]] {
    vias xdrive [odds 16] $y
    hwire m2 $y [expr {[sd xdrive 1] - 0.3}] [expr {$out_x + 0.6}] 1.0
    via $out_x $y m3 m2 0.8 0.6
}
via $out_x 40.7 m3 m2 0.8 0.6
vwire m3 $out_x 40.7 $height 1.2

# pmirror down to the reference devices
set pmirror_x [sd xpmirror 3]
via $pmirror_x [bar_y xpmirror top] m3
via $pmirror_x 8.0 m3 m2
vwire m3 $pmirror_x 8.0 [bar_y xpmirror top]

# cascode bias from its source to the quad, along the gaps between the rings
set cascode_bias_tap [expr {$top_b - 2.0}]
set cascode_bias_x [sd xpsource 1]
vias xpsource {1 3} $cascode_bias_tap
hwire m2 $cascode_bias_tap [expr {$cascode_bias_x - 0.2}] [expr {[sd xpsource 3] + 0.2}]
via $cascode_bias_x $cascode_bias_tap m3 m2
vwire m3 $cascode_bias_x $stage_gap_y $cascode_bias_tap
via $cascode_bias_x $stage_gap_y m3 m2
hwire m2 $stage_gap_y [expr {$column_gap_x - 0.2}] $cascode_bias_x
vwire m2 $column_gap_x $cascode_bias_y $stage_gap_y
hwire m2 $cascode_bias_y [expr {$xq + 8.3}] [expr {$column_gap_x + 0.2}]

# sink bias from its source to the cascode gate and the stack
set sink_bias_x [sd xpsource_sink 1]
via $sink_bias_x $cascode_bias_tap m3
via $sink_bias_x [bar_y xsink_cascode top] m3
vwire m3 $sink_bias_x [bar_y xsink_stack_top top] $cascode_bias_tap
via $sink_bias_x [bar_y xsink_stack_top top] m3 m2
hwire m2 [bar_y xsink_stack_top top] $sink_bias_x 110.6
via 110.6 [bar_y xsink_stack_top top] m2

# compensation
# nulling resistor between trim_up and the top plates, no signal under the plates on metal3
place xnull res_high_po_1p41 115.3 [expr {$trim_up_y - 4.0}] {w 1.41 l 6 guard 0}
via 115.3 $trim_up_y m2
via 115.3 [expr {$trim_up_y - 8.0}] m4
rect m3 115.05 [expr {$trim_up_y - 8.25}] 115.55 [expr {$trim_up_y - 7.75}]
# the top plates take metal4 as one centre strap each, because magic reads metal4 over the
# bottom plate as coupling between the plates, through the top plate that shields it
place xmiller1 cap_mim_m3_1 131.8 15.0 {w 27.25 l 27.25 ccov 10}
place xmiller2 cap_mim_m3_1 131.8 44.65 {w 27.25 l 27.25 ccov 10}
hwire m4 [expr {$trim_up_y - 8.0}] 115.3 118.5 1.0
vwire m4 118.0 [expr {$trim_up_y - 8.5}] 60.0 1.0
hwire m4 60.0 117.5 132.3 1.0
vwire m4 131.8 1.5 60.5 1.0
rect m4 145.855 1.235 146.335 58.415

# supplies
rect m1 [expr {$xq - 28.05}] 0 112.55 1.8
rect m1 [expr {$xq - 28.05}] [expr {$height - 1.5}] 112.55 $height
rect m1 [expr {$xq - 26.0}] [expr {$yl + 6.5}] [expr {$xq - 23.0}] $height
rect m1 [expr {$xq + 23.0}] [expr {$yl + 6.5}] [expr {$xq + 26.0}] $height
rect m1 66.0 62.2 69.0 $height
rect m1 106.0 62.2 109.0 $height

# ports in the subcircuit's order, at the cell edge
pin vdd m1 1 10.0 [expr {$height - 0.5}] 12.0 $height
pin vss m1 2 10.0 0 12.0 0.5
pin inp m2 3 0 [expr {23.0 - 0.2}] 0.5 [expr {23.0 + 0.2}]
pin inm m2 4 0 [expr {22.2 - 0.2}] 0.5 [expr {22.2 + 0.2}]
pin out m3 5 [expr {$out_x - 0.6}] [expr {$height - 0.5}] [expr {$out_x + 0.6}] $height
pin ccout m4 6 145.855 28.83 $width 30.83
pin trim_up m3 7 [expr {$xq - $riser - 0.2}] [expr {$height - 0.5}] [expr {$xq - $riser + 0.2}] $height
pin trim_down m3 8 [expr {$xq + $riser - 0.2}] [expr {$height - 0.5}] [expr {$xq + $riser + 0.2}] $height
pin nbias m3 9 64.15 0 64.55 0.5

select top cell
gds write build/layout/ninob_amp.gds
quit -noprompt
