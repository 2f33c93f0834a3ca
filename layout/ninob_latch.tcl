# run from the project root by layout/layout.mk
# coordinates in um, cell origin at the lower left

file mkdir build/layout
load ninob_latch -silent
units internal
snap internal

source layout/procs.tcl

set nlvt nfet_01v8_lvt
set plvt pfet_01v8_lvt
set nfet nfet_01v8

# metal1 over a gate contact that no strap reaches, too small on its own for the area rule
proc cover {name side} {
    lassign [dict get $::device $name] x y w l nf
    set e [edge $name $side]
    set s [expr {$side eq "top" ? 1 : -1}]
    for {set i 0} {$i < $nf} {incr i} {
        set xf [expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}]
        rect m1 [expr {$xf - 0.18}] [expr {$e + $s * 0.16}] [expr {$xf + 0.18}] [expr {$e + $s * 0.5}]
    }
}

# via stack up to metal4 with enough metal3 between for the area rule
proc via_m4 {x y {bottom m1}} {
    via $x $y m4 $bottom
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.165}] [expr {$x + 0.4}] [expr {$y + 0.165}]
}

# set-reset column: pmos over nmos, both gates on one metal3 link beside them
proc gate_column {pmos pnf nmos x y_p y_n link_side} {
    mos $pmos pfet_01v8_lvt $x $y_p 1 0.35 $pnf
    mos $nmos nfet_01v8 $x $y_n 1 0.15 1
    set link_x [expr {$x + $link_side * 0.45}]
    set reach [expr {$link_x + $link_side * 0.18}]
    if {$link_side < 0} {
        bar $pmos bottom $reach {}
        bar $nmos top $reach {}
    } else {
        bar $pmos bottom {} $reach
        bar $nmos top {} $reach
    }
    bar $pmos top
    cover $nmos bottom
    via $link_x [bar_y $pmos bottom] m3
    via $link_x [bar_y $nmos top] m3
    vwire m3 $link_x [bar_y $nmos top] [bar_y $pmos bottom] 0.3
    return $link_x
}

# floor plan
# core on the axis between the two input networks, set-reset stage beyond the right one
set xa 31.95
set height 27.4
set vdd_y 26.3
set yr 1.45
set yc 15.1
set cap_dx 19.93
set res_dx 15.0
set gate_y 2.45
set core_x 6.4

# core rows: tail, input pair, nmos pair, pmos pair, precharge
set yt 3.2
set yi 6.8
set yn 9.8
set nmos_ring_top 11.6
set pmos_ring_bottom 14.6
set yp1 16.4
set yp2 19.4
set pmos_ring_top 21.2

# channel between the rings: outp and outn joins, then the two cross tracks
set join_y 13.1
set cross_n_y 12.75
set cross_p_y 13.45

# tail on the axis, in two mirrored halves with their drains facing
mos xm3_1 $nfet [expr {$xa - 0.6}] $yt 2 0.15 1
mos xm3_2 $nfet [expr {$xa + 0.6}] $yt 2 0.15 1
hwire m1 $yt [sd xm3_1 0] [expr {$xa - $core_x}] 0.23
hwire m1 $yt [sd xm3_2 1] [expr {$xa + $core_x}] 0.23
rect m1 [sd xm3_1 1] [expr {$yt + 0.2}] [sd xm3_2 0] [expr {$yt + 0.7}]
bar xm3_1 bottom [expr {$xa - 0.765}] [expr {$xa + 0.765}]
bar xm3_1 top [expr {$xa - 0.765}] [expr {$xa + 0.765}]
via_m4 $xa [bar_y xm3_1 bottom]
via $xa [expr {$yt + 0.45}] m2
vwire m2 $xa [expr {$yt + 0.45}] [expr {$yi - 0.5}] 0.3

# input pair, nmos and pmos pairs in three rows, each with a dummy at both ends
# two fingers per device keep each device symmetric in itself, with its shared strip on its centre
set pair_dx 1.3
set dummy_dx 3.505
foreach {side input regen_n regen_p} {-1 xm1 xm4 xm6  1 xm2 xm5 xm7} {
    set x [expr {$xa + $side * $pair_dx}]
    set xd [expr {$xa + $side * $dummy_dx}]
    mos $input $nlvt $x $yi 2 0.5 2
    mos $regen_n $nlvt $x $yn 1 0.5 2
    mos $regen_p $plvt $x $yp1 1 0.5 2
    mos ${input}_dummy $nlvt $xd $yi 2 0.5 1
    mos ${regen_n}_dummy $nlvt $xd $yn 1 0.5 1
    mos ${regen_p}_dummy $plvt $xd $yp1 1 0.5 1
    foreach name [list ${input}_dummy ${regen_n}_dummy ${regen_p}_dummy] {dummy $name}

    # dummies tied up to the p ring and down to the n-well ring
    vwire m1 $xd [expr {$yi + 1.3}] [expr {$yn - 0.8}] 0.5
    vwire m1 $xd [expr {$yn + 0.8}] $nmos_ring_top 0.5
    vwire m1 $xd $pmos_ring_bottom [expr {$yp1 - 0.8}] 0.5

    # sources to the tail strap, drain up to the nmos pair's middle strip
    vias $input {0 2} [expr {$yi - 0.5}]
    vias $input 1 [expr {$yi + 0.5}]
    vias $regen_n 1 [expr {$yn - 0.3}]
    vwire m2 $x [expr {$yi + 0.5}] [expr {$yn - 0.3}] 0.3

    # outer strips of both pairs joined by two verticals through the channel
    vias $regen_n {0 2} [expr {$yn + 0.3}]
    vias $regen_p {0 2} [expr {$yp1 - 0.3}]
    vias $regen_p 1 [expr {$yp1 + 0.3}]
    foreach k {0 2} {vwire m2 [sd $regen_n $k] [expr {$yn + 0.3}] [expr {$yp1 - 0.3}] 0.3}

    # gate link between the nmos and pmos pair, fed by the other side's cross track
    bar $input bottom
    bar $regen_n top
    bar $regen_p bottom
    via $x [bar_y $regen_n top] m3
    via $x [bar_y $regen_p bottom] m3
    vwire m3 $x [bar_y $regen_n top] [bar_y $regen_p bottom] 0.3
}
hwire m2 [expr {$yi - 0.5}] [sd xm1 0] [sd xm2 2] 0.3
hwire m2 [expr {$yp1 + 0.3}] [expr {$xa - $dummy_dx}] [expr {$xa + $dummy_dx}] 0.3
foreach side {-1 1} {via [expr {$xa + $side * $dummy_dx}] [expr {$yp1 + 0.3}] m2}

# cross-coupling
# outp crosses to the right on the upper track and outn to the left on the lower one;
# each track starts on its own inner vertical, so each passes over one of the other's
set inner [expr {$pair_dx - 0.79}]
hwire m3 $cross_p_y [expr {$xa - $inner}] [expr {$xa + $pair_dx}] 0.3
via [expr {$xa - $inner}] $cross_p_y m3 m2
hwire m3 $cross_n_y [expr {$xa - $pair_dx}] [expr {$xa + $inner}] 0.3
via [expr {$xa + $inner}] $cross_n_y m3 m2

# output inverters at the ends of the pair rows, gates on outp and outn
set inverter_dx 5.0
foreach {side inverter_n inverter_p} {-1 xm13 xm12  1 xm15 xm14} {
    set xn [expr {$xa + $side * $inverter_dx}]
    set xp [expr {$xa + $side * ($inverter_dx - 0.1)}]
    mos $inverter_n $nfet $xn $yn 0.42 0.15 1
    mos $inverter_p $plvt $xp $yp1 0.84 0.35 1
    set outer [expr {$side < 0 ? 0 : 1}]
    set inner_k [expr {1 - $outer}]
    set sense_x [sd $inverter_n $outer]
    set link_x [expr {$xa + $side * ($inverter_dx - 0.35)}]

    # sources onto the dummies
    hwire m1 $yn [sd $inverter_n $inner_k] [expr {$xa + $side * ($dummy_dx + 0.51)}] 0.2
    hwire m1 $yp1 [sd $inverter_p $inner_k] [expr {$xa + $side * ($dummy_dx + 0.51)}] 0.2

    # gates on one link, joined to the pair's outer strips in the channel
    set reach [expr {$link_x - $side * 0.18}]
    if {$side < 0} {
        bar $inverter_n top {} $reach
        bar $inverter_p bottom {} $reach
    } else {
        bar $inverter_n top $reach {}
        bar $inverter_p bottom $reach {}
    }
    via $link_x [bar_y $inverter_n top] m3
    via $link_x [bar_y $inverter_p bottom] m3
    vwire m3 $link_x [bar_y $inverter_n top] [bar_y $inverter_p bottom] 0.3
    cover $inverter_n bottom
    bar $inverter_p top
    hwire m2 $join_y $link_x [expr {$xa + $side * $inner}] 0.3
    via $link_x $join_y m3 m2

    # drains
    via $sense_x $yn m2
    via [sd $inverter_p $outer] $yp1 m2
}

# precharge row, clk on one top strap
# each drain sits over the riser of its node: outp and outn on the inner verticals,
# midp and midn on risers beside the pairs
set riser_dx 2.75
foreach {side out_device mid_device} {-1 xm8 xm10  1 xm9 xm11} {
    set x_out [expr {$xa + $side * ($inner + 0.32)}]
    set x_mid [expr {$xa + $side * ($riser_dx - 0.32)}]
    mos $out_device $plvt $x_out $yp2 1 0.35 1
    mos $mid_device $plvt $x_mid $yp2 1 0.35 1
    set drain [expr {$side < 0 ? 1 : 0}]
    set mid_drain [expr {1 - $drain}]
    vias $out_device $drain [expr {$yp2 - 0.3}] m3
    vias $mid_device $mid_drain [expr {$yp2 - 0.3}] m3
    vias $out_device $mid_drain [expr {$yp2 + 0.3}]
    vias $mid_device $drain [expr {$yp2 + 0.3}]
    bar $out_device bottom
    bar $mid_device bottom

    # outp and outn rise from the pmos pair
    set xr [expr {$xa + $side * $inner}]
    via $xr [expr {$yp1 - 0.3}] m3 m2
    vwire m3 $xr [expr {$yp1 - 0.3}] [expr {$yp2 - 0.3}] 0.3

    # midp and midn rise from the nmos pair's middle strip
    set xm [expr {$xa + $side * $riser_dx}]
    set x_pair [expr {$xa + $side * $pair_dx}]
    hwire m2 [expr {$yn - 0.3}] $x_pair $xm 0.3
    via $xm [expr {$yn - 0.3}] m3 m2
    vwire m3 $xm [expr {$yn - 0.3}] [expr {$yp2 - 0.3}] 0.3

    # vdd strap up to the ring
    set xv [expr {$xa + $side * ($riser_dx - 1.12)}]
    vwire m2 $xv [expr {$yp2 + 0.3}] $pmos_ring_top 0.3
    via $xv $pmos_ring_top m2
}
hwire m2 [expr {$yp2 + 0.3}] [sd xm10 1] [sd xm11 0] 0.3
bar xm10 top {} [expr {[sd xm11 1] - 0.165}]
via_m4 $xa [bar_y xm10 top]

# clk up the axis from the pin to the tail and the precharge strap
vwire m4 $xa 0 [bar_y xm10 top] 0.4

# core rings
ring p [expr {$xa - $core_x}] 0.8 [expr {$xa + $core_x}] $nmos_ring_top
ring n [expr {$xa - $core_x}] $pmos_ring_bottom [expr {$xa + $core_x}] $pmos_ring_top
foreach side {-1 1} {
    rect m1 [expr {$xa + $side * 2.0}] $pmos_ring_top [expr {$xa + $side * 3.0}] $vdd_y
}

# input networks
# resistor and capacitor of each side are mirror images, the capacitor's top plate
# strap narrowed so that little metal4 lies over its own bottom plate
foreach {side resistor capacitor orientation} {-1 xr1 xc1 h  1 xr2 xc2 0} {
    set x_res [expr {$xa + $side * $res_dx}]
    set x_cap [expr {$xa + $side * $cap_dx}]
    place $resistor res_high_po_0p35 $x_res $yr {w 0.35 l 9 guard 0} 90
    ring p [expr {$x_res - 7.6}] 0.45 [expr {$x_res + 7.6}] $gate_y
    place $capacitor cap_mim_m3_1 $x_cap $yc {w 22 l 22 ccov 5} $orientation

    # bottom plate down to vss at the outer edge
    set x_tie [expr {$xa + $side * 31.5}]
    vwire m3 $x_tie 0.3 [expr {$yc - 11.0}] 0.6
    via $x_tie 0.5 m3

    # gate node: resistor end, top plate strap and input gate
    set x_gate [expr {$x_res - $side * 5.5}]
    set x_strap [expr {$x_cap - $side * 0.73}]
    set x_drop [expr {$xa + $side * 7.2}]
    via $x_gate $yr m2
    vwire m2 $x_gate $yr $gate_y 0.4
    via_m4 $x_strap $gate_y m2
    vwire m4 $x_strap $gate_y [expr {$yc - 10.0}] 0.6
    hwire m2 $gate_y $x_strap $x_drop 0.4
    set input [expr {$side < 0 ? "xm1" : "xm2"}]
    set x_bar [expr {$xa + $side * ($pair_dx + 0.4)}]
    vwire m2 $x_drop $gate_y [bar_y $input bottom] 0.4
    hwire m2 [bar_y $input bottom] $x_drop $x_bar 0.4
    via $x_bar [bar_y $input bottom] m2

    # input end
    set x_in [expr {$x_res + $side * 5.5}]
    via $x_in $yr m2
    vwire m2 $x_in 0 $yr 0.4
}

# set-reset stage
# two tiers beside the right capacitor: the cross-coupled nand gates below, the three inverters above
set xs0 [expr {$xa + 32.4}]
set xs1 [expr {$xs0 + 9.2}]
set width [expr {$xs1 + 0.25}]
set pitch 2.0
set nand_n 2.7
set nand_p 9.5
set inverter_n 18.1
set inverter_p 24.8
set nand_track_y 5.3
set sr_q_y 5.9
set sr_qb_y 6.6
set inverter_track_y 20.7
set sr_qb_wire_y 21.3
set q_y 22.1

# nand gates, each link on the side away from its column's drain vertical
set x [expr {$xs0 + 1.6}]
foreach {pmos nmos side} {xm20 xm23 -1  xm21 xm22 -1  xm25 xm26 1  xm24 xm27 1} {
    dict set link $pmos [gate_column $pmos 1 $nmos $x $nand_p $nand_n $side]
    set x [expr {$x + $pitch}]
}
foreach {name k} {xm20 0 xm21 1 xm25 0 xm24 1} {vias $name $k [expr {$nand_p + 0.3}]}
foreach {name k} {xm23 0 xm27 1} {vias $name $k [expr {$nand_n - 0.3}]}
rail [expr {$nand_n - 0.3}] $xs0 $xs1 0.3
hwire m2 [expr {$nand_p + 0.3}] [expr {[sd xm20 0] - 0.13}] $xs1 0.3
via $xs1 [expr {$nand_p + 0.3}] m2

# stacks and pmos drains joined in metal1 between neighbours
foreach {left right} {xm23 xm22 xm26 xm27} {
    rect m1 [sd $left 1] [expr {$nand_n - 0.1}] [sd $right 0] [expr {$nand_n + 0.1}]
}
foreach {left right} {xm20 xm21 xm25 xm24} {
    rect m1 [sd $left 1] [expr {$nand_p - 0.45}] [sd $right 0] [expr {$nand_p - 0.05}]
}

# sr_q and sr_qb: pmos join down to the nmos drain, then across to the other nand's gate
foreach {left right nmos k y_cross target} [list \
    xm20 xm21 xm22 1 $sr_q_y xm25 \
    xm25 xm24 xm26 0 $sr_qb_y xm21] {
    set xj [expr {([sd $left 1] + [sd $right 0]) / 2.0}]
    set xn [sd $nmos $k]
    via $xj [expr {$nand_p - 0.25}] m2
    vwire m2 $xj $nand_track_y [expr {$nand_p - 0.25}] 0.3
    hwire m2 $nand_track_y $xj $xn 0.3
    via $xn [expr {$nand_n + 0.3}] m2
    vwire m2 $xn [expr {$nand_n + 0.3}] $y_cross 0.3
    via $xn $y_cross m3 m2
    hwire m3 $y_cross $xn [dict get $link $target] 0.3
}

# risers to the inverter tier: set_n and reset_n continue the outer links, sr_qb rises beside the last one
set sr_qb_x [expr {$xj + 0.65}]
hwire m2 $nand_track_y $xj $sr_qb_x 0.3
via $sr_qb_x $nand_track_y m3 m2
vwire m3 $sr_qb_x $nand_track_y $sr_qb_wire_y 0.3
foreach name {xm20 xm24} {
    vwire m3 [dict get $link $name] [bar_y $name bottom] $inverter_track_y 0.3
}

# inverters: sense_p to set_n, sr_qb to q, sense_n to reset_n
set x [expr {$xs0 + 2.6}]
foreach {pmos pnf nmos} {xm16 1 xm17 xm28 2 xm29 xm18 1 xm19} {
    dict set link $pmos [gate_column $pmos $pnf $nmos $x $inverter_p $inverter_n -1]
    set x [expr {$x + ($pmos eq "xm28" ? 1.8 : $pitch)}]
}
foreach {name k} {xm16 0 xm28 0 xm28 2 xm18 0} {vias $name $k [expr {$inverter_p + 0.3}]}
foreach name {xm17 xm29 xm19} {vias $name 0 [expr {$inverter_n - 0.3}]}
rail [expr {$inverter_p + 0.3}] $xs0 $xs1 0.3
hwire m2 [expr {$inverter_n - 0.3}] $xs0 [expr {[sd xm19 0] + 0.13}] 0.3
via $xs0 [expr {$inverter_n - 0.3}] m2
foreach {pmos nmos} {xm16 xm17 xm28 xm29 xm18 xm19} {
    set xp [sd $pmos 1]
    set xn [sd $nmos 1]
    dict set drain_x $pmos [expr {($xp + $xn) / 2.0}]
    via $xp [expr {$inverter_p - 0.3}] m2
    via $xn [expr {$inverter_n + 0.3}] m2
    vwire m2 [dict get $drain_x $pmos] [expr {$inverter_n + 0.3}] [expr {$inverter_p - 0.3}] 0.3
}
foreach {pmos target} {xm16 xm20 xm18 xm24} {
    hwire m2 $inverter_track_y [dict get $drain_x $pmos] [dict get $link $target] 0.3
    via [dict get $link $target] $inverter_track_y m3 m2
}
via $sr_qb_x $sr_qb_wire_y m3
hwire m1 $sr_qb_wire_y [dict get $link xm28] $sr_qb_x 0.3
via [dict get $link xm28] $sr_qb_wire_y m3
via [dict get $drain_x xm28] $q_y m2
hwire m1 $q_y [dict get $drain_x xm28] $width 0.3

# rings; the nand tier's n well reaches vdd and the inverter tier's taps reach vss along the sides
ring p $xs0 0.8 $xs1 4.6
ring n $xs0 7.6 $xs1 11.4
ring p $xs0 16.2 $xs1 20.0
ring n $xs0 23.0 $xs1 26.8
vwire m2 $xs1 11.4 23.0 0.4
via $xs1 11.4 m2
via $xs1 23.0 m2
vwire m2 $xs0 4.6 16.2 0.4
via $xs0 4.6 m2
via $xs0 16.2 m2

# sense_p and sense_n up from the inverters and over the right capacitor to the stage
foreach {side y_line target} {-1 27.05 xm16  1 26.45 xm18} {
    set xs [expr {$xa + $side * ($inverter_dx + 0.22)}]
    vwire m2 $xs $yn $y_line 0.3
    hwire m2 $y_line $xs [dict get $link $target] 0.3
    via [dict get $link $target] $y_line m3 m2
    vwire m3 [dict get $link $target] [bar_y $target bottom] $y_line 0.3
}

# supplies
rect m1 0 0 $width 1.0
rect m1 0 $vdd_y $width $height

# ports in the subcircuit's order, at the cell edge
pin vdd m1 1 1.0 [expr {$height - 0.5}] 3.0 $height
pin vss m1 2 1.0 0 3.0 0.5
pin inp m2 3 [expr {$xa - $res_dx - 5.7}] 0 [expr {$xa - $res_dx - 5.3}] 0.5
pin inn m2 4 [expr {$xa + $res_dx + 5.3}] 0 [expr {$xa + $res_dx + 5.7}] 0.5
pin clk m4 5 [expr {$xa - 0.2}] 0 [expr {$xa + 0.2}] 0.5
pin q m1 6 [expr {$width - 0.5}] [expr {$q_y - 0.15}] $width [expr {$q_y + 0.15}]

select top cell
gds write build/layout/ninob_latch.gds
quit -noprompt
