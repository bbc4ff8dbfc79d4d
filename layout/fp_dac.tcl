# fp_dac layout

# Start from an empty cell, because an old fp_dac.mag brings back its
# generated subcells as empty cells of the same names
drc off
file delete -force fp_dac.mag
load fp_dac -silent

# Load the paint procedures
source ../../layout/paint.tcl

# Draw a Via1 cut alone, for pads that the wires already cover
proc cut1 {x y} { rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# Draw a Metal2 wire 0.2 um wide
proc stub {x y1 y2} { rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# Draw a tap strip with one row of contacts
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Read the tap table
set table_path ../../spice/fp_dac_taps.txt
set table [open $table_path]
while {[gets $table line] >= 0} {
    set words [regexp -all -inline {\S+} [lindex [split $line "#"] 0]]
    switch -- [lindex $words 0] {
        "" - steepest {}
        units { set units [lindex $words 1] }
        unit { lassign [lrange $words 1 2] width length }
        default { set tap_of([lindex $words 0]) [lindex $words 1] }
    }
}
close $table
set taps {}
for {set code 0} {$code < 64} {incr code} {
    if {![info exists tap_of($code)]} { error "$table_path gives no tap for code $code" }
    lappend taps $tap_of($code)
}
puts "fp_dac: $units units of $width x $length um, taps [lindex $taps 0] to [lindex $taps end]"

# List the generators, each with its origin's offset from the corner of its paint
# MOS origins sit at the middle of the bottom diffusion edge.
set mos {nf 1 viasrc 0 viadrn 0 viagate 0 doports 0}
array set kind [list \
    top   [list sg13g2::sg13_lv_nmos [concat $mos w 0.3 l 0.13 topc 1 botc 0] -0.405 -0.18] \
    bot   [list sg13g2::sg13_lv_nmos [concat $mos w 0.3 l 0.13 topc 0 botc 1] -0.405 -0.37] \
    ninv  [list sg13g2::sg13_lv_nmos [concat $mos w 0.5 l 0.13 topc 1 botc 0] -0.405 -0.18] \
    pinv  [list sg13g2::sg13_lv_pmos [concat $mos w 1 l 0.13 topc 1 botc 0] -0.715 -0.31] \
    cmim  [list sg13g2::cap_cmim {w 25 l 25 doports 0} 0 0] \
]

# Set the string pitch
# The units are painted as one poly row with a contact head between
# neighbours, rather than placed as rppd cells, because every cell brings
# two heads of its own and 0.52 um of space, which about doubles the row.
# Each Cont must sit exactly 0.20 um from the SalBlock (Rppd.c), so a shared
# head is 0.56 um and an end head 0.43 um long.
set head 0.56
set pitch [expr {$length + $head}]

# Set the grid: switch rows, leaf spacing and the inverter column
# The rows stand 3.3 um apart and the rails 0.15 um further from their switches
# than the contacts need, to leave each node wire room for a VSS shield below it.
set row_pitch 3.3
set leaf_spacing 2.0
set track_pitch 0.6
set rail_offset 0.15
set node_half 0.1
set y5 3.0
set y0 [expr {$y5 + 5 * $row_pitch}]
set xn -0.5
set xp [expr {$xn - 1.8}]
set x_left [expr {$xp - 2.0}]
proc row_y {level} {
    global y5 row_pitch
    expr {$y5 + (5 - $level) * $row_pitch}
}

# Set the middle of the channel below a row, where its node wires run
proc channel_y {level} {
    global row_pitch
    expr {[row_y $level] + 0.15 - $row_pitch / 2.0}
}

# Place each leaf under its tap's head, pushed right where taps crowd
# Head h sits h pitches right of the first dummy's outer head, so S[j] is head j + 1.
set last_leaf -1e9
set run 0
set tracks 0
foreach tap $taps {
    set x_tap [expr {($tap + 1) * $pitch}]
    set x_leaf [expr {max($x_tap, $last_leaf + $leaf_spacing)}]
    if {$x_leaf > $x_tap + 0.001} {
        lappend leaf_track $run
        incr run
        set tracks [expr {max($tracks, $run)}]
    } else {
        lappend leaf_track -1
        set run 0
    }
    lappend tap_x $x_tap
    lappend leaf_x $x_leaf
    set last_leaf $x_leaf
}
if {$tracks > 0} { puts "fp_dac: taps closer than $leaf_spacing um, $tracks jog tracks" }

# Set the string row above the leaves, raised by any jog tracks
set y_string [expr {$y0 + 2.8 + $tracks * $track_pitch}]
set y_string_top [expr {$y_string + $width}]
set y_head_via [expr {$y_string + 0.25}]
set last_head [expr {$units + 2}]
set x_string [expr {max($last_head * $pitch + 0.15, $last_leaf + 1.0)}]
set xo [expr {$x_string + 2.0}]
set xc [expr {$xo + 1.5}]

# Tie the substrate above and below the switch tree
set vss_low [list $x_left [expr {$y5 - 2.3}] [expr {$x_string + 0.6}] [expr {$y5 - 1.7}]]
set vss_high [list $x_left [expr {$y0 + 1.5}] [expr {$x_string + 0.6}] [expr {$y0 + 2.1}]]
tap psd psc {*}$vss_low
tap psd psc {*}$vss_high

# Leave a plain Metal1 tab for the VSS label, off the tap contacts
set vss_pin [list $x_left [expr {$y5 - 2.7}] [expr {$x_left + 2.0}] [expr {$y5 - 2.25}]]
rect metal1 {*}$vss_pin
set y_vss [expr {$y0 + 1.8}]

# Draw the string: dummy, RU[0] to RU[units - 1], dummy
for {set h 0} {$h <= $last_head} {incr h} {
    set x [expr {$h * $pitch}]
    set x1 [expr {$h == 0 ? $x - 0.15 : $x - $head / 2}]
    set x2 [expr {$h == $last_head ? $x + 0.15 : $x + $head / 2}]
    rect poly $x1 $y_string $x2 $y_string_top
    rect metal1 [expr {$x - 0.145}] [expr {$y_string + 0.02}] [expr {$x + 0.145}] [expr {$y_string_top - 0.02}]
    rect pc [expr {$x - 0.08}] [expr {$y_string + 0.07}] [expr {$x + 0.08}] [expr {$y_string_top - 0.07}]
    if {$h < $last_head} {
        rect ppolyres [expr {$x + $head / 2}] $y_string [expr {$x + $pitch - $head / 2}] $y_string_top
    }
}

# Short each dummy across its heads, onto VREFL and VREFH
foreach h [list 0 [expr {$units + 1}]] {
    set x [expr {$h * $pitch}]
    rect metal1 [expr {$x - 0.145}] [expr {$y_string + 0.02}] [expr {$x + $pitch + 0.145}] [expr {$y_string_top - 0.02}]
}

# Bring VREFL and VREFH up on Metal2 pads above their heads
foreach {name h} [list VREFL 1 VREFH [expr {$units + 1}]] {
    set x [expr {$h * $pitch}]
    cut1 $x $y_head_via
    rect metal2 [expr {$x - 0.4}] [expr {$y_head_via - 0.145}] [expr {$x + 0.4}] [expr {$y_string_top + 0.9}]
    set ref_pin($name) [list [expr {$x - 0.4}] [expr {$y_string_top + 0.05}] [expr {$x + 0.4}] [expr {$y_string_top + 0.9}]]
}

# Center the switches, level 0 on the leaf columns and each higher level between its pair
set i 0
foreach x $leaf_x {
    if {$i % 2} { lappend center(0) [expr {$x - 0.255}] } else { lappend center(0) [expr {$x + 0.255}] }
    incr i
}
for {set level 1} {$level < 6} {incr level} {
    set center($level) {}
    foreach {a b} $center([expr {$level - 1}]) { lappend center($level) [expr {($a + $b) / 2.0}] }
}

# Draw the tree, one row a level
# Even switches take DkB on a bottom gate contact and odd ones Dk on a top one.
# Each switch keeps its Via1 pads on the side away from its gate contact, the
# outer strip of a pair goes up to the level above and the inner one down.
for {set level 0} {$level < 6} {incr level} {
    set y [row_y $level]
    set count 0
    foreach c $center($level) {
        if {$count % 2} {
            place MS${level}_$count top $c $y
            set y_via [expr {$y - 0.15}]
            set up [expr {$c + 0.255}]
            set down [expr {$c - 0.255}]
            rect metal1 [expr {$c - 0.13}] [expr {$y + 0.44}] [expr {$c + 0.13}] [expr {$y + 0.8 + $rail_offset}]
            foreach s [list $up $down] {
                rect metal1 [expr {$s - 0.13}] [expr {$y - 0.3}] [expr {$s + 0.13}] [expr {$y + 0.23}]
            }
        } else {
            place MS${level}_$count bot $c $y
            set y_via [expr {$y + 0.45}]
            set up [expr {$c - 0.255}]
            set down [expr {$c + 0.255}]
            rect metal1 [expr {$c - 0.13}] [expr {$y - 0.5 - $rail_offset}] [expr {$c + 0.13}] [expr {$y - 0.14}]
            foreach s [list $up $down] {
                rect metal1 [expr {$s - 0.13}] [expr {$y + 0.07}] [expr {$s + 0.13}] [expr {$y + 0.6}]
            }
        }
        cut1 $up $y_via
        cut1 $down $y_via
        lappend cross_high($level) $up
        lappend cross_low($level) $down

        # Run the upper strip to the node above, or for a leaf to its tap
        if {$level > 0} {
            stub $up [expr {$y_via - 0.145}] [expr {[channel_y [expr {$level - 1}]] + $node_half}]
        } else {
            set x_tap [lindex $tap_x $count]
            set track [lindex $leaf_track $count]
            if {$track < 0} {
                stub $up [expr {$y_via - 0.145}] [expr {$y_head_via + 0.145}]
            } else {
                set y_track [expr {$y + 1.2 + $rail_offset + $track * $track_pitch}]
                stub $up [expr {$y_via - 0.145}] [expr {$y_track + 0.15}]
                rect metal2 [expr {$x_tap - 0.1}] [expr {$y_track - 0.15}] [expr {$up + 0.1}] [expr {$y_track + 0.15}]
                stub $x_tap [expr {$y_track - 0.15}] [expr {$y_head_via + 0.145}]
            }
            cut1 $x_tap $y_head_via
        }

        # Run the lower strip down to the node below, midway between the rails
        set y_node [channel_y $level]
        stub $down [expr {$y_node - $node_half}] [expr {$y_via + 0.145}]
        if {$count % 2} {
            rect metal2 [expr {$down_even - 0.1}] [expr {$y_node - $node_half}] [expr {$down + 0.1}] [expr {$y_node + $node_half}]
        } else {
            set down_even $down
        }
        incr count
    }
}

# Draw the bit inverters, pMOS in one well column and nMOS beside it
set y_well_low [expr {$y5 - 0.81}]
set y_well_high [expr {$y0 + 0.81}]
rect nwell [expr {$xp - 1.9}] $y_well_low [expr {$xp + 0.715}] $y_well_high
set vdd_tap [list [expr {$xp - 1.55}] [expr {$y5 - 0.5}] [expr {$xp - 1.15}] [expr {$y0 + 0.5}]]
tap nsd nsc {*}$vdd_tap
for {set level 0} {$level < 6} {incr level} {
    set y [row_y $level]
    place MIN$level ninv $xn $y
    place MIP$level pinv $xp [expr {$y - 0.5}]

    # Join both drains to the DkB rail, the pMOS source to the well tap
    rect metal1 [expr {$xp + 0.125}] [expr {$y - 0.8 - $rail_offset}] [expr {$xp + 0.385}] [expr {$y - 0.43}]
    rect metal1 [expr {$xn - 0.385}] [expr {$y - 0.8 - $rail_offset}] [expr {$xn - 0.125}] [expr {$y + 0.07}]
    rect metal1 [expr {$xp - 1.55}] [expr {$y - 0.1}] [expr {$xp - 0.125}] [expr {$y + 0.2}]
    cut1 [expr {$xn + 0.255}] [expr {$y + 0.25}]

    # Run the Dk and DkB rails out to the last switch of the level
    set x_end [expr {[lindex $center($level) end] + 0.5}]
    set rail_d($level) [list [expr {$xp - 0.13}] [expr {$y + 0.8 + $rail_offset}] $x_end [expr {$y + 1.1 + $rail_offset}]]
    rect metal1 {*}$rail_d($level)
    rect metal1 [expr {$xp + 0.125}] [expr {$y - 0.8 - $rail_offset}] $x_end [expr {$y - 0.5 - $rail_offset}]
    foreach x [list $xn $xp] { rect metal1 [expr {$x - 0.13}] [expr {$y + 0.7}] [expr {$x + 0.13}] [expr {$y + 0.8 + $rail_offset}] }

    # Neck each rail to 0.16 um where a stub crosses it
    foreach x $cross_high($level) {
        box values [expr {$x - 0.25}] [expr {$y + 0.96 + $rail_offset}] [expr {$x + 0.25}] [expr {$y + 1.1 + $rail_offset}]
        erase metal1
    }
    foreach x $cross_low($level) {
        box values [expr {$x - 0.25}] [expr {$y - 0.8 - $rail_offset}] [expr {$x + 0.25}] [expr {$y - 0.66 - $rail_offset}]
        erase metal1
    }
}

# Tie the inverter sources to both tap strips on one Metal2 column
set x_vss [expr {$xn + 0.255}]
stub $x_vss [expr {$y5 - 2.15}] [expr {$y_vss + 0.15}]
cut1 $x_vss [expr {$y5 - 2.0}]
cut1 $x_vss $y_vss

# Shield the node wires from the rails with VSS on Metal1
# Each strip keeps 0.25 um from the rails, because M1.e asks 0.22 um beside a long wide line.
set shield_half [expr {($row_pitch - 1.9) / 2.0 - $rail_offset - 0.25}]
for {set level 0} {$level < 5} {incr level} {
    set y_node [channel_y $level]
    rect metal1 [expr {$x_vss - 0.15}] [expr {$y_node - $shield_half}] [expr {$x_string + 0.6}] [expr {$y_node + $shield_half}]
    cut1 $x_vss $y_node
}

# Widen the lower tap strip under OUT
rect metal1 0 [expr {$y5 - 1.7}] [expr {$x_string + 0.6}] [expr {$y5 - 1.05 - $rail_offset}]

# Run OUT along the bottom channel to the capacitor
set y_out [channel_y 5]
set out_wire [list [expr {[lindex $center(5) 0] + 0.155}] [expr {$y_out - 0.15}] [expr {$xo + 0.2}] [expr {$y_out + 0.15}]]
rect metal2 {*}$out_wire
via2 $xo $y_out
via3 $xo $y_out
via4 $xo $y_out

# Place CO and bring its top plate down through TopVia1 to OUT
place CO cmim $xc 0
rect metal6 [expr {$xo - 0.82}] [expr {$y_out - 0.82}] [expr {$xc + 1.5}] [expr {$y_out + 0.82}]
rect metal5 [expr {$xo - 0.45}] [expr {$y_out - 0.45}] [expr {$xo + 0.45}] [expr {$y_out + 0.45}]
rect via5 [expr {$xo - 0.31}] [expr {$y_out - 0.31}] [expr {$xo + 0.31}] [expr {$y_out + 0.31}]

# Stack VSS from the upper tap strip to the bottom plate
rect metal1 [expr {$x_string + 0.6}] [expr {$y_vss - 0.3}] [expr {$xo + 0.3}] [expr {$y_vss + 0.3}]
via1 $xo $y_vss
via2 $xo $y_vss
via3 $xo $y_vss
via4 $xo $y_vss
rect metal5 [expr {$xo - 0.2}] [expr {$y_vss - 0.3}] [expr {$xc + 0.6}] [expr {$y_vss + 0.3}]

# Label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin VDD metal1 {*}$vdd_tap
pin VSS metal1 {*}$vss_pin
pin VREFH metal2 {*}$ref_pin(VREFH)
pin VREFL metal2 {*}$ref_pin(VREFL)
for {set level 0} {$level < 6} {incr level} {
    lassign $rail_d($level) x1 y1 x2 y2
    pin D$level metal1 [expr {$xp + 0.4}] $y1 [expr {$xn - 0.4}] $y2
}
pin OUT metal2 {*}$out_wire

# Write the cell, its generated devices and its abstract
select top cell
puts "fp_dac bbox [box values]"
writeall force
lef write fp_dac -hide
gds write fp_dac

# Add the resistors' EXTBlock (111/0), which Magic leaves out of the GDS
puts [exec $::env(PYTHON_EXE) ../../layout/rppd_extblock.py fp_dac.gds]
quit -noprompt
