set out build/layout
file mkdir $out

drc off
cellname rename (UNNAMED) sensor_core
load sensor_core

proc draw {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} {
    square metal1 $x $y 0.25
    square metal2 $x $y 0.25
    square via1 $x $y 0.13
}

proc via23 {x y} {
    square metal2 $x $y 0.3
    square metal3 $x $y 0.3
    square via2 $x $y 0.16
}

proc via13 {x y} {
    via12 $x $y
    via23 $x $y
}

proc contact {x y} {
    square mcon $x $y 0.085
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# place a generated cell with its bounding box centred on (x, y)
# box values come in internal units of 5 nm
proc put {name x y device parameters} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$parameters
    select cell $name
    set b [box values]
    set left [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 400.0}]
    set bottom [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 400.0}]
    move to ${left}um ${bottom}um
    select clear
}

set pitch 21.96
set centre [expr {11.0 + 3.5 * $pitch}]
set ym 64.0
set yc 40.0

# mirror row, dummies at the ends
set mirror {dummy_l m1_a m8_a mr_a mr_b m8_b m1_b dummy_r}
set drain {dummy_l VDD m1_a n1 m8_a n8 mr_a nr mr_b nr m8_b n8 m1_b n1 dummy_r VDD}
set track {VDD 3.0 nr 1.5 n1 0.0 n8 -1.5}
set index 0
foreach name $mirror {
    set x [expr {11.0 + $index * $pitch}]
    set mx($name) $x
    put $name $x $ym sky130_fd_pr__pfet_01v8_lvt {w 8 l 20 nf 1 m 1}
    set net [dict get $drain $name]
    via12 [expr {$x - 10.145}] [expr {$ym + 3.0}]
    via12 [expr {$x + 10.145}] [expr {$ym + [dict get $track $net]}]
    contact [expr {$x - 10.715}] $ym
    draw metal1 [expr {$x - 10.83}] [expr {$ym - 0.3}] [expr {$x - 10.03}] [expr {$ym + 0.3}]
    incr index
}

# dummy gates to vdd
foreach name {dummy_l dummy_r} {
    set x $mx($name)
    draw metal1 [expr {$x - 10.26}] [expr {$ym - 4.435}] [expr {$x - 9.9}] [expr {$ym - 3.9}]
}

# mirror gate bar and drain tracks
draw metal1 [expr {$mx(m1_a) - 9.98}] [expr {$ym - 4.435}] [expr {$mx(m1_b) + 9.98}] [expr {$ym - 4.205}]
draw metal2 [expr {$mx(dummy_l) - 10.4}] [expr {$ym + 2.75}] [expr {$mx(dummy_r) + 10.4}] [expr {$ym + 3.25}]

# cascode row, halves in the mirror's order
set cascode {dummy_cl m1c_a m8c_a mrc_a mrc_b m8c_b m1c_b dummy_cr}
set source {m1c_a n1 m8c_a n8 mrc_a nr mrc_b nr m8c_b n8 m1c_b n1}
set outlet {m1c_a E1 m8c_a E8 mrc_a VBP mrc_b VBP m8c_b E8 m1c_b E1}
set lane {VBP -3.2 E8 -4.4 E1 -5.6}
set index 0
foreach name $cascode {
    set x [expr {$centre + ($index - 3.5) * 5.0}]
    set cx($name) $x
    put $name $x $yc sky130_fd_pr__pfet_01v8_lvt {w 12 l 1 nf 1 m 1}
    contact [expr {$x - 1.215}] $yc
    draw metal1 [expr {$x - 2.0}] [expr {$yc - 0.3}] [expr {$x - 1.1}] [expr {$yc + 0.3}]
    via12 [expr {$x - 1.7}] $yc
    incr index
}
foreach name {dummy_cl dummy_cr} {
    set x $cx($name)
    via12 [expr {$x - 0.645}] $yc
    via12 [expr {$x + 0.645}] $yc
    draw metal1 [expr {$x - 0.76}] [expr {$yc - 6.435}] [expr {$x - 0.4}] [expr {$yc - 5.9}]
}
draw metal2 [expr {$cx(dummy_cl) - 2.0}] [expr {$yc - 0.25}] [expr {$cx(dummy_cr) + 1.0}] [expr {$yc + 0.25}]

# vdd from the mirror row to the cascode row
set x [expr {$cx(dummy_cl) - 1.7}]
via23 $x [expr {$ym + 3.0}]
via23 $x $yc
draw metal3 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] [expr {$ym + 3.0}]

# cascode sources up to the mirror drains
foreach net {nr n1 n8} {
    set trackx($net) {}
}
foreach name {mr_a mr_b m1_a m1_b m8_a m8_b} {
    set net [dict get $drain $name]
    lappend trackx($net) [expr {$mx($name) + 10.145}]
}
dict for {name net} $source {
    set x [expr {$cx($name) - 0.645}]
    set y [expr {$ym + [dict get $track $net]}]
    via13 $x [expr {$yc + 5.6}]
    via23 $x $y
    draw metal3 [expr {$x - 0.15}] [expr {$yc + 5.6}] [expr {$x + 0.15}] $y
    lappend trackx($net) $x
}
foreach net {nr n1 n8} {
    set xs [lsort -real $trackx($net)]
    set y [expr {$ym + [dict get $track $net]}]
    draw metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
}

# cascode drains on their own lanes
set lanex(VBP) [list $centre]
set lanex(E8) {}
set lanex(E1) {}
dict for {name net} $outlet {
    set x [expr {$cx($name) + 0.645}]
    via12 $x [expr {$yc + [dict get $lane $net]}]
    lappend lanex($net) $x
}
foreach net {VBP E8 E1} {
    set xs [lsort -real $lanex($net)]
    set y [expr {$yc + [dict get $lane $net]}]
    draw metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.25}]
}

# vbp up to the mirror gates
# the gate bar is entered clear of the xmr_b source strip
set xg [expr {$centre + 4.14}]
set yj [expr {$ym - 7.0}]
via23 $centre [expr {$yc - 3.2}]
via23 $centre $yj
draw metal3 [expr {$centre - 0.15}] [expr {$yc - 3.2}] [expr {$centre + 0.15}] $yj
draw metal2 [expr {$centre - 0.3}] [expr {$yj - 0.25}] [expr {$xg + 0.25}] [expr {$yj + 0.25}]
draw metal2 [expr {$xg - 0.25}] [expr {$yj - 0.25}] [expr {$xg + 0.25}] [expr {$ym - 4.32}]
via12 $xg [expr {$ym - 4.32}]

# vbc stubs from the cascode gates
dict for {name net} $source {
    set x $cx($name)
    draw metal1 [expr {$x - 0.15}] [expr {$yc + 6.3}] [expr {$x + 0.15}] [expr {$yc + 13.5}]
}

# bias resistors, tops level so that one bar carries vbc
set rx(ra_a) [expr {$centre + 24.0}]
set rx(ra_b) [expr {$centre + 27.0}]
set rx(rb) [expr {$centre + 30.0}]
set rl(ra_a) 28.0
set rl(ra_b) 28.0
set rl(rb) 24.2
foreach name {ra_a ra_b rb} {
    set ry($name) [expr {$yc + (28.0 - $rl($name)) / 2.0}]
    put $name $rx($name) $ry($name) sky130_fd_pr__res_high_po_0p35 "w 0.35 l $rl($name)"
    set half [expr {$rl($name) / 2.0}]
    set top($name) [expr {$ry($name) + $half + 1.0}]
    set bottom($name) [expr {$ry($name) - $half - 1.0}]
    set guard($name) [expr {$ry($name) - $half - 2.645}]
    contact $rx($name) $guard($name)
    draw metal1 [expr {$rx($name) - 0.4}] [expr {$guard($name) - 0.45}] [expr {$rx($name) + 0.4}] [expr {$guard($name) + 0.145}]
    via12 $rx($name) [expr {$guard($name) - 0.2}]
}

# vbp to ra_a
set x $rx(ra_a)
draw metal1 [expr {$x - 0.125}] $top(ra_a) [expr {$x + 0.125}] [expr {$ym - 4.205}]

# vbc bar to ra_b and rb
draw metal1 [expr {$cx(m1c_a) - 0.15}] [expr {$yc + 13.35}] [expr {$rx(rb) + 0.125}] [expr {$yc + 13.65}]
foreach name {ra_b rb} {
    set x $rx($name)
    draw metal1 [expr {$x - 0.125}] [expr {$yc + 13.35}] [expr {$x + 0.125}] $top($name)
}

# ra_mid between the bottoms of ra_a and ra_b
draw metal1 [expr {$rx(ra_a) - 0.125}] [expr {$bottom(ra_a) - 0.2}] [expr {$rx(ra_b) + 0.125}] [expr {$bottom(ra_a) + 0.2}]

# pnp array, unit in the centre
set ax [expr {$centre - 9.79}]
set ay 0.0
box ${ax}um ${ay}um ${ax}um ${ay}um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 q nx 3 ny 3
select cell q
move to ${ax}um ${ay}um
select clear

# base and collector rings to vss at each lower-left corner
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        set x [expr {$ax + $i * 6.44}]
        set y [expr {$ay + $j * 6.44}]
        draw metal1 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 1.27}] [expr {$y + 1.27}]
        contact [expr {$x + 0.38}] [expr {$y + 0.38}]
        contact [expr {$x + 1.125}] [expr {$y + 1.125}]
        via12 [expr {$x + 0.725}] [expr {$y + 0.725}]
    }
    set y [expr {$ay + $i * 6.44 + 0.725}]
    draw metal2 $ax [expr {$y - 0.25}] [expr {$ax + 21.5}] [expr {$y + 0.25}]
}
draw metal2 [expr {$ax + 0.475}] [expr {$ay + 0.475}] [expr {$ax + 0.975}] [expr {$ay + 13.855}]

# vss from the resistor guards down to the array
set yg [expr {$guard(ra_a) - 0.2}]
draw metal2 [expr {$ax + 21.0}] [expr {$ay + 0.475}] [expr {$ax + 21.5}] [expr {$yg + 0.25}]
draw metal2 [expr {$ax + 21.0}] [expr {$yg - 0.25}] [expr {$rx(ra_b) + 0.25}] [expr {$yg + 0.25}]
draw metal2 [expr {$rx(rb) - 0.25}] [expr {$yg - 0.25}] [expr {$rx(rb) + 0.25}] [expr {$guard(rb) - 0.2}]
draw metal2 [expr {$rx(ra_b)}] [expr {$yg - 0.25}] [expr {$rx(rb) + 0.25}] [expr {$yg + 0.25}]

# e8 ring through the outer emitters
set lo [expr {$ax + 3.35}]
set hi [expr {$ax + 16.23}]
draw metal1 [expr {$lo - 0.5}] [expr {$ay + 2.85}] [expr {$hi + 0.5}] [expr {$ay + 3.85}]
draw metal1 [expr {$lo - 0.5}] [expr {$ay + 15.73}] [expr {$hi + 0.5}] [expr {$ay + 16.73}]
draw metal1 [expr {$lo - 0.5}] [expr {$ay + 2.85}] [expr {$lo + 0.5}] [expr {$ay + 16.73}]
draw metal1 [expr {$hi - 0.5}] [expr {$ay + 2.85}] [expr {$hi + 0.5}] [expr {$ay + 16.73}]

# emitters up to the output cascodes
set x [expr {$cx(m8c_b) + 0.645}]
draw metal1 $hi [expr {$ay + 15.73}] [expr {$x + 0.25}] [expr {$ay + 16.73}]
via13 $x [expr {$ay + 16.23}]
via23 $x [expr {$yc - 4.4}]
draw metal3 [expr {$x - 0.15}] [expr {$ay + 16.23}] [expr {$x + 0.15}] [expr {$yc - 4.4}]

set x [expr {$cx(m1c_a) + 0.645}]
via23 $x [expr {$yc - 5.6}]
via13 $centre [expr {$ay + 9.79}]
draw metal3 [expr {$x - 0.15}] [expr {$ay + 9.64}] [expr {$x + 0.15}] [expr {$yc - 5.6}]
draw metal3 [expr {$x - 0.15}] [expr {$ay + 9.64}] $centre [expr {$ay + 9.94}]

# ports and probed nets
pin VDD metal2 [expr {$mx(dummy_l) - 9.0}] [expr {$ym + 2.75}] [expr {$mx(dummy_l) - 8.0}] [expr {$ym + 3.25}]
pin VSS metal2 [expr {$ax + 21.0}] [expr {$ay + 3.0}] [expr {$ax + 21.5}] [expr {$ay + 4.0}]
pin IREF metal1 [expr {$rx(rb) - 0.125}] [expr {$bottom(rb) - 0.5}] [expr {$rx(rb) + 0.125}] [expr {$bottom(rb)}]
pin E1 metal3 [expr {$cx(m1c_a) + 0.495}] [expr {$yc - 12.0}] [expr {$cx(m1c_a) + 0.795}] [expr {$yc - 11.0}]
pin E8 metal3 [expr {$cx(m8c_b) + 0.495}] [expr {$yc - 12.0}] [expr {$cx(m8c_b) + 0.795}] [expr {$yc - 11.0}]
pin VBP metal1 [expr {$mx(m1_a) - 5.0}] [expr {$ym - 4.435}] [expr {$mx(m1_a) - 4.0}] [expr {$ym - 4.205}]
pin VBC metal1 [expr {$rx(ra_a) - 1.0}] [expr {$yc + 13.35}] [expr {$rx(ra_a) - 0.5}] [expr {$yc + 13.65}]
foreach net {nr n1 n8} {
    set y [expr {$ym + [dict get $track $net]}]
    set x [expr {[lindex [lsort -real $trackx($net)] 0] + 1.0}]
    pin $net metal2 $x [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
}
pin ra_mid metal1 [expr {$rx(ra_a) + 1.0}] [expr {$bottom(ra_a) - 0.2}] [expr {$rx(ra_a) + 1.5}] [expr {$bottom(ra_a) + 0.2}]

# save the top cell with every generated cell beside it
select top cell
cd $out
set generated {}
foreach cell [cellname list allcells] {
    if {[string match sky130_fd_pr__pfet_01v8_lvt_* $cell] || [string match sky130_fd_pr__res_high_po_0p35_* $cell]} {
        cellname filepath $cell .
        lappend generated $cell
    }
}
cellname filepath sensor_core .
writeall force sensor_core {*}$generated
drc on
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {rule boxes} [drc listall why] {
    puts "drc: $rule ([llength $boxes]) $boxes"
}
gds write sensor_core.gds
quit -noprompt
