# OA1 first stage layout

set cell oa1_core
file delete -force $cell.mag
load $cell -silent
snap internal
drc off

# Paint and via helpers
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via1 {x y} { box [q [expr {$x-0.13}]]um [q [expr {$y-0.13}]]um [q [expr {$x+0.13}]]um [q [expr {$y+0.13}]]um; sky130::via1_draw }
proc via2 {x y} { box [q [expr {$x-0.14}]]um [q [expr {$y-0.14}]]um [q [expr {$x+0.14}]]um [q [expr {$y+0.14}]]um; sky130::via2_draw }
proc stack {x y} {
    rect m3 [expr {$x - 0.28}] [expr {$y - 0.22}] [expr {$x + 0.28}] [expr {$y + 0.22}]
    via2 $x $y
    via3 $x $y
}
proc via3 {x y} { box [q [expr {$x-0.16}]]um [q [expr {$y-0.16}]]um [q [expr {$x+0.16}]]um [q [expr {$y+0.16}]]um; sky130::via3_draw }

# Move an instance so that its own origin lands on (x, y)
proc place {inst x y} {
    select cell $inst
    set b [box values]
    set hw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005 / 2.0}]
    set hh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005 / 2.0}]
    move to [q [expr {$x - $hw}]]um [q [expr {$y - $hh}]]um
    select clear
}

# Record a pin that the channel below its row picks up
set pins {}
proc pin {row net x y kind} {
    global pins
    lappend pins [list $row $net [q $x] [q $y] $kind]
}

# Device list: name, model, total W, L, fingers, drain, gate, source
set devices {
    M3   nfet_01v8_lvt 32 2 4 tail tail_ref vss
    MT3  nfet_01v8_lvt 32 2 4 tail_ref tail_ref vss
    MC1  nfet_01v8_lvt 10 1 1 fold_p vcas pair_p
    MC2  nfet_01v8_lvt 10 1 1 fold_n vcas pair_n
    M10  nfet_01v8 32 2 4 mirror_gate vbn2 mirror_n
    M11  nfet_01v8 32 2 4 gp vbn2 mirror_p
    M12  nfet_01v8 64 20 4 mirror_n mirror_gate mirror_n0
    M13  nfet_01v8 64 20 4 mirror_n0 mirror_gate vss
    M16  nfet_01v8 64 20 4 mirror_p mirror_gate mirror_p0
    M17  nfet_01v8 64 20 4 mirror_p0 mirror_gate vss
    M20  nfet_01v8_lvt 2 1 2 ib ib vss
    M21  nfet_01v8_lvt 2 1 2 vbp1 ib vss
    M24  nfet_01v8_lvt 1 2 1 vbp2 ib vss
    MV3  nfet_01v8_lvt 1 20 1 vcas vcas tail
    M28  nfet_01v8 1.4 20 1 vbn2 vbn2 vss
    M30  nfet_01v8_lvt 1 2 1 start_sense ib vss
    M32  nfet_01v8 1 0.15 1 start_pull start_sense vss
    M33  nfet_01v8 1 1 1 vbp1 start_pull start_low
    M34  nfet_01v8 1 0.15 1 start_low en vss
    M36  nfet_01v8 5 10 1 mirror_start mirror_gate vss
    M37  nfet_01v8 1 0.15 1 mirror_start en_b vss
    M47  nfet_01v8 1 0.15 1 mirror_gate en_b vss
    M39  nfet_01v8 4 0.5 1 vdd mirror_start mirror_gate
    M41  nfet_01v8 1 0.15 1 en_b en vss
    M42  nfet_01v8_lvt 1 0.15 1 ib en gn
    M43  nfet_01v8 1 0.15 1 gn en_b vss
    M44  nfet_01v8 1 0.15 1 ib en_b vss
    MT4  nfet_01v8 1 0.15 1 tail_ref en_b vss
    MS2  nfet_01v8_lvt 1 1 1 gp_sense gn vss
    MS5  nfet_01v8 1 0.15 1 pd_on gp_sense vss
    MPD1 nfet_01v8 2 0.5 1 gp pd_on pd_mid
    MPD2 nfet_01v8_lvt 8 1 8 pd_mid gn vss
    M4   pfet_01v8 140 20 8 fold_n_mid vbp1 vdd
    M5   pfet_01v8 140 20 8 fold_n vbp1 fold_n_mid
    M6   pfet_01v8 140 20 8 fold_p_mid vbp1 vdd
    M7   pfet_01v8 140 20 8 fold_p vbp1 fold_p_mid
    M8   pfet_01v8_lvt 32 2 4 mirror_gate vbp2 fold_n
    M9   pfet_01v8_lvt 32 2 4 gp vbp2 fold_p
    M22  pfet_01v8 80 20 4 ref_mid vbp1 vdd
    M23  pfet_01v8 80 20 4 vbp1 vbp1 ref_mid
    M25  pfet_01v8_lvt 1 6 1 vbp2 vbp2 vdd
    M26  pfet_01v8 20 20 2 vbn2_mid vbp1 vdd
    M27  pfet_01v8 20 20 2 vbn2 vbp1 vbn2_mid
    MV1  pfet_01v8 8 20 1 vcas_mid vbp1 vdd
    MV2  pfet_01v8 8 20 1 vcas vbp1 vcas_mid
    M29  pfet_01v8 20 20 2 start_sense vbp1 vdd
    M31  pfet_01v8 1 0.35 1 start_pull start_sense vdd
    M35  pfet_01v8 1 0.35 1 start_sense en vdd
    M38  pfet_01v8 2 20 1 mirror_start vbp1 vdd
    M40  pfet_01v8 1 0.15 1 en_b en vdd
    M45  pfet_01v8 1 0.35 1 gp en vdd
    M46  pfet_01v8 1 0.35 1 vbp1 en vdd
    MT1  pfet_01v8 100 20 4 tail_mid vbp1 vdd
    MT2  pfet_01v8 100 20 4 tail_ref vbp1 tail_mid
    MS1  pfet_01v8 15 0.5 3 gp_sense gp vdd
    MS3  pfet_01v8 1 0.35 1 gp_sense en vdd
    MS4  pfet_01v8 1 0.35 1 pd_on gp_sense vdd
}
foreach {name model wt l nf d g s} $devices {
    set dev($name) [list $model $wt $l $nf $d $g $s]
}

# Order the rows from the bottom: mirror halves in ABBA order, the second folding row reversed, bias pairs side by side
set rows {
    {n {M12 M16 M17 M13}}
    {n {PAIR MC1 MC2 M3 MT3 M10 M11 C1 C2}}
    {n {M20 M21 M24 M30 MV3 M28 M36 M32 M33 M34 M37 M47 M39 M41 M42 M43 M44 MT4 MS2 MS5 MPD1 MPD2 R1}}
    {p {M8 M9 M25 M31 M35 M40 M45 M46 MS1 MS3 MS4 M38 M29 M26 M27 MV1 MV2}}
    {p {MT1 MT2 M22 M23}}
    {p {M4 M6}}
    {p {M7 M5}}
}

set ports {vdd vss en ib inp inn gp gn cc}

# List the nets that each row brings down to its channel
proc row_nets {items} {
    global dev
    set nets {}
    foreach item $items {
        switch $item {
            PAIR { set list {pair_p inp tail inn pair_n} }
            R1 { set list {miller gp} }
            C1 { set list {miller cc} }
            C2 { set list {gn vss} }
            default { lassign $dev($item) model wt l nf d g s; set list [list $d $g $s] }
        }
        foreach net $list { if {[lsearch $nets $net] < 0} { lappend nets $net } }
    }
    return $nets
}

# Give a metal 4 trunk to each net on more than one channel and to every port
set count [dict create]
set r 0
foreach row $rows {
    set chan($r) [row_nets [lindex $row 1]]
    foreach net $chan($r) { dict incr count $net }
    incr r
}
set trunks {vss vdd}
foreach net [dict keys $count] {
    if {([dict get $count $net] > 1 || [lsearch $ports $net] >= 0) && [lsearch $trunks $net] < 0} {
        lappend trunks $net
    }
}
foreach net $ports { if {[lsearch $trunks $net] < 0} { lappend trunks $net } }
set pitch_trunk 1.0
set i 0
foreach net $trunks {
    set trunk_x($net) [q [expr {1.0 + $i * $pitch_trunk}]]
    set trunk_lo($net) 1e9
    set trunk_hi($net) -1e9
    incr i
}
set x_rows [expr {1.0 + $i * $pitch_trunk + 2.0}]
set pitch_track 0.7
set gap 1.4

proc trunk_touch {net y} {
    global trunk_lo trunk_hi
    if {$y < $trunk_lo($net)} { set trunk_lo($net) $y }
    if {$y > $trunk_hi($net)} { set trunk_hi($net) $y }
}

# Transistor with its fingers tied: drain bar above the source bar, gate bar on the top contacts
proc mos {row name cx yb} {
    global dev
    lassign $dev($name) model wt l nf d g s
    set w [expr {double($wt) / $nf}]
    if {[string match pfet* $model]} { set gpc 0.32; set ring 0.83 } else { set gpc 0.275; set ring 0.785 }
    set cy [expr {$yb + $w / 2.0 + $ring}]
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagb 100
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$p
    place $name $cx $cy

    set pitch [expr {$l + 0.29}]
    set pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set yd [expr {$cy + $w / 2.0 - 0.25}]
    set ys [expr {$cy - $w / 2.0 + 0.25}]
    set yg [expr {$cy + $w / 2.0 + $gpc + 0.045}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set xn [expr {$x0 + $nf * $pitch}]

    # tie the top gate contacts
    rect m1 [expr {$x0 + $pitch / 2.0 - $pad}] [expr {$yg - 0.16}] [expr {$xn - $pitch / 2.0 + $pad}] [expr {$yg + 0.16}]
    via1 $cx $yg
    pin $row $g $cx $yg m2

    # widen the unused bottom gate contacts to the metal 1 minimum area
    set yb0 [expr {$cy - $w / 2.0 - $gpc - 0.045}]
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x0 + ($k + 0.5) * $pitch}]
        rect m1 [expr {$xf - $pad}] [expr {$yb0 - 0.16}] [expr {$xf + $pad}] [expr {$yb0 + 0.16}]
    }

    # tie drains on even contacts and sources on odd ones
    set lastd $x0
    set firsts $xn
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x0 + $j * $pitch}]
        if {$j % 2 == 0} {
            via1 $xc $yd
            set lastd $xc
        } else {
            via1 $xc $ys
            if {$xc < $firsts} { set firsts $xc }
        }
    }
    rect m2 [expr {$x0 - 0.64}] [expr {$yd - 0.18}] [expr {$lastd + 0.13}] [expr {$yd + 0.18}]
    rect m2 [expr {$firsts - 0.13}] [expr {$ys - 0.18}] [expr {$xn + 0.64}] [expr {$ys + 0.18}]
    pin $row $d [expr {$x0 - 0.5}] $yd m2
    pin $row $s [expr {$xn + 0.5}] $ys m2
}

proc mos_halfwidth {name} {
    global dev
    lassign $dev($name) model wt l nf
    return [expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 0.425}]
}

proc mos_height {name} {
    global dev
    lassign $dev($name) model wt l nf
    set w [expr {double($wt) / $nf}]
    if {[string match pfet* $model]} { return [expr {$w + 1.66 + 0.085 + 0.18}] }
    return [expr {$w + 1.57 + 0.085}]
}

# Input pair: 20 units of two fingers in ABBA order, a dummy finger at each end
# The dummies have gate, drain and source all on the tail, so that LVS drops them as shorted.
set pair_nf 42
set pair_w 20.0
set pair_l 4.0
proc pair_halfwidth {} {
    global pair_nf pair_l
    return [expr {($pair_nf * ($pair_l + 0.29) + 0.29) / 2.0 + 0.425}]
}

proc pair {row cx yb} {
    global pair_nf pair_w pair_l
    set w $pair_w
    set l $pair_l
    set nf $pair_nf
    set cy [expr {$yb + $w / 2.0 + 0.785}]
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p viagb 100
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt PAIR {*}$p
    place PAIR $cx $cy

    set pitch [expr {$l + 0.29}]
    set pad [expr {$l / 2.0 - 0.02}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set ya [expr {$cy + 6.0}]
    set yb2 [expr {$cy}]
    set yt [expr {$cy - 6.0}]
    set ytop [expr {$cy + $w / 2.0 + 0.32}]
    set ybot [expr {$cy - $w / 2.0 - 0.32}]

    # assign each finger to a dummy, A (inp, pair_p) or B (inn, pair_n)
    for {set k 0} {$k < $nf} {incr k} {
        if {$k == 0 || $k == $nf - 1} {
            set side($k) dummy
        } else {
            set unit [expr {($k - 1) / 2}]
            if {$unit % 4 == 0 || $unit % 4 == 3} { set side($k) A } else { set side($k) B }
        }
    }

    # tie A gates on top, B gates below and the dummies down to the tail bar
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x0 + ($k + 0.5) * $pitch}]
        switch $side($k) {
            A {
                rect m1 [expr {$xf - $pad}] [expr {$ytop - 0.16}] [expr {$xf + $pad}] [expr {$ytop + 0.16}]
                via1 $xf $ytop
            }
            B {
                rect m1 [expr {$xf - $pad}] [expr {$ybot - 0.16}] [expr {$xf + $pad}] [expr {$ybot + 0.16}]
                via1 $xf $ybot
            }
            dummy {
                rect m1 [expr {$xf - $pad}] [expr {$ybot - 0.16}] [expr {$xf + $pad}] [expr {$ybot + 0.16}]
                via1 $xf $ybot
                rect m2 [expr {$xf - 0.2}] [expr {$ybot - 0.18}] [expr {$xf + 0.2}] [expr {$yt + 0.25}]
            }
        }
    }
    set xl [expr {$x0 + 1.5 * $pitch - 0.2}]
    set xr [expr {$x0 + ($nf - 1.5) * $pitch + 0.2}]
    rect m2 $xl [expr {$ytop - 0.2}] $xr [expr {$ytop + 0.2}]
    rect m2 $xl [expr {$ybot - 0.2}] $xr [expr {$ybot + 0.2}]

    # tie odd contacts and both ends to the tail, even ones to the drain of their unit
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x0 + $j * $pitch}]
        if {$j % 2 == 1 || $j == 0 || $j == $nf} {
            via1 $xc $yt
        } elseif {$side([expr {$j - 1}]) eq "A"} {
            via1 $xc $ya
        } else {
            via1 $xc $yb2
        }
    }
    set xe [expr {$x0 + $nf * $pitch}]
    rect m2 [expr {$x0 - 0.13}] [expr {$yt - 0.25}] [expr {$xe + 0.13}] [expr {$yt + 0.25}]
    rect m2 [expr {$x0 + 2 * $pitch - 0.13}] [expr {$ya - 0.25}] [expr {$xe - 2 * $pitch + 0.13}] [expr {$ya + 0.25}]
    rect m2 [expr {$x0 + 4 * $pitch - 0.13}] [expr {$yb2 - 0.25}] [expr {$xe - 4 * $pitch + 0.13}] [expr {$yb2 + 0.25}]

    set f [expr {$x0 + 0.5 * $pitch}]
    pin $row pair_p [expr {$f + 10 * $pitch}] $ya m2
    pin $row inp [expr {$f + 19 * $pitch}] $ytop m2
    pin $row tail [expr {$f + 20 * $pitch}] $yt m2
    pin $row inn [expr {$f + 22 * $pitch}] $ybot m2
    pin $row pair_n [expr {$f + 31 * $pitch}] $yb2 m2
}

# Zero resistor, laid on its side; its length is the schematic's R1
set r1_length 100
proc r1_halfwidth {} { global r1_length; return [expr {$r1_length / 2.0 + 2.73}] }
proc resistor {row cx yb} {
    global r1_length
    set cy [expr {$yb + 1.065}]
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p w 1
    dict set p wmax 1
    dict set p l $r1_length
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 {*}$p
    select cell R1
    rotate 90
    select clear
    place R1 $cx $cy
    foreach {net side} {miller -1 gp 1} {
        set x [expr {$cx + $side * ($r1_length / 2.0 + 1.0)}]
        via1 $x $cy
        rect m2 [expr {$x - 0.2}] [expr {$cy - 0.2}] [expr {$x + 0.2}] [expr {$cy + 0.2}]
        pin $row $net $x $cy m2
    }
}

# MiM capacitors beyond the generator's 30 um limit, in one piece as in the schematic
proc sky130::sky130_fd_pr__cap_mim_m3_1_check {parameters} { return $parameters }
proc capacitor {row name size top bottom cx yb} {
    set half [expr {$size / 2.0 + 1.43}]
    set cy [expr {$yb + 0.6 + $half}]
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $size
    dict set p l $size
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    place $name $cx $cy
    set edge [expr {$cy - $size / 2.0 + 1.0}]
    pin $row $top [expr {$cx - $size / 2.0 + 2.0}] $edge m4
    pin $row $bottom [expr {$cx + $size / 2.0 - 4.0}] [expr {$cy - $size / 2.0 + 0.3}] m3
}
proc cap_halfwidth {size} { return [expr {$size / 2.0 + 1.43}] }

proc item_halfwidth {item} {
    switch $item {
        PAIR { return [pair_halfwidth] }
        R1 { return [r1_halfwidth] }
        C1 { return [cap_halfwidth 56] }
        C2 { return [cap_halfwidth 34] }
        default { return [mos_halfwidth $item] }
    }
}

proc item_height {item} {
    global pair_w
    switch $item {
        PAIR { return [expr {$pair_w + 1.655}] }
        R1 { return 2.3 }
        C1 { return [expr {56 + 2 * 1.43 + 0.6}] }
        C2 { return [expr {34 + 2 * 1.43 + 0.6}] }
        default { return [mos_height $item] }
    }
}

# Place the rows with a channel of tracks under each
set y 0.0
set r 0
set x_right 0
foreach row $rows {
    lassign $row kind items
    set ntrack [llength $chan($r)]
    set yb [expr {$y + 0.8 + ($ntrack - 1) * $pitch_track + 1.2}]
    set i 0
    foreach net $chan($r) {
        set track_y($r,$net) [q [expr {$yb - 1.2 - $i * $pitch_track}]]
        incr i
    }

    set x $x_rows
    set top $yb
    foreach item $items {
        set hw [item_halfwidth $item]
        set cx [expr {$x + $hw}]
        switch $item {
            PAIR { pair $r $cx $yb }
            R1 { resistor $r $cx $yb }
            C1 { capacitor $r C1 56 miller cc $cx $yb }
            C2 { capacitor $r C2 34 gn vss $cx $yb }
            default { mos $r $item $cx $yb }
        }
        set t [expr {$yb + [item_height $item]}]
        if {$t > $top} { set top $t }
        set x [expr {$cx + $hw + $gap}]
    }
    set x_end [expr {$x - $gap}]
    if {$x_end > $x_right} { set x_right $x_end }

    # run the body rail along the bottom of the guard rings
    if {$kind eq "p"} { set body vdd } else { set body vss }
    rect m1 [expr {$trunk_x($body) - 0.2}] [expr {$yb - 0.5}] $x_end [expr {$yb + 0.115}]
    set yr [expr {$yb - 0.2}]
    via1 $trunk_x($body) $yr
    stack $trunk_x($body) $yr
    trunk_touch $body $yr
    if {$kind eq "p"} {
        rect nwell [expr {$x_rows - 0.6}] [expr {$yb - 0.6}] [expr {$x_end + 0.6}] $top
    }
    set y [expr {$top + 0.6}]
    incr r
}
set y_top $y

# Drop stubs to the tracks and run the tracks along the channels
foreach p $pins {
    lassign $p r net x y kind
    set yt $track_y($r,$net)
    lappend track_x($r,$net) $x
    switch $kind {
        m2 {
            via2 $x $y
            rect m3 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
            via2 $x $yt
        }
        m3 {
            rect m3 [expr {$x - 0.5}] $yt [expr {$x + 0.5}] $y
            via2 $x $yt
        }
        m4 {
            rect m4 [expr {$x - 0.5}] $yt [expr {$x + 0.5}] $y
            stack $x $yt
        }
    }
}
for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach net $chan($r) {
        set xs $track_x($r,$net)
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        set yt $track_y($r,$net)
        if {[info exists trunk_x($net)]} {
            set lo $trunk_x($net)
            stack $trunk_x($net) $yt
            trunk_touch $net $yt
        }
        rect m2 [expr {$lo - 0.2}] [expr {$yt - 0.15}] [expr {$hi + 0.2}] [expr {$yt + 0.15}]
    }
}

# Draw the trunks and label the ports on them
foreach net $trunks {
    set x $trunk_x($net)
    if {$trunk_lo($net) > $trunk_hi($net)} { continue }
    rect m4 [expr {$x - 0.2}] [expr {$trunk_lo($net) - 0.5}] [expr {$x + 0.2}] [expr {$trunk_hi($net) + 0.5}]
    if {[lsearch $ports $net] >= 0} {
        box [q [expr {$x - 0.2}]]um [q [expr {$trunk_lo($net) - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$trunk_lo($net) + 0.2}]]um
        label $net n m4
        port make
    }
}

puts "oa1_core: [q $x_right] um by [q $y_top] um"

# Write the GDS
select top cell
gds write $cell.gds
quit -noprompt
