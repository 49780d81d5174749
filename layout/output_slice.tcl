# Output slice tile

units internal
snap internal
load output_slice -silent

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

# Drop contacts and vias with their metal pads
proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Label a port over a rectangle given in um
proc label_on {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Set the tile half width and the pfet centre
set half 3.415
set yp 21.875

# Place the sink as 14 rows of 4 fingers
# Its gate contacts carry no met1, so that the source and drain columns can cross the row gaps.
box 0 0 0 0
set n [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]
dict set n w 1
dict set n l 1
dict set n nf 4
dict set n m 14
dict set n viagate 0
dict set n viagl 100
dict set n viagr 100
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt mn {*}$n
place mn 0 0

# Place the pfet with its gate contacts on top
box 0 0 0 0
set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
dict set p w 10
dict set p l 0.5
dict set p nf 6
dict set p botc 0
dict set p viagl 100
dict set p viagr 100
magic::gencell sky130::sky130_fd_pr__pfet_01v8 mp {*}$p
place mp 0 $yp

# Join the sink gate contacts along each row gap
# The bands sit exactly 0.17 um from the diffusion contacts, so they must move with any change of W or L.
rect li -2.435 14.275 2.435 14.6
rect li -2.435 -14.6 2.435 -14.275
for {set row 0} {$row < 13} {incr row} {
    set top [expr {12.895 - 2.09 * $row}]
    rect li -2.435 [expr {$top - 0.71}] 2.435 $top
}

# Tie the gate rows to two spines
foreach x {-1.935 1.935} {
    rect m1 [expr {$x - 0.13}] -14.6 [expr {$x + 0.13}] 14.6
    mcon $x 14.4375
    mcon $x -14.4375
    for {set row 0} {$row < 13} {incr row} {
        mcon $x [expr {12.54 - 2.09 * $row}]
    }
}

# Run the sink source and drain columns
foreach x {-2.58 0 2.58} {
    rect m1 [expr {$x - 0.115}] -14.085 [expr {$x + 0.115}] 14.085
}
foreach x {-1.29 1.29} {
    rect m1 [expr {$x - 0.115}] -14.085 [expr {$x + 0.115}] 15.8
}

# Bring the pfet drains down to the output bar
foreach x {-1.58 0 1.58} {
    rect m1 [expr {$x - 0.115}] 15.3 [expr {$x + 0.115}] [expr {$yp - 5.0}]
}
rect m1 -1.695 15.3 1.695 15.8

# Strap the pfet gates
rect m1 -2.205 [expr {$yp + 5.025}] 2.205 [expr {$yp + 5.4}]

# Widen the n-well so that it merges with the next tile
rect nwell -$half [expr {$yp - 5.92}] $half [expr {$yp + 5.92}]

# Run the buses across the tile
set buses [dict create \
    gp  [list [expr {$yp + 4.95}] [expr {$yp + 5.45}]] \
    vdd [list [expr {$yp - 0.3}] [expr {$yp + 0.3}]] \
    gn  [list 4.7 5.3] \
    vss [list -5.3 -4.7]]
dict for {name span} $buses {
    lassign $span y1 y2
    rect m2 -$half $y1 $half $y2
    label_on $name m2 -$half $y1 $half $y2
}

# Drop the bus vias
foreach x {-1.5 0 1.5} {
    via1 $x [expr {$yp + 5.2}]
}
foreach x {-2.94 -2.37 -0.79 0.79 2.37 2.94} {
    via1 $x $yp
}
foreach x {-1.935 1.935} {
    via1 $x 5.0
}
foreach x {-3.15 -2.58 0 2.58 3.15} {
    via1 $x -5.0
}

# Label the output and write
label_on tap m1 -1.695 15.3 1.695 15.8

select top cell
gds write output_slice.gds
quit -noprompt
