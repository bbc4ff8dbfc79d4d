# fp_varactor layout

# Start from an empty cell, because a rerun would load the last one
drc off
file delete -force fp_varactor.mag
load fp_varactor -silent
snap internal

# Paint one rectangle (um)
proc rect {type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# Paint a metal stack with its cut arrays between two layers
proc stack {x1 y1 x2 y2 from to} {
    set metals {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $metals [expr {$k - 1}]] $x1 $y1 $x2 $y2
    }
    for {set k $from} {$k < $to} {incr k} {
        rect [lindex $cuts [expr {$k - 1}]] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# Place a generated device with its lower left corner at x y (um)
proc place {device name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$device $name {*}$args
}

# Label a port on metal (um)
proc pin {name type x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
    select area label
    port make
    select clear
}

# Set the column: 16 one-finger units on one gate line, split in two halves of 8
# The RF stack stands in the split, so no CTL metal runs beside it.
set gap 0.44
set pitch [expr {1.0 + $gap}]
set split 6.0
set rail 7.2
set rail_width 2.0
set units {}
for {set i 0} {$i < 16} {incr i} {
    lappend units [expr {$i * $pitch + ($i >= 8 ? $split : 0.0)}]
}
set heads {}
foreach {first shift} [list 0 0.0 8 $split] {
    for {set k $first} {$k <= $first + 8} {incr k} {
        lappend heads [expr {$k * $pitch - 0.22 + $shift}]
    }
}
set low [expr {[lindex $heads 0] - 0.15}]
set high [expr {[lindex $heads end] + 0.15}]
set middle [expr {8 * $pitch - 0.22 + $split / 2.0}]

# Draw each unit with two contact columns on either side, its CTL flag running out to a rail
# Keep the contacts 0.45 um from the gate: their Metal1 then takes about 1 fF
# less from the gate, for a little source and drain resistance that no model sees.
foreach y $units {
    rect ndiff -1.27 $y 1.27 [expr {$y + 1.0}]
    foreach side {1 -1} {
        rect ndc [expr {$side * 0.70}] [expr {$y + 0.08}] [expr {$side * 1.20}] [expr {$y + 0.92}]
        rect m1 [expr {$side * 0.64}] [expr {$y + 0.08}] [expr {$side * ($rail + 0.1)}] [expr {$y + 0.92}]
    }
}

# Draw the gate line and a contacted head at both ends of every gate
rect poly -0.25 $low 0.25 [expr {8 * $pitch - 0.07}]
rect poly -0.25 [expr {8 * $pitch + $split - 0.37}] 0.25 $high
foreach y $heads {
    rect poly -0.32 [expr {$y - 0.15}] 0.32 [expr {$y + 0.15}]
    rect pc -0.25 [expr {$y - 0.08}] 0.25 [expr {$y + 0.08}]
    rect m1 -0.36 [expr {$y - 0.105}] 0.36 [expr {$y + 0.105}]
    rect m2 -0.36 [expr {$y - 0.105}] 0.36 [expr {$y + 0.105}]
    rect via1 -0.31 [expr {$y - 0.1}] -0.105 [expr {$y + 0.1}]
    rect via1 0.105 [expr {$y - 0.1}] 0.31 [expr {$y + 0.1}]
}

# Join the heads on a Metal2 spine over the gate line
rect m2 -0.2 [expr {[lindex $heads 0] - 0.1}] 0.2 [expr {[lindex $heads end] + 0.1}]

# Stack RF in the split up to the TopMetal2 port
# A wider stack or top pad trades about 1 fF of RF wiring for 0.2 ohm, which costs
# more range than it saves loss, so the stack stays 3.5 um square.
set half 1.75
set rf_x1 [expr {-$half}]
set rf_x2 $half
set rf_y1 [expr {$middle - $half}]
set rf_y2 [expr {$middle + $half}]
stack $rf_x1 $rf_y1 $rf_x2 $rf_y2 2 5
rect via5 $rf_x1 $rf_y1 $rf_x2 $rf_y2
set pad_half [expr {$half + 0.32}]
foreach layer {m6 via6 m7} {
    rect $layer [expr {-$pad_half}] [expr {$middle - $pad_half}] $pad_half [expr {$middle + $pad_half}]
}

# Draw the CTL rails and join them across both ends of the column
set bottom [expr {$low - 3.0}]
set top [expr {$high + 3.0}]
foreach side {1 -1} {
    set x1 [expr {$side * $rail}]
    set x2 [expr {$side * ($rail + $rail_width)}]
    stack [expr {min($x1, $x2)}] [lindex $units 0] [expr {max($x1, $x2)}] [expr {[lindex $units end] + 1.0}] 1 5
    stack [expr {min($x1, $x2)}] $bottom [expr {max($x1, $x2)}] [expr {[lindex $units 0] + 1.0}] 3 5
    stack [expr {min($x1, $x2)}] [lindex $units end] [expr {max($x1, $x2)}] $top 3 5
}
foreach {y1 y2} [list $bottom [expr {$low - 1.4}] [expr {$high + 1.4}] $top] {
    foreach metal {m3 m4 m5} {
        rect $metal [expr {-$rail - $rail_width}] $y1 [expr {$rail + $rail_width}] $y2
    }
}

# Bring CTL up to TopMetal1 on the right rail, away from the RF stack, and over to the cap
set ctl_x1 $rail
set ctl_x2 [expr {$rail + $rail_width}]
set cap_x [expr {$ctl_x2 + 2.2}]
rect m5 $ctl_x1 $bottom $ctl_x2 $top
foreach {y1 y2} [list $bottom [expr {$middle - 5.0}] [expr {$middle + 5.0}] $top] {
    rect via5 $ctl_x1 $y1 $ctl_x2 $y2
    rect m6 [expr {$ctl_x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$cap_x + 2.0}] [expr {$y2 + 0.32}]
}

# Place the local RF ground of CTL, its top plate joined on TopMetal1
set cap_y [expr {$low - 0.3}]
place cap_cmim C1 $cap_x $cap_y w 25.8 l 25.8 doports 0

# Tie the substrate between the right rail and the cap
set tap_x [expr {$ctl_x2 + 0.5}]
box values ${tap_x}um 0.5um [expr {$tap_x + 0.3}]um [expr {$top - 1.0}]um
sg13g2::subconn_draw

# Strap the bottom plate down to Metal1 under its edge beside the column
# The varactor's RF current returns through the plate, so every level is a full cut
# array along the plate, and VSS is labelled on the strap's Metal1, where a Metal1
# ground plane lands. The strap stays outside the MIM.
set strap_x1 [expr {$cap_x + 0.1}]
set strap_x2 [expr {$cap_x + 2.6}]
set strap_y1 [expr {$cap_y + 0.1}]
set strap_y2 [expr {$cap_y + 26.9}]
stack $strap_x1 $strap_y1 $strap_x2 $strap_y2 1 5
rect m1 $tap_x $strap_y1 $strap_x1 $strap_y2

# Lay the gate bias resistor along the bottom, its RF end on the lowest head
set res_x -0.15
set res_y [expr {$low - 1.1}]
place rhigh R1 $res_x $res_y w 0.5 l 20 bar 0 guard 0 vias 0 doports 0
select cell R1
rotate 90
move to ${res_x}um ${res_y}um
select clear
rect m1 -0.13 [expr {$res_y + 0.07}] 0.13 [lindex $heads 0]
set vgb_x [expr {$res_x + 20.63}]
rect m1 [expr {$vgb_x - 0.1}] [expr {$res_y - 0.05}] [expr {$vgb_x + 0.26}] [expr {$res_y + 0.55}]

# Label the ports
pin RF m7 $rf_x1 $rf_y1 $rf_x2 $rf_y2
pin CTL m6 $ctl_x1 [expr {$middle + 6.0}] $ctl_x2 [expr {$middle + 8.0}]
pin VGB m1 [expr {$vgb_x - 0.1}] [expr {$res_y - 0.05}] [expr {$vgb_x + 0.26}] [expr {$res_y + 0.55}]
pin VSS m1 $strap_x1 $strap_y1 $strap_x2 $strap_y2

# Write the views
select top cell
puts "fp_varactor bbox [box values]"
writeall force
gds write fp_varactor_magic

# Write the abstract for floorplanning, pins on their metal and the rest as obstruction
lef write fp_varactor -hide

# Add nSD and EXTBlock over the rhigh, which Magic leaves out of its GDS
puts [exec $::env(PYTHON_EXE) ../../layout/rhigh_layers.py fp_varactor_magic.gds fp_varactor.gds]

# Count the RF path out and back with the kit's three sets of extraction values
# Capacitance-only extraction gives every cut and strip 0 ohm, so the benches put
# this sum in series with the cell.
set column_y1 [lindex $units 0]
set column_y2 [expr {[lindex $units end] + 1.0}]
set run [expr {$cap_x + 0.6 - ($ctl_x1 + $ctl_x2) / 2.0}]
set span [expr {($middle - 5.0 - $bottom + 0.64) + ($top - $middle - 5.0 + 0.64)}]
set extension [expr {($top + $high + 1.4) / 2.0 - $column_y2}]
puts [exec $::env(PYTHON_EXE) ../../layout/fp_varactor_rf_path.py fp_varactor.gds \
    $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech \
    pad=[expr {-$pad_half}],[expr {$middle - $pad_half}],$pad_half,[expr {$middle + $pad_half}] \
    stack=$rf_x1,$rf_y1,$rf_x2,$rf_y2 \
    heads=[join $heads ,] units=[join $units ,] unit_width=1.0 head_half=0.4 \
    spine_width=0.4 \
    column=-1.3,$column_y1,1.3,$column_y2 \
    strip=[expr {$rail - 0.95}],0.84,32 \
    left_rail=[expr {-$rail - $rail_width}],$column_y1,[expr {-$rail}],$column_y2 \
    right_rail=$rail,$column_y1,[expr {$rail + $rail_width}],$column_y2 \
    rail=[expr {$column_y2 - $column_y1}],$rail_width,$extension \
    bar=[expr {2.0 * $rail + $rail_width}],1.6 right_gap=10.0 \
    ctl_top=$ctl_x1,$bottom,$ctl_x2,$top tm1_run=$run,$span \
    strap=$strap_x1,$strap_y1,$strap_x2,$strap_y2]
quit -noprompt
