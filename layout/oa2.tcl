# OA2 layout

# Start from an empty cell, since Magic would otherwise read the one saved by the last run
file delete -force oa2.mag
load oa2 -silent
snap internal

# Paint helpers
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vbar {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Drop a via1, first metal along x (h) or y (v)
proc via1 {x y {dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc stack {x y {dir h}} {
    via1 $x $y $dir
    via2 $x $y
}

# Place a kit device by its centre
proc dev {name device w l nf cx cy args} {
    global geo
    box 0 0 0 0
    set p [sky130::${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $args { dict set p $key $value }
    magic::gencell sky130::$device $name {*}$p
    select cell $name
    set b [sky130::getbox]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [um [expr {$cx - $hw}]] [um [expr {$cy - $hh}]]
    select clear
    set geo($name) [list $cx $cy $w $l $nf [string match *pfet* $device]]
}

proc g {name key} {
    global geo
    lassign $geo($name) cx cy w l nf pmos
    switch $key {
        cx { return $cx }
        cy { return $cy }
        pitch { return [expr {$l + 0.29}] }
        pad { return [expr {max($l / 2.0 - 0.02, 0.145)}] }
        gtop { return [expr {$cy + $w / 2.0 + ($pmos ? 0.32 : 0.275)}] }
        gbot { return [expr {$cy - $w / 2.0 - ($pmos ? 0.32 : 0.275)}] }
        rtop { return [expr {$cy + $w / 2.0 + ($pmos ? 0.83 : 0.785)}] }
        rbot { return [expr {$cy - $w / 2.0 - ($pmos ? 0.83 : 0.785)}] }
        rleft { return [expr {$cx - $nf * ($l + 0.29) / 2.0 - 0.57}] }
        rright { return [expr {$cx + $nf * ($l + 0.29) / 2.0 + 0.57}] }
    }
}

# Locate stripes and gates
proc sx {name i} {
    global geo
    lassign $geo($name) cx cy w l nf
    return [expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}]
}

proc gx {name k} {
    global geo
    lassign $geo($name) cx cy w l nf
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

proc nf {name} {
    global geo
    return [lindex $geo($name) 4]
}

# Strap gate contacts in first metal
proc gstrap {name side {k0 0} {k1 -1}} {
    if {$k1 < 0} { set k1 [expr {[nf $name] - 1}] }
    set y [g $name [expr {$side eq "top" ? "gtop" : "gbot"}]]
    set pad [g $name pad]
    rect metal1 [expr {[gx $name $k0] - $pad}] [expr {$y - 0.115}] [expr {[gx $name $k1] + $pad}] [expr {$y + 0.115}]
}

# Tie alternate stripes in second metal
proc sbar {name i0 y {x1 {}} {x2 {}}} {
    set xs {}
    for {set i $i0} {$i <= [nf $name]} {incr i 2} {
        via1 [sx $name $i] $y v
        lappend xs [sx $name $i]
    }
    if {$x1 eq ""} { set x1 [lindex $xs 0] }
    if {$x2 eq ""} { set x2 [lindex $xs end] }
    hbar metal2 $y [expr {min($x1, [lindex $xs 0])}] [expr {max($x2, [lindex $xs end])}]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# Place the input pair and dummies
set pair_y 71.0
dev md1 $nl 50 1 2 2.07 $pair_y viagl 100
dev m1 $nl 50 1 12 12.24 $pair_y
dev m3 $nl 50 1 12 28.86 $pair_y
dev m4 $nl 50 1 12 45.48 $pair_y
dev m2 $nl 50 1 12 62.10 $pair_y
dev md2 $nl 50 1 2 72.27 $pair_y viagr 100

# Place the tail and bias row
set bias_y 36.5
dev m16 $n 5 2 4 7.15 $bias_y viagb 100
dev m17 $n 5 2 2 15.16 $bias_y viagb 100
dev m5 $n 5 2 12 32.33 $bias_y viagb 100
dev m19 $n 5 2 2 49.5 $bias_y viagb 100
dev m21 $n 5 2 2 55.22 $bias_y viagb 100

# Place twenty resistor segments
box 0 0 0 0
set r [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set r w 2
dict set r wmax 2
dict set r l 25
dict set r nx 20
dict set r viagb 100
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rr {*}$r
select cell rr
set b [sky130::getbox]
move to [um [expr {25.5 - ([lindex $b 2] - [lindex $b 0]) / 2.0}]] [um [expr {15.5 - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]
select clear

# Place the mirror and cascodes
dev m12 $nl 10 5 2 59.0 6.14 viagb 100
dev m13 $nl 10 5 2 70.72 6.14 viagb 100
dev m10 $nl 5 0.5 4 60.0 18.0 viagb 100
dev m11 $nl 5 0.5 4 64.3 18.0

# Place the folding source array
set xl 21.125
set xr 62.845
set rows {m6a m7a m7b m6b m6c m7c m7d m6d m18 m23}
for {set row 0} {$row < 5} {incr row} {
    set cy [expr {108.595 + $row * 16.66}]
    set row_y([expr {$row + 1}]) $cy
    dev [lindex $rows [expr {2 * $row}]] $p 15 20 2 $xl $cy viagb 100
    dev [lindex $rows [expr {2 * $row + 1}]] $p 15 20 2 $xr $cy viagb 100
}
dev m25 $p 15 20 1 94.42 $row_y(5) viagb 100

# Place cascodes and output devices
dev m8 $pl 10 1 4 91.15 108.595 viagb 100
dev m9 $pl 10 1 4 97.45 108.595 viagb 100
dev m22 $p 10 1 1 101.815 108.595 viagb 100
dev m20 $p 10 1 2 104.89 108.595 viagb 100
dev m15 $p 10 1 16 98.89 124.6 viagb 100
dev m14 $n 10 1 4 95.0 60.0 viagb 100

# Place the Miller capacitor
box 0 0 0 0
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w 20
dict set c l 20
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c1 {*}$c
select cell c1
set b [sky130::getbox]
move to [um [expr {69.0 - ([lindex $b 2] - [lindex $b 0]) / 2.0}]] [um [expr {127.0 - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]
select clear

# Place switches and start-up devices
foreach {name x} {m39 82.5 m38 85.5 m37 88.5 m33 91.5 m27 94.5 m40 97.5} {
    dev $name $n 1 0.5 1 $x 2.285 viagb 100
}
dev m42 $n 1 0.15 1 100.5 2.285 viagb 100
dev m31 $n 1 0.15 1 103.5 2.285 viagb 100
dev m29 $n 1 0.15 1 82.5 11.785 viagb 100
dev m30 $n 0.5 1 1 85.5 11.535 viagb 100
dev m26 $n 4 2 1 89.5 13.285 viagb 100
dev m24 $n 1 4 1 94.5 11.785 viagb 100
dev m32 $n 10 0.15 1 99.5 16.285 viagb 100
foreach {name x} {m34 88.5 m35 91.5 m36 94.5} {
    dev $name $p 1 0.5 1 $x 25.33 viagb 100
}
dev m41 $p 2 0.15 1 97.5 25.83 viagb 100
dev m28 $p 1 0.15 1 100.5 25.33 viagb 100
rect nwell 87.0 23.5 101.8 28.1

# Wire pair tails and drains
foreach half {m1 m3 m4 m2} {
    foreach y [list [expr {$pair_y - 20}] $pair_y] { sbar $half 0 $y }
}
foreach y [list [expr {$pair_y - 20}] $pair_y] {
    hbar metal2 $y [sx m1 0] [sx m2 12]
    via2 34.62 $y
}
foreach y [list [expr {$pair_y - 15}] [expr {$pair_y + 15}]] {
    sbar m1 1 $y
    sbar m2 1 $y
    hbar metal2 $y [sx m1 1] [sx m2 11]
    via2 40.0 $y
}
foreach y [list [expr {$pair_y - 10}] [expr {$pair_y + 10}]] {
    sbar m3 1 $y
    sbar m4 1 $y
    hbar metal2 $y [sx m3 1] [sx m4 11]
    via2 44.0 $y
}

# Wire pair gates
gstrap m1 top
gstrap m2 top
set y [g m1 gtop]
foreach half {m1 m2} {
    foreach k {2 5 8} { via1 [gx $half $k] $y }
}
hbar metal2 $y 0.3 [gx m2 8]
pin inp metal2 0.5 $y
set y [g m3 gbot]
rect metal1 [expr {[gx m3 0] - 0.48}] [expr {$y - 0.115}] [expr {[gx m4 11] + 0.48}] [expr {$y + 0.115}]
foreach half {m3 m4} {
    foreach k {2 5 8} { via1 [gx $half $k] $y }
}
hbar metal2 $y 0.3 [gx m4 8]
pin inn metal2 0.5 $y

# Short the dummies to vss
foreach {name x1 x2} [list md1 [expr {[g md1 rleft] - 0.115}] [expr {[sx md1 2] + 0.115}] \
                           md2 [expr {[sx md2 0] - 0.115}] [expr {[g md2 rright] + 0.115}]] {
    rect metal1 $x1 [expr {$pair_y - 25.39}] $x2 [expr {$pair_y + 25.39}]
}
stack 1.0 $pair_y

# Wire the bias row
sbar m16 0 35.5 1.0
foreach name {m17 m5 m19 m21} { sbar $name 0 35.5 }
hbar metal2 35.5 1.0 [sx m21 2]
stack 1.0 35.5
rect metal1 1.0 33.1 [g m21 rright] 33.33
stack 1.0 33.215
foreach x [list [g m16 rright] [g m5 rleft] [g m5 rright] [g m21 rright]] {
    via1 $x 33.215
    vbar metal2 $x 33.215 35.5
}
rect metal1 [expr {[gx m16 0] - 0.98}] 39.16 [expr {[gx m21 1] + 0.98}] 39.39
sbar m16 1 37.5
vbar metal2 [gx m16 1] 37.5 39.275
via1 [gx m16 1] 39.275
stack 15.16 37.5 v
sbar m5 1 37.5
via2 34.62 37.5
via1 49.5 37.5 v
vbar metal2 49.5 37.5 42.8
hbar metal2 42.8 49.5 86.1
via2 86.1 42.8
via1 55.22 37.5 v
vbar metal2 55.22 37.5 42.2
hbar metal2 42.2 55.22 85.3
via2 85.3 42.2
via1 [gx m21 1] 39.275
vbar metal2 [gx m21 1] 39.275 41.0
hbar metal2 41.0 [gx m21 1] 80.5
via2 80.5 41.0
hbar metal2 43.6 15.16 76.5
via2 15.16 43.6
via2 76.5 43.6

# Draw the left trunks
vbar metal3 1.0 0.355 $pair_y 0.4
vbar metal3 34.62 37.5 $pair_y 0.4
vbar metal3 40.0 [expr {$pair_y - 15}] [expr {$row_y(4) + 3}] 0.4
vbar metal3 44.0 [expr {$pair_y - 10}] [expr {$row_y(4) - 3}] 0.4
vbar metal3 15.16 37.5 [expr {$row_y(5) + 7.82}] 0.4
vbar metal3 50.0 20.775 [expr {$row_y(5) - 3}] 0.4

# Wire the folding source rows
for {set row 1} {$row <= 5} {incr row} {
    set cy $row_y($row)
    set left [lindex $rows [expr {2 * $row - 2}]]
    set right [lindex $rows [expr {2 * $row - 1}]]
    set last [expr {$row == 5 ? "m25" : $right}]
    rect metal1 [expr {[gx $left 0] - 9.98}] [expr {$cy + 7.705}] [expr {[gx $last [expr {[nf $last] - 1}]] + 9.98}] [expr {$cy + 7.935}]
    stack 15.16 [expr {$cy + 7.82}]
    set vdd_y [expr {$cy - 4.5}]
    set xs [list [sx $left 0] [sx $left 2] [sx $right 0] [sx $right 2]]
    if {$row == 5} { lappend xs [sx m25 0] }
    foreach x $xs { via1 $x $vdd_y v }
    hbar metal2 $vdd_y [sx $left 0] 84.5
    via2 84.5 $vdd_y
    rect metal1 [expr {[g $left rleft] - 0.2}] [expr {$cy - 8.445}] [expr {[g $last rright] + 0.2}] [expr {$cy - 8.215}]
    via1 41.985 [expr {$cy - 8.33}]
    vbar metal2 41.985 [expr {$cy - 8.33}] $vdd_y
}
foreach row {1 3} {
    set cy $row_y($row)
    via1 $xl [expr {$cy + 3}] v
    via1 $xr [expr {$cy - 3}] v
    hbar metal2 [expr {$cy + 3}] $xl 40.0
    hbar metal2 [expr {$cy - 3}] 44.0 $xr
    via2 40.0 [expr {$cy + 3}]
    via2 44.0 [expr {$cy - 3}]
}
foreach row {2 4} {
    set cy $row_y($row)
    via1 $xr [expr {$cy + 3}] v
    via1 $xl [expr {$cy - 3}] v
    hbar metal2 [expr {$cy + 3}] 40.0 $xr
    hbar metal2 [expr {$cy - 3}] $xl 44.0
    via2 40.0 [expr {$cy + 3}]
    via2 44.0 [expr {$cy - 3}]
}
set cy $row_y(5)
via1 $xl [expr {$cy + 3}] v
hbar metal2 [expr {$cy + 3}] 15.16 $xl
via2 15.16 [expr {$cy + 3}]
via1 $xr [expr {$cy - 3}] v
hbar metal2 [expr {$cy - 3}] 50.0 $xr
via2 50.0 [expr {$cy - 3}]
via1 [sx m25 1] [expr {$cy + 3}] v
hbar metal2 [expr {$cy + 3}] [sx m25 1] 106.8
via2 106.8 [expr {$cy + 3}]
vbar metal3 84.5 24.0 [expr {$cy - 4.5}] 0.4
pin vdd metal3 84.5 [expr {$cy - 4.5}]

# Wire the cascodes
set cy 108.595
foreach i {0 2 4} {
    via1 [sx m8 $i] [expr {$cy + 3}] v
    via1 [sx m9 $i] [expr {$cy - 3}] v
}
hbar metal2 [expr {$cy + 3}] 40.0 [sx m8 4]
hbar metal2 [expr {$cy - 3}] 44.0 [sx m9 4]
foreach i {1 3} {
    via1 [sx m8 $i] [expr {$cy - 1}] v
    via1 [sx m9 $i] [expr {$cy + 1}] v
}
hbar metal2 [expr {$cy - 1}] 78.9 [sx m8 3]
via2 78.9 [expr {$cy - 1}]
hbar metal2 [expr {$cy + 1}] 78.1 [sx m9 3]
via2 78.1 [expr {$cy + 1}]
set gy [expr {$cy + 5.32}]
rect metal1 85.1 [expr {$gy - 0.115}] [expr {[sx m22 1] + 0.16}] [expr {$gy + 0.115}]
stack 85.3 $gy
via1 [sx m22 1] [expr {$cy + 3}] v
vbar metal2 [sx m22 1] [expr {$cy + 3}] $gy
via1 [sx m22 1] $gy

# Wire the diode loads
foreach x [list [sx m22 0] [sx m20 0] [sx m20 2]] { via1 $x [expr {$cy - 4.5}] v }
hbar metal2 [expr {$cy - 4.5}] 84.5 [sx m20 2]
rect metal1 [expr {[g m8 rleft] - 0.2}] [expr {$cy - 5.945}] [expr {[g m20 rright] + 0.2}] [expr {$cy - 5.715}]
via1 [sx m22 0] [expr {$cy - 5.83}]
vbar metal2 [sx m22 0] [expr {$cy - 5.83}] [expr {$cy - 4.5}]
gstrap m20 top
via1 [sx m20 1] [expr {$cy + 3}] v
vbar metal2 [sx m20 1] [expr {$cy + 3}] 115.5
via1 [sx m20 1] $gy
hbar metal2 115.5 86.1 [sx m20 1]
via2 86.1 115.5

# Wire the output PMOS
set cy 124.6
for {set i 0} {$i <= 16} {incr i} {
    via1 [sx m15 $i] [expr {$i % 2 ? $cy - 2 : $cy + 2}] v
}
hbar metal2 [expr {$cy + 2}] 84.5 [sx m15 16]
via2 84.5 [expr {$cy + 2}]
hbar metal2 [expr {$cy - 2}] [sx m15 1] [sx m15 15]
via2 106.0 [expr {$cy - 2}]
set gy [expr {$cy + 5.32}]
rect metal1 85.9 [expr {$gy - 0.115}] [expr {[gx m15 15] + 0.48}] [expr {$gy + 0.115}]
stack 86.1 $gy
rect metal1 [expr {[g m15 rleft] - 0.2}] [expr {$cy - 5.945}] [expr {[g m15 rright] + 0.2}] [expr {$cy - 5.715}]
via1 [sx m15 0] [expr {$cy - 5.83}]
vbar metal2 [sx m15 0] [expr {$cy - 5.83}] [expr {$cy + 2}]

# Draw vcp and vbp2 trunks
vbar metal3 85.3 29.8 113.915 0.4
vbar metal3 86.1 29.2 129.92 0.4

# Connect the Miller capacitor
rect metal4 77.2 110.0 77.8 117.6
rect metal4 77.2 109.7 79.2 110.3
via3 78.9 110.0
rect metal4 79.4 126.7 106.3 127.3
via3 106.0 127.0

# Chain the resistor segments
proc seg {k} { return [expr {25.5 + ($k - 9.5) * 2.48}] }
set top 29.0
set bottom 2.0
foreach {a b} {0 3 4 7 8 11 12 15 16 19} {
    via1 [seg $a] $top
    via1 [seg $b] $top
    hbar metal2 $top [seg $a] [seg $b]
}
foreach {a b} {1 2 5 6 9 10 13 14 17 18} {
    rect metal1 [expr {[seg $a] - 0.95}] 27.945 [expr {[seg $b] + 0.95}] 30.05
}
foreach {a b} {3 4 7 8 11 12 15 16} {
    rect metal1 [expr {[seg $a] - 0.95}] 0.95 [expr {[seg $b] + 0.95}] 3.055
}
foreach {a b} {2 5 6 9 10 13 14 17} {
    via1 [seg $a] $bottom
    via1 [seg $b] $bottom
    hbar metal2 $bottom [seg $a] [seg $b]
}
rect metal1 [expr {[seg 0] - 0.95}] 0.3 [expr {[seg 1] + 0.95}] 3.055
rect metal1 1.0 0.24 77.5 0.47
stack 1.0 0.355
stack 77.3 0.355
pin vss metal3 1.0 0.355

# Join resistor ends to the mirror
via1 [seg 19] 1.6 v
via1 [sx m12 0] 1.6 v
via1 [sx m12 2] 1.6 v
hbar metal2 1.6 [seg 19] [sx m12 2]
via1 [seg 18] 2.6 v
via1 [sx m13 0] 2.6 v
via1 [sx m13 2] 2.6 v
hbar metal2 2.6 [seg 18] [sx m13 2]

# Wire the mirror
via1 [sx m12 1] 9.5 v
vbar metal2 [sx m12 1] 9.5 16.5
sbar m10 0 16.5
via1 [sx m13 1] 9.5 v
vbar metal2 [sx m13 1] 9.5 16.0
sbar m11 0 16.0 {} [sx m13 1]
rect metal1 [expr {[gx m12 0] - 2.48}] 11.3 78.3 11.53
stack 78.1 11.415

# Wire the NMOS cascodes
sbar m10 1 19.5 {} 78.9
via2 78.9 19.5
sbar m11 1 18.8 {} 78.1
via2 78.1 18.8
rect metal1 [expr {[gx m10 0] - 0.23}] 20.66 [expr {[gx m11 3] + 0.23}] 20.89
via1 [gx m10 0] 20.775 v
hbar metal2 20.775 50.0 79.7
via2 50.0 20.775
via2 79.7 20.775
rect metal1 [expr {[g m10 rleft] - 0.2}] 14.6 77.5 14.83
stack 77.3 14.715

# Wire the output NMOS
set cy 60.0
foreach i {0 2 4} { via1 [sx m14 $i] [expr {$cy - 1}] v }
hbar metal2 [expr {$cy - 1}] 77.3 [sx m14 4]
via2 77.3 [expr {$cy - 1}]
foreach i {1 3} { via1 [sx m14 $i] [expr {$cy + 1}] v }
hbar metal2 [expr {$cy + 1}] [sx m14 1] 110.5
via2 106.0 [expr {$cy + 1}]
pin out metal2 110.3 [expr {$cy + 1}]
gstrap m14 top
via1 [gx m14 0] [g m14 gtop]
hbar metal2 [g m14 gtop] 78.9 [gx m14 0]
via2 78.9 [g m14 gtop]
rect metal1 [expr {[g m14 rleft] - 0.2}] [expr {[g m14 rbot] - 0.115}] [expr {[g m14 rright] + 0.2}] [expr {[g m14 rbot] + 0.115}]
via1 [sx m14 0] [g m14 rbot]
vbar metal2 [sx m14 0] [g m14 rbot] [expr {$cy - 1}]

# Draw the right trunks
vbar metal3 76.5 20.1 43.6 0.4
vbar metal3 77.3 0.355 59.0 0.4
vbar metal3 78.1 5.1 109.595 0.4
vbar metal3 78.9 4.5 110.0 0.4
vbar metal3 79.7 5.7 20.775 0.4
vbar metal3 80.5 6.3 41.0 0.4
vbar metal3 106.0 7.5 127.0 0.4
vbar metal3 106.8 6.9 [expr {$row_y(5) + 3}] 0.4
vbar metal3 107.6 8.7 31.6 0.4
vbar metal3 108.4 8.1 30.4 0.4

# Tie a source to its ring
proc ringtie {name y} {
    set x [sx $name 0]
    via1 $x $y v
    vbar metal2 $x $y [g $name rbot]
    via1 $x [g $name rbot]
}

# Raise a terminal to a second-metal line
proc riser {x y1 y2 {dir v}} {
    stack $x $y1 $dir
    vbar metal3 $x $y1 $y2 0.4
    via2 $x $y2
}

# Wire the enable switch row
foreach name {m39 m38 m37 m33 m27 m40 m42 m31} { ringtie $name 2.035 }
rect metal1 77.3 0.885 104.7 1.115
stack 77.3 1.0
rect metal1 [expr {[gx m39 0] - 0.23}] 2.945 99.06 3.175
rect metal1 99.74 2.945 [expr {[gx m31 0] + 0.145}] 3.175
foreach {name y x} {m39 4.5 78.9 m38 5.1 78.1 m37 5.7 79.7 m33 6.3 80.5 m27 6.9 106.8 m40 7.5 106.0} {
    riser [sx $name 1] 2.535 $y
    hbar metal2 $y [sx $name 1] $x
    via2 $x $y
}
riser 98.9 3.06 8.1 h
riser [sx m42 1] 2.535 8.1
hbar metal2 8.1 98.9 108.4
via2 108.4 8.1
riser 99.9 3.06 8.7 h
hbar metal2 8.7 99.9 107.6
via2 107.6 8.7
riser [sx m31 1] 2.535 9.3
hbar metal2 9.3 [sx m30 0] [sx m31 1]
via1 [sx m30 0] [g m30 cy] v
vbar metal2 [sx m30 0] 9.3 [g m30 cy]

# Wire the start-up row
foreach {name y} {m29 11.535 m26 12.285 m24 11.785} { ringtie $name $y }
rect metal1 77.3 10.385 100.7 10.615
stack 77.3 10.5
rect metal1 81.6 12.445 [expr {[gx m29 0] + 0.145}] 12.675
riser 81.75 12.56 17.6 h
riser [sx m29 1] 12.035 17.0
rect metal1 84.15 11.945 [expr {[gx m30 0] + 0.48}] 12.175
riser 84.3 12.06 17.0 h
riser [sx m30 1] [g m30 cy] 20.1
riser [gx m26 0] [g m26 gtop] 18.285 h
riser [sx m26 1] 14.285 17.6
rect metal1 96.4 12.2 [expr {[sx m24 1] + 0.115}] 12.675
riser [sx m24 1] 11.785 18.9
rect metal1 98.6 21.445 [expr {[gx m32 0] + 0.145}] 21.675
riser 98.75 21.56 19.5 h
via1 [sx m32 1] 18.285 v
via1 [sx m32 0] 14.285 v
hbar metal2 14.285 [sx m32 0] 110.5
pin ib metal2 110.3 14.285
hbar metal2 17.0 [sx m29 1] [sx m28 1]
hbar metal2 17.6 81.75 106.8
via2 106.8 17.6
hbar metal2 18.285 80.5 [sx m32 1]
via2 80.5 18.285
hbar metal2 18.9 79.7 [sx m24 1]
via2 79.7 18.9
hbar metal2 19.5 98.75 107.6
via2 107.6 19.5
hbar metal2 20.1 76.5 [sx m30 1]
via2 76.5 20.1

# Wire the enable pull-ups
foreach {name y} {m34 25.08 m35 25.08 m36 25.08 m41 25.58 m28 25.08} { ringtie $name $y }
rect metal1 84.5 23.885 101.8 24.115
stack 84.5 24.0
rect metal1 87.6 26.035 [expr {[gx m36 0] + 0.23}] 26.265
riser 87.75 26.15 31.6 h
rect metal1 96.6 27.035 [expr {[gx m41 0] + 0.145}] 27.265
riser 96.75 27.15 31.6 h
rect metal1 99.6 26.035 [expr {[gx m28 0] + 0.145}] 26.265
riser 99.75 26.15 31.0 h
foreach {name y x} {m34 28.6 76.5 m35 29.2 86.1 m36 29.8 85.3} {
    riser [sx $name 1] 25.58 $y
    hbar metal2 $y [sx $name 1] $x
    via2 $x $y
}
riser [sx m41 1] 26.08 30.4
hbar metal2 30.4 [sx m41 1] 108.4
via2 108.4 30.4
riser [sx m28 1] 25.58 17.0
hbar metal2 31.0 99.75 106.8
via2 106.8 31.0
hbar metal2 31.6 87.75 110.5
via2 107.6 31.6
pin en metal2 110.3 31.6

# Widen the unused bottom gate contacts of the 0.15 um devices, which alone are under the first-metal minimum area
foreach name {m42 m31 m29 m32 m41 m28} {
    set y [g $name gbot]
    rect metal1 [expr {[g $name cx] - 0.2}] [expr {$y - 0.115}] [expr {[g $name cx] + 0.2}] [expr {$y + 0.115}]
}

save oa2
gds write oa2.gds
quit -noprompt
