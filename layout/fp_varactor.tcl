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
set half 1.75
set rf_x1 [expr {-$half}]
set rf_x2 $half
set rf_y1 [expr {$middle - $half}]
set rf_y2 [expr {$middle + $half}]
stack $rf_x1 $rf_y1 $rf_x2 $rf_y2 2 5
rect via5 $rf_x1 $rf_y1 $rf_x2 $rf_y2
foreach layer {m6 via6 m7} {
    rect $layer [expr {$rf_x1 - 0.32}] [expr {$rf_y1 - 0.32}] [expr {$rf_x2 + 0.32}] [expr {$rf_y2 + 0.32}]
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

# Tie the substrate between the right rail and the cap, and VSS to the bottom plate
set tap_x [expr {$ctl_x2 + 0.5}]
box values ${tap_x}um 0.5um [expr {$tap_x + 0.3}]um [expr {$top - 1.0}]um
sg13g2::subconn_draw
stack [expr {$tap_x + 0.6}] 2.0 [expr {$tap_x + 1.22}] 2.7 1 5
rect m1 $tap_x 2.0 [expr {$tap_x + 0.6}] 2.7
rect m5 [expr {$tap_x + 0.6}] 2.0 [expr {$cap_x + 0.5}] 2.7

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
pin VSS m1 $tap_x 1.0 [expr {$tap_x + 0.3}] 1.9

# Write the views
select top cell
puts "fp_varactor bbox [box values]"
writeall force
gds write fp_varactor_magic

# Add nSD and EXTBlock over the rhigh, which Magic leaves out of its GDS
puts [exec $::env(PYTHON_EXE) ../../layout/rhigh_layers.py fp_varactor_magic.gds fp_varactor.gds]

# Read the typical resistance of each cut from the kit's extraction rules (milliohm)
set rules [open $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech]
set values {}
while {[gets $rules line] >= 0} {
    if {[regexp {^\s*variants \(hrhc\)} $line]} {
        break
    }
    if {[regexp {^\s*contact\s+(\S+)\s+(\d+)} $line -> cut milliohm]} {
        lappend values $cut=[expr {$milliohm / 1000.0}]
    }
}
close $rules

# Count the cuts on both paths of the RF current and write their resistance
# RF runs from the TopMetal2 port down to the gate contacts, CTL from the
# source and drain contacts up to the cap's top plate. Vmim has no value in
# the kit's rules, so it is counted and left out of the sum.
puts [exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
ohms = {key: float(value) for key, value in (item.split("=") for item in sys.argv[2:])}
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

def shapes(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))

metals = [shapes(layer) for layer in (8, 10, 30, 50, 67, 126, 134)]
vias = [(shapes(layer), name, rule) for layer, name, rule in (
    (19, "Via1", "via1"), (29, "Via2", "via2"), (49, "Via3", "via3"),
    (66, "Via4", "via4"), (125, "TopVia1", "via5"), (133, "TopVia2", "via6"))]
cont = shapes(6)
outside = cont - shapes(111) - shapes(14)

def report(name, levels):
    total = 0.0
    parts = []
    for label, count, rule in levels:
        if rule in ohms:
            total += ohms[rule] / count
            parts.append(f"{count} {label} ({ohms[rule]:g} ohm)")
        else:
            parts.append(f"{count} {label} (no value)")
    print(f"{name} stack: " + ", ".join(parts) + f": {total:.3f} ohm")
    return total

point = next(shape.text.trans.disp for index in layout.layer_indexes()
             for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "RF")
net = metals[6].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
levels = []
for level in range(5, -1, -1):
    cuts, label, rule = vias[level]
    cuts = cuts.interacting(net)
    levels.append((label, cuts.count(), rule))
    net = metals[level].interacting(cuts)
gate = outside.interacting(net).interacting(shapes(5)).not_interacting(shapes(1))
levels.append(("Cont on GatPoly", gate.count(), "pc"))
rf = report("RF", levels)

vmim = shapes(129).interacting(shapes(36))
net = metals[5].interacting(vmim)
levels = [("Vmim", vmim.count(), "mimcc")]
for level in range(4, -1, -1):
    cuts, label, rule = vias[level]
    cuts = cuts.interacting(net)
    levels.append((label, cuts.count(), rule))
    net = metals[level].interacting(cuts)
diffusion = outside.interacting(net).interacting(shapes(1))
levels.append(("Cont on Activ", diffusion.count(), "alldiffcont"))
ctl = report("CTL", levels)

with open("fp_varactor_cuts.spice", "w") as out:
    out.write("* Written by layout/fp_varactor.tcl from the cuts of fp_varactor.gds\n")
    out.write(f".param rcut_varactor = {rf + ctl:.4f}\n")
print(f"fp_varactor_cuts.spice: rcut_varactor = {rf + ctl:.4f} ohm")
} fp_varactor.gds {*}$values]
quit -noprompt
