# run from the project root by layout/layout.mk
# coordinates in um, cell origin at the lower left

file mkdir build/layout
load ninob_switch -silent
units internal
snap internal

source layout/procs.tcl

set nfet nfet_01v8_lvt
set pfet pfet_01v8_lvt

# strip positions
# a short nfet with several fingers alternates its gate contacts between top and bottom,
# which spreads its strips to 0.48 um
proc strip {name k} {
    lassign [dict get $::device $name] x y w l nf
    set pitch [expr {$l < 0.2 && $nf > 1 ? 0.48 : $l + 0.29}]
    return [expr {$x + ($k - $nf / 2.0) * $pitch}]
}

proc contacts {name strips y} {
    foreach k $strips {via [strip $name $k] $y m2}
}

# gate straps above and below, joined by a loop left of the first strip that takes
# the gate's vias. Returns the loop's x
proc gate {name ys} {
    lassign [dict get $::device $name] x y w l nf
    set loop [expr {[strip $name 0] - 0.5}]
    set right [strip $name $nf]
    set low [expr {$y - $w / 2.0 - 0.5}]
    set high [expr {$y + $w / 2.0 + 0.5}]
    rect m1 [expr {$loop - 0.15}] [expr {$y + $w / 2.0 + 0.16}] $right $high
    rect m1 [expr {$loop - 0.15}] $low $right [expr {$y - $w / 2.0 - 0.16}]
    foreach v $ys {
        set low [expr {min($low, $v - 0.2)}]
        set high [expr {max($high, $v + 0.2)}]
    }
    vwire m1 $loop $low $high 0.3
    foreach v $ys {via $loop $v m2}
    return $loop
}

# floor plan
# an nmos row over vss and a pmos row under vdd. From the left: the gates onto inm,
# the gates on ccout, the cal inverter and hold delay, the delay resistor and capacitor
set height 17.4
set yn 3.4
set yp 12.9
set ring_n {1.0 5.8}
set ring_p {9.4 16.4}
set region_a {0.8 13.5}
set region_b {15.5 32.2}
set region_c {34.2 45.6}
set region_d {47.6 52.6}
set x_ref 5.25
set x_fb 9.05
set x_miller 21.9
set x_hold 28.7
set x_hold_dummy 30.7
set x_res 50.1
set y_res 8.8
set x_cap 62.2
set y_cap 8.9
set x_vref 1.6
set x_out 14.5

# m2 tracks in each row, cal and calb symmetric about inm and ccout
set t_cal 1.4
set t_source 0.7
set t_calb -1.4
set t_hold -2.1
set t_hold_late 2.1

# gates onto inm
# reference and feedback gates drawn alike in the same orientation, with inm on strips
# 1 and 3 and the sources on 0, 2 and 4, and a dummy at each row end at the same gap
foreach {name x gate_track} [list xreference $x_ref $t_cal xfeedback $x_fb $t_calb] {
    mos ${name}_n $nfet $x $yn 2.5 0.15 4
    contacts ${name}_n {0 2 4} [expr {$yn + $t_source}]
    contacts ${name}_n {0 2 4} [expr {$yn - $t_source}]
    contacts ${name}_n {1 3} $yn
    gate ${name}_n [expr {$yn + $gate_track}]

    mos ${name}_p $pfet $x $yp 5 0.35 4
    contacts ${name}_p {0 2 4} [expr {$yp + $t_source}]
    contacts ${name}_p {0 2 4} [expr {$yp - $t_source}]
    contacts ${name}_p {1 3} $yp
    gate ${name}_p [expr {$yp - $gate_track}]

    # inm between the rows over the device's centre strip
    vwire m3 $x $yn $yp
    via $x $yn m3 m2
    via $x $yp m3 m2
}
foreach {name type x y w l ring_x} [list \
        inm_dummy_n_left $nfet [expr {$x_ref - 3.08}] $yn 2.5 0.15 [lindex $region_a 0] \
        inm_dummy_n_right $nfet [expr {$x_fb + 3.08}] $yn 2.5 0.15 [lindex $region_a 1] \
        inm_dummy_p_left $pfet [expr {$x_ref - 2.84}] $yp 5 0.35 [lindex $region_a 0] \
        inm_dummy_p_right $pfet [expr {$x_fb + 2.84}] $yp 5 0.35 [lindex $region_a 1]] {
    mos $name $type $x $y $w $l 1
    dummy $name
    hwire m1 $y $ring_x $x 0.6
}

# inm tracks and the port below
set x_inm [expr {($x_ref + $x_fb) / 2.0}]
hwire m2 $yn [expr {[strip xreference_n 1] - 0.2}] [expr {[strip xfeedback_n 3] + 0.2}]
hwire m2 $yp [expr {[strip xreference_p 1] - 0.2}] [expr {[strip xfeedback_p 3] + 0.2}]
vwire m3 $x_inm 0 $yn
via $x_inm $yn m3 m2

# vref from the left edge, both rows joined at the left
foreach {y x1} [list [expr {$yn + $t_source}] [strip xreference_n 4] \
        [expr {$yn - $t_source}] [strip xreference_n 4] \
        [expr {$yp + $t_source}] [strip xreference_p 4] \
        [expr {$yp - $t_source}] [strip xreference_p 4]] {
    hwire m2 $y [expr {$x_vref - 0.2}] [expr {$x1 + 0.2}]
    via $x_vref $y m3 m2
}
hwire m2 [expr {$yn + $t_source}] 0 $x_vref
vwire m3 $x_vref [expr {$yn - $t_source}] [expr {$yp + $t_source}]

ring p [lindex $region_a 0] [lindex $ring_n 0] [lindex $region_a 1] [lindex $ring_n 1]
ring n [lindex $region_a 0] [lindex $ring_p 0] [lindex $region_a 1] [lindex $ring_p 1]

# gates on ccout
# miller gate, then the hold gate with its charge dummy beside it, ccout on the centre track
mos xmiller_n $nfet $x_miller $yn 2 0.15 16
contacts xmiller_n [evens 16] [expr {$yn + $t_source}]
contacts xmiller_n [evens 16] [expr {$yn - $t_source}]
contacts xmiller_n [odds 16] $yn
gate xmiller_n [expr {$yn + $t_calb}]

mos xmiller_p $pfet $x_miller $yp 4 0.35 16
contacts xmiller_p [evens 16] [expr {$yp + $t_source}]
contacts xmiller_p [evens 16] [expr {$yp - $t_source}]
contacts xmiller_p [odds 16] $yp
gate xmiller_p [expr {$yp + $t_cal}]

mos xhold $pfet $x_hold $yp 3 0.35 2
contacts xhold {0 2} [expr {$yp + $t_source}]
contacts xhold {0 2} [expr {$yp - $t_source}]
contacts xhold 1 $yp

mos xhold_dummy $pfet $x_hold_dummy $yp 2.25 0.35 1
contacts xhold_dummy {0 1} $yp

# hold below and hold_late above, each on one gate contact row and clear of the ccout
# strips, so that the two edges couple into ccout alike
set hold_gate [expr {[strip xhold 0] + 0.32}]
set hold_y [expr {$yp + $t_hold}]
set hold_edge [expr {[edge xhold bottom] - 0.16}]
rect m1 [strip xhold 0] [expr {$hold_edge - 0.34}] [strip xhold 2] $hold_edge
vwire m1 $hold_gate [expr {$hold_y - 0.2}] $hold_edge 0.3
via $hold_gate $hold_y m2
set hold_dummy_gate $x_hold_dummy
set hold_late_y [expr {$yp + $t_hold_late}]
vwire m1 $hold_dummy_gate [expr {[edge xhold_dummy top] + 0.205}] [expr {$hold_late_y + 0.2}] 0.3
via $hold_dummy_gate $hold_late_y m2

# grow the unused gate contacts away from the strips, because alone they are under the
# metal1 area rule
foreach x [list $hold_gate [expr {$hold_gate + 0.64}]] {
    rect m1 [expr {$x - 0.155}] [expr {[edge xhold top] + 0.205}] [expr {$x + 0.155}] [expr {[edge xhold top] + 0.505}]
}
rect m1 [expr {$hold_dummy_gate - 0.155}] [expr {[edge xhold_dummy bottom] - 0.505}] \
    [expr {$hold_dummy_gate + 0.155}] [expr {[edge xhold_dummy bottom] - 0.205}]

# ccout tracks and the port below
hwire m2 $yn [expr {[strip xmiller_n 1] - 0.2}] [expr {[strip xmiller_n 15] + 0.2}]
hwire m2 $yp [expr {[strip xmiller_p 1] - 0.2}] [expr {[strip xhold_dummy 1] + 0.2}]
vwire m3 $x_miller 0 $yp
via $x_miller $yn m3 m2
via $x_miller $yp m3 m2

# out from the feedback gate to the miller and hold gates, and up to the top edge
foreach side {1 -1} {
    set y [expr {$yn + $side * $t_source}]
    hwire m2 $y [expr {[strip xfeedback_n 0] - 0.2}] [expr {[strip xmiller_n 16] + 0.2}]
    via $x_out $y m3 m2
    set y [expr {$yp + $side * $t_source}]
    hwire m2 $y [expr {[strip xfeedback_p 0] - 0.2}] [expr {[strip xhold 2] + 0.2}]
    via $x_out $y m3 m2
}
vwire m3 $x_out [expr {$yn - $t_source}] $height

ring p [lindex $region_b 0] [lindex $ring_n 0] [lindex $region_b 1] [lindex $ring_n 1]
ring n [lindex $region_b 0] [lindex $ring_p 0] [lindex $region_b 1] [lindex $ring_p 1]

# cal inverter and hold delay
# one column per inverter with the output on its left strip and the source tabbed to
# the ring, input and output rising between the rows on metal3
set columns {xinv 2 4  xdelay3 1 2  xdelay2 1 2  xdelay1 1 2}
set column_x 36.0
foreach {name w_n w_p} $columns {
    dict set column $name $column_x
    mos ${name}_n $nfet $column_x $yn $w_n 0.15 1
    mos ${name}_p $pfet $column_x $yp $w_p 0.35 1
    foreach {part y w tab_x} [list n $yn $w_n 0.55 p $yp $w_p 0.65] {
        set loop [gate ${name}_$part {}]
        hwire m1 $y [expr {$column_x - 1.15}] $loop 0.3
        via [expr {$column_x - 1.15}] $y m3
        via [strip ${name}_$part 0] $y m3
        rect m1 [expr {[strip ${name}_$part 1] - 0.115}] [expr {$y - $w / 2.0}] \
            [expr {$column_x + $tab_x + 0.3}] [expr {$y + $w / 2.0}]
    }
    rect m1 [expr {$column_x + 0.55}] [lindex $ring_n 0] [expr {$column_x + 0.85}] [expr {$yn - $w_n / 2.0}]
    rect m1 [expr {$column_x + 0.65}] [expr {$yp + $w_p / 2.0}] [expr {$column_x + 0.95}] [lindex $ring_p 1]
    set column_x [expr {$column_x + 2.6}]
}
proc input {name} {return [expr {[dict get $::column $name] - 1.15}]}
proc output {name} {return [expr {[dict get $::column $name] - 0.27}]}

# risers, each spanning the tracks it meets
foreach {x y0 y1 width} [list \
        [input xinv] $yn [expr {$yp + $t_cal}] 0.4 \
        [output xinv] [expr {$yn + $t_calb}] $yp 0.5 \
        [input xdelay3] $yn $yp 0.4 \
        [output xdelay3] $yn [expr {$yp + $t_hold_late}] 0.5 \
        [input xdelay2] $yn $yp 0.4 \
        [output xdelay2] $yn $yp 0.5 \
        [input xdelay1] $yn $yp 0.4 \
        [output xdelay1] $yn $yp 0.5] {
    vwire m3 $x $y0 $y1 $width
}

# cal and calb along both rows to the inverter
foreach {y x0 x1} [list \
        [expr {$yn + $t_cal}] 0 [input xinv] \
        [expr {$yn + $t_calb}] [expr {[strip xreference_n 0] - 0.9}] [output xinv] \
        [expr {$yp + $t_cal}] [expr {[strip xreference_p 0] - 0.9}] [input xinv] \
        [expr {$yp + $t_calb}] [expr {[strip xreference_p 0] - 0.9}] [output xinv]] {
    hwire m2 $y $x0 [expr {$x1 + 0.2}]
    via $x1 $y m3 m2
}

# hold and hold_late back to the hold gate and its dummy
hwire m2 [expr {$yp + $t_hold}] [expr {$hold_gate - 0.2}] [expr {[output xdelay2] + 0.2}]
via [output xdelay2] [expr {$yp + $t_hold}] m3 m2
hwire m2 [expr {$yp + $t_hold_late}] [expr {$hold_dummy_gate - 0.2}] [expr {[output xdelay3] + 0.2}]
via [output xdelay3] [expr {$yp + $t_hold_late}] m3 m2

# chain between the rows: holdb, hold, then cal and cal_slow out to the resistor
set terminal_cal [expr {$x_res - 1.245}]
set terminal_slow [expr {$x_res + 1.245}]
foreach {y x0 x1} [list \
        6.5 [input xdelay2] [output xdelay1] \
        7.2 [input xdelay3] [output xdelay2] \
        7.9 [input xinv] $terminal_cal \
        8.6 [input xdelay1] $terminal_slow] {
    hwire m2 $y [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
    via $x0 $y m3 m2
    via $x1 $y m3 m2
}

ring p [lindex $region_c 0] [lindex $ring_n 0] [lindex $region_c 1] [lindex $ring_n 1]
ring n [lindex $region_c 0] [lindex $ring_p 0] [lindex $region_c 1] [lindex $ring_p 1]

# delay resistor
# four-finger snake of 13.45 um fingers, which extracts as 50.03 um because the bends count short
place xdelay_r res_high_po_0p35 $x_res $y_res {w 0.35 l 13.45 nx 4 snake 1 guard 0}
set terminal_y [expr {$y_res - 5.645}]
foreach x [list $terminal_cal $terminal_slow] {
    rect mcon [expr {$x - 0.085}] [expr {$terminal_y - 0.95}] [expr {$x + 0.085}] [expr {$terminal_y + 0.95}]
    rect m1 [expr {$x - 0.16}] [expr {$terminal_y - 1.01}] [expr {$x + 0.16}] [expr {$terminal_y + 1.01}]
    via $x $terminal_y m3
}
vwire m3 $terminal_cal $terminal_y 7.9
vwire m3 $terminal_slow $terminal_y 8.6
ring p [lindex $region_d 0] [lindex $ring_n 0] [lindex $region_d 1] 16.6

# delay capacitor
# the top plate's metal4 is a narrow strap, since magic counts metal4 over the bottom
# plate as capacitance between the plates
place xdelay_c cap_mim_m3_1 $x_cap $y_cap {w 16 l 16 ccov 10}
via $terminal_slow 8.6 m4 m3
hwire m4 8.6 $terminal_slow [expr {$x_cap - 0.73}] 0.5
set plate_left [expr {$x_cap - 8.93}]
rect m3 $plate_left 0.1 [expr {$x_cap - 4.6}] [expr {$y_cap - 8.1}]
for {set x [expr {$plate_left + 0.4}]} {$x < $x_cap - 4.8} {set x [expr {$x + 0.8}]} {via $x 0.4 m3}

# supplies
rect m1 0 0 [expr {$x_cap - 4.6}] [lindex $ring_n 0]
rect m1 0 [lindex $ring_p 1] [expr {[lindex $region_c 1] + 0.25}] $height

# ports in the subcircuit's order, at the cell edge
pin vdd m1 1 2.0 [expr {$height - 0.5}] 4.0 $height
pin vss m1 2 2.0 0 4.0 0.5
pin cal m2 3 0 [expr {$yn + $t_cal - 0.2}] 0.5 [expr {$yn + $t_cal + 0.2}]
pin vref m2 4 0 [expr {$yn + $t_source - 0.2}] 0.5 [expr {$yn + $t_source + 0.2}]
pin out m3 5 [expr {$x_out - 0.2}] [expr {$height - 0.5}] [expr {$x_out + 0.2}] $height
pin inm m3 6 [expr {$x_inm - 0.2}] 0 [expr {$x_inm + 0.2}] 0.5
pin ccout m3 7 [expr {$x_miller - 0.2}] 0 [expr {$x_miller + 0.2}] 0.5

select top cell
gds write build/layout/ninob_switch.gds
quit -noprompt
