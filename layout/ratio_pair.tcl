# Ratio pair, R01 and R02

units internal
snap internal
load ratio_pair -silent

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Centre an instance on a point given in um
proc place {name x y} {
    select cell $name
    set bb [select bbox]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2}]
    box values $cx $cy $cx $cy
    move to ${x}um ${y}um
    select clear
}

# Label a port over a rectangle given in um
proc label_on {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Place the 18 strips, R01 at odd places, R02 at even ones and a dummy at each end
box 0 0 0 0
set r [sky130::sky130_fd_pr__res_generic_po_defaults]
dict set r w 13
dict set r l 198.2
dict set r nx 18
dict set r guard 0
magic::gencell sky130::sky130_fd_pr__res_generic_po rr {*}$r
place rr 0 0

# Find the centre of a strip from its place
set pitch 13.21
proc strip_x {place} {
    global pitch
    return [expr {($place - 8.5) * $pitch}]
}

# Strap two strip ends at pad level on met2
proc pad_strap {first second side} {
    set y1 [expr {$side * 99.4}]
    set y2 [expr {$side * 101.0}]
    foreach place [list $first $second] {
        set x [strip_x $place]
        rect via1 [expr {$x - 6.0}] $y1 [expr {$x + 6.0}] $y2
    }
    rect m2 [expr {[strip_x $first] - 6.0}] $y1 [expr {[strip_x $second] + 6.0}] $y2
}

# Strap two strip ends beyond the pads, over met1 stubs
proc outer_strap {first second side} {
    set pad [expr {$side * 99.155}]
    set y1 [expr {$side * 102.2}]
    set y2 [expr {$side * 103.4}]
    set edge [expr {$side * 103.6}]
    foreach place [list $first $second] {
        set x [strip_x $place]
        rect m1 [expr {$x - 6.0}] $pad [expr {$x + 6.0}] $edge
        rect via1 [expr {$x - 6.0}] $y1 [expr {$x + 6.0}] $y2
    }
    rect m2 [expr {[strip_x $first] - 6.0}] $y1 [expr {[strip_x $second] + 6.0}] $y2
}

# Chain R01 at the pads and R02 beyond them
foreach {first second} {1 3 5 7 9 11 13 15} {
    pad_strap $first $second 1
}
foreach {first second} {3 5 7 9 11 13} {
    pad_strap $first $second -1
}
foreach {first second} {2 4 6 8 10 12 14 16} {
    outer_strap $first $second 1
}
foreach {first second} {4 6 8 10 12 14} {
    outer_strap $first $second -1
}

# Bring the chain ends out at the bottom
foreach {place name} {1 a 2 b 15 r01 16 r02} {
    set x [strip_x $place]
    rect m1 [expr {$x - 6.0}] -106.0 [expr {$x + 6.0}] -99.155
    label_on $name m1 [expr {$x - 6.0}] -106.0 [expr {$x + 6.0}] -105.0
}

# Short each dummy and tie it to the chain end beside it
# LVS drops a shorted dummy, and the tie keeps the dummy off a floating node in the extracted netlist.
foreach {dummy neighbour} {0 1 17 16} {
    set x [strip_x $dummy]
    rect via1 [expr {$x - 1.0}] 99.4 [expr {$x + 1.0}] 101.0
    rect via1 [expr {$x - 1.0}] -101.0 [expr {$x + 1.0}] -99.4
    rect m2 [expr {$x - 0.25}] -101.0 [expr {$x + 0.25}] 101.0
    set x2 [strip_x $neighbour]
    rect m1 [expr {min($x, $x2)}] -101.2 [expr {max($x, $x2)}] -99.155
}

select top cell
gds write ratio_pair.gds
quit -noprompt
