# fp_filter layout

# Start from an empty cell, because a rerun would load the last one
file delete -force fp_filter.mag
load fp_filter -silent
snap internal

# Place a generated device with its lower left corner at x y (um)
proc place {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    puts "placed $name at [box values]"
    select clear
}

# Paint one rectangle (um)
proc rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Label a port on metal (um)
proc pin {name type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    label $name c $type
    select area label
    port make
    select clear
}

# Place the 2 x 2 capacitor, units at a 24 um pitch
foreach {name x y} {C1_0 0 0  C1_1 24 0  C1_2 0 24  C1_3 24 24} {
    place cap_cmim $name $x $y w 22.4 l 22.4 doports 0
}

# Join the bottom plates into one VSS plate
rect m5 0 0 47.6 47.6

# Join the top plates with a cross, and run its arm left to the MID stack
rect m6 -2.8 21.8 46.8 25.8
rect m6 21.8 0.8 25.8 46.8

# Place R1 above the stack, RA and RB below it, alike and on one axis
place rhigh R1 -2.4 24.6 w 1 l 21 bar 0 guard 0 vias 0 doports 0
place rhigh RA -2.9 16.57 w 0.5 l 3 bar 0 guard 0 vias 0 doports 0
place rhigh RB -1.4 16.57 w 0.5 l 3 bar 0 guard 0 vias 0 doports 0

# Stack MID from Metal1 to TopMetal1
place via MID_STACK -2.72 22.4 metalbot metal1 metaltop metal6 nxcuts 1 nycuts 1

# Wire MID from both branch heads and the R1 foot to the stack
rect m1 -2.88 20.095 -0.92 20.385
rect m1 -2.1 20.1 -1.7 24.9

# Tie the substrate and the bottom plate to VSS
box values -2.9um 1.0um -0.9um 1.3um
sg13g2::subconn_draw
place via VSS_STACK -0.36 0.79 metalbot metal1 metaltop metal5 nxcuts 1 nycuts 1
rect m1 -2.95 0.9 0.5 1.4

# Label the ports
pin IN m1 -2.38 46.1 -1.42 47.4
pin OUTA m1 -2.88 14.5 -2.42 16.9
pin OUTB m1 -1.38 14.5 -0.92 16.9
pin VSS m1 -2.95 0.9 -1.2 1.4

# Write the views
select top cell
puts "fp_filter bbox [box values]"
writeall force
gds write fp_filter_magic

# Write the abstract for floorplanning, pins on their metal and the rest as obstruction
lef write fp_filter -hide

# Add nSD and EXTBlock over each rhigh, which Magic leaves out of its GDS
puts [exec $::env(PYTHON_EXE) ../../layout/rhigh_layers.py fp_filter_magic.gds fp_filter.gds]
quit -noprompt
