# TIA feedback, RF and CF

units internal
snap internal
load tia_feedback -silent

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

# Paint a via of the given size with square metal pads
proc via {cut size lower upper pad x y} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size / 2.0}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Label a port over a rectangle given in um
proc label_on {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Place RF as ten strips in one guard ring
box 0 0 0 0
set r [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set r l 108
dict set r nx 10
dict set r viagl 100
dict set r viagr 100
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rf {*}$r
place rf 0 0

# Place CF beside the strips, level with their lower ends
set xc 18.0
set yc -49.5
box 0 0 0 0
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w 11
dict set c l 11
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cf {*}$c
place cf $xc $yc

# Chain the strips, top ends after even strips and bottom ends after odd ones
set pitch 1.89
for {set strip 0} {$strip < 9} {incr strip} {
    set left [expr {($strip - 4.5) * $pitch - 0.655}]
    set right [expr {($strip - 3.5) * $pitch + 0.655}]
    if {$strip % 2 == 0} {
        rect m1 $left 53.945 $right 56.05
    } else {
        rect m1 $left -56.05 $right -53.945
    }
}

# Bring a and b out below the ring
set xa [expr {-4.5 * $pitch}]
set xb [expr {4.5 * $pitch}]
rect m1 [expr {$xa - 0.3}] -58.8 [expr {$xa + 0.3}] -54.0
rect m1 [expr {$xb - 0.3}] -57.8 [expr {$xb + 0.3}] -54.0

# Run a to the top plate
via via1 0.26 m1 m2 0.4 $xa -58.5
rect m2 [expr {$xa - 0.3}] -58.8 [expr {$xc - 1.7}] -58.2
via via2 0.28 m2 m3 0.4 [expr {$xc - 2.0}] -58.5
rect m3 [expr {$xc - 2.3}] -58.8 [expr {$xc - 1.7}] -57.1
via via3 0.32 m3 m4 0.44 [expr {$xc - 2.0}] -57.4
rect m4 [expr {$xc - 2.3}] -57.7 [expr {$xc - 1.7}] [expr {$yc - 4.0}]

# Run b to the bottom plate
# The bottom plate carries the capacitance to the substrate, so it goes on b, the TIA output.
via via1 0.26 m1 m2 0.4 $xb -57.5
rect m2 [expr {$xb - 0.3}] -57.8 11.3 -57.2
via via2 0.28 m2 m3 0.4 11.0 -57.5
rect m3 10.7 -57.8 12.5 [expr {$yc - 5.5}]

# Label the ports
label_on a m1 [expr {$xa - 0.3}] -58.8 [expr {$xa + 0.3}] -57.0
label_on b m1 [expr {$xb - 0.3}] -57.8 [expr {$xb + 0.3}] -57.0
label_on vss m1 -9.89 -40.0 -9.66 40.0

select top cell
gds write tia_feedback.gds
quit -noprompt
