# run from the project root by layout/layout.mk
# coordinates in um, cell origin at the lower left

file mkdir build/layout
load ninob_bias -silent
units internal
snap internal

source layout/procs.tcl

set nfet nfet_01v8_lvt
set pfet pfet_01v8_lvt

# floor plan
# resistor along the bottom, core mirror rows above its left part,
# start-up stack, its pfets and the capacitor on the right
set width 67.05
set height 34.85
set xc 20.8
set yr 4.8
set yn 14.3
set yp 27.9
set xs 54.5
set ys 16.95
set yu 30.85
set nbias_x 41.7
set nbias_y [expr {$yn + 4.33}]
set pbias_y [expr {$yn + 1.0}]

# degeneration resistor
# xr1 between two dummy segments of the same width, one generator cell
# the kit has no 1 um high-po generator, so the 1.41 um one is drawn at w 1 with its width limits lifted
set xr [expr {$width / 2.0}]
place xr1 res_high_po_1p41 $xr $yr {w 1 l 56.3 wmin 1 wmax 1 nx 3 guard 0} 90
set head [expr {$xr - 29.15}]
via $head $yr m2
foreach dy {-1.48 1.48} {hwire m1 [expr {$yr + $dy}] 0.4 [expr {$head + 1.0}] 0.6}
rect m1 [expr {$xr + 28.1}] [expr {$yr - 1.93}] [expr {$xr + 30.2}] [expr {$yr + 1.93}]
hwire m1 $yr [expr {$xr + 30.2}] 66.8 1.0
ring p 0.4 1.8 66.8 7.8

# nmos mirror
# xm1 in the middle of its eight degenerated copies, dummies at the ends
set nmos_row {
    nmos_dummy_left D xm2a m xm2b m xm2c m xm2d m xm1 d
    xm2e m xm2f m xm2g m xm2h m nmos_dummy_right D
}
set i -5
foreach {name role} $nmos_row {
    set x [expr {$xc + $i * 3.6}]
    mos $name $nfet $x $yn 8 2 1
    set source [expr {$i <= 0 ? 0 : 1}]
    set drain [expr {1 - $source}]
    switch $role {
        D {
            dummy $name
            hwire m1 $yn [expr {$i < 0 ? 0.4 : 41.2}] $x 0.6
        }
        m {
            vias $name $source [expr {$yn - 2.5}]
            vias $name $drain $pbias_y
        }
        d {
            vias $name $source [expr {$yn - 1.3}]
            diode $name $drain
        }
    }
    incr i
}
bar xm2a top {} [expr {$xc + 4 * 3.6 + 0.98}]
hwire m2 [expr {$yn - 2.5}] $head [expr {[sd xm2h 1] + 0.2}]
vwire m2 $head $yr [expr {$yn - 2.5}]
rail [expr {$yn - 1.3}] 0.4 41.2
ring p 0.4 8.8 41.2 19.8

# pmos mirror
# xm3 and xm4 halves a b b a between dummies
set pmos_row {
    pmos_dummy_left D xm3_left a xm4_left b xm4_right b xm3_right a pmos_dummy_right D
}
set i 0
foreach {name role} $pmos_row {
    set x [expr {$xc + ($i - 2.5) * 5.6}]
    mos $name $pfet $x $yp 8 4 1
    set source [expr {$i < 3 ? 0 : 1}]
    set drain [expr {1 - $source}]
    switch $role {
        D {
            dummy $name
            hwire m1 $yp [expr {$i == 0 ? 3.2 : 38.4}] $x 0.6
        }
        a {
            vias $name $source [expr {$yp - 2.5}]
            vias $name $drain [expr {$yp + 1.0}]
        }
        b {
            vias $name $source [expr {$yp - 2.5}]
            diode $name $drain
        }
    }
    incr i
}
bar xm3_left top {} [expr {$xc + 8.4 + 1.98}]
hwire m2 [expr {$yp + 1.0}] [expr {[sd xm3_left 1] - 0.2}] [expr {[sd xm3_right 0] + 0.2}]
rail [expr {$yp - 2.5}] 3.2 38.4
ring n 3.2 22.2 38.4 33.6

# mirror cross connections
vwire m3 $xc $pbias_y [bar_y xm3_left top]
via $xc $pbias_y m3 m2
via $xc [bar_y xm3_left top] m3
set riser [expr {$xc - 3.0}]
vwire m3 $riser $nbias_y [expr {$yp + 1.0}]
via $riser $nbias_y m3
via $riser [expr {$yp + 1.0}] m3 m2

# start-up stack
# eight long nfets in series, gates joined by one metal1 spine, links on metal2
set stack {xm5a xm5b xm5c xm5d xm5e xm5f xm5g xm5h}
for {set k 0} {$k < 8} {incr k} {
    mos [lindex $stack $k] nfet_01v8 $xs [expr {$ys + (3.5 - $k) * 1.7}] 0.5 20 1
}
set stack_top [expr {$ys + 3.5 * 1.7}]
set stack_bottom [expr {$ys - 3.5 * 1.7}]
for {set k 0} {$k < 7} {incr k} {
    set upper [lindex $stack $k]
    set strip [expr {$k % 2 == 0 ? 1 : 0}]
    set x [sd $upper $strip]
    set y0 [expr {$ys + (3.5 - $k) * 1.7}]
    set y1 [expr {$y0 - 1.7}]
    via $x $y0 m2
    via $x $y1 m2
    vwire m2 $x $y1 $y0
}
vwire m1 $xs [expr {$stack_bottom - 0.525}] [expr {$stack_top + 0.525}]
ring p 42.2 8.8 66.8 25.1

# sense and nbias at the stack ends
set left_strip [sd xm5a 0]
via $left_strip $stack_top m3
via $left_strip $stack_bottom m2
hwire m2 $stack_bottom $nbias_x $left_strip
via $nbias_x $stack_bottom m3 m2

# start-up pfets
mos xm7 $pfet 46.5 $yu 1 4 1
mos xm6 $pfet 51.0 $yu 1 2 1
hwire m1 $yu [sd xm7 1] [sd xm6 0] 0.4
vwire m1 49.25 $yu 33.6
ring n 42.2 28.1 53.9 33.6

# nbias from the core to the stack and xm7
vwire m3 $nbias_x $stack_bottom $yu
via [expr {$xc + 15.2}] $nbias_y m2
hwire m2 $nbias_y [expr {$xc + 15.2}] $nbias_x
via $nbias_x $nbias_y m3 m2
via [sd xm7 0] $yu m2
hwire m2 $yu $nbias_x [sd xm7 0]
via $nbias_x $yu m3 m2

# pbias from the core to the stack spine and xm6
hwire m2 $pbias_y 0 43.0
via 43.0 $pbias_y m3 m2
hwire m3 $pbias_y 43.0 $xs
via $xs $pbias_y m3
set gate_top [expr {$stack_top + 0.525}]
via 51.0 $gate_top m2
via 51.0 [expr {$yu - 0.82}] m2
vwire m2 51.0 $gate_top [expr {$yu - 0.82}]

# sense from the stack to xm7, xm6 and the capacitor
set sense_y [expr {$yu + 0.82}]
vwire m3 $left_strip $stack_top $sense_y
via $left_strip $sense_y m3 m2
via 46.5 $sense_y m2
hwire m2 $sense_y $left_strip [sd xm6 1]
via [sd xm6 1] $yu m2
vwire m2 [sd xm6 1] $yu $sense_y
hwire m2 $yu [sd xm6 1] 53.0
# sense lands on metal3 left of the capacitor, 1.34 um clear of its bottom plate (capm.11)
via 53.0 $yu m4 m2 0.5 0.5

# start-up capacitor
# top plate on sense, bottom plate on vss
# metal4 over the bottom plate is extracted as plate-to-plate capacitance, so the top contact is cut to a tenth
set xcap 60.9
set ycap 29.6
place xc1 cap_mim_m3_1 $xcap $ycap {w 10 l 10 ccov 10}
hwire m4 $yu 53.0 [expr {$xcap - 1.2}]
via 66.0 25.1 m3

# ring ties
foreach x {0.4 41.2 42.2 66.8} {vwire m1 $x 7.8 8.8 0.5}

# supplies
rect m1 0 0 $width 1.8
rect m1 0 [expr {$height - 1.5}] $width $height

# ports in the subcircuit's order, at the cell edge
pin vdd m1 1 10.0 [expr {$height - 0.5}] 12.0 $height
pin vss m1 2 10.0 0 12.0 0.5
hwire m2 $nbias_y 0 [expr {$xc - 15.2}]
via [expr {$xc - 15.2}] $nbias_y m2
pin pbias m2 3 0 [expr {$pbias_y - 0.2}] 0.5 [expr {$pbias_y + 0.2}]
pin nbias m2 4 0 [expr {$nbias_y - 0.2}] 0.5 [expr {$nbias_y + 0.2}]

select top cell
gds write build/layout/ninob_bias.gds
quit -noprompt
