# fp_buffer layout

# Start from an empty cell, because an old fp_buffer.mag brings back its
# generated subcells as empty cells of the same names
drc off
file delete -force fp_buffer.mag
load fp_buffer -silent

# Load the paint procedures
source ../../layout/paint.tcl

# Draw a tap strip with one row of contacts
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Draw wires 0.3 um wide
proc hwire {layer x1 x2 y} { rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc vwire {layer x y1 y2} { rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# List the generators, each with its origin's offset from the corner of its paint
set mos {nf 1 viasrc 0 viadrn 0 viagate 0 doports 0}
array set kind [list \
    punit [list sg13g2::sg13_lv_pmos [concat $mos w 4 l 1 botc 0] -1.15 -2.405] \
    ptop  [list sg13g2::sg13_lv_pmos [concat $mos w 10 l 1 botc 0] -1.15 -5.405] \
    pbot  [list sg13g2::sg13_lv_pmos [concat $mos w 10 l 1 topc 0 botc 1] -1.15 -5.275] \
    nhalf [list sg13g2::sg13_lv_nmos [concat $mos w 4 l 2 botc 0] -1.34 -2.275] \
    nout  [list sg13g2::sg13_lv_nmos [concat $mos w 16 l 1 botc 0] -0.84 -8.275] \
    rdiv  [list sg13g2::rppd {w 0.5 l 19 guard 0 bar 0 doports 0} -0.25 -9.93] \
    rnull [list sg13g2::rppd {w 0.5 l 8 guard 0 bar 0 doports 0} -0.25 -4.43] \
    cmim  [list sg13g2::cap_cmim {w 16 l 16 doports 0} -8.6 -8.6] \
]

# Tie the substrate along the bottom
set right 54.6
tap psd psc 0.3 0.3 $right 0.9

# Draw the nMOS mirror in common centroid: dummy, MN1, MN2, MN2, MN1, dummy
set yn 4.5
set xn {1.7 4.7 7.7 10.7 13.7 16.7}
set yn_a [expr {$yn - 1.0}]
set yn_x [expr {$yn + 0.6}]
lassign $xn xd0 xmn1a xmn2a xmn2b xmn1b xd1
foreach x $xn name {DN0 MN1a MN2a MN2b MN1b DN1} {
    place $name nhalf $x $yn
    rect metal1 [expr {$x + 1.06}] 0.6 [expr {$x + 1.32}] [expr {$yn - 1.9}]
}

# Short the dummies to VSS
foreach x [list $xd0 $xd1] {
    rect metal1 [expr {$x - 1.32}] [expr {$yn + 1.6}] [expr {$x + 1.32}] [expr {$yn + 2.205}]
}

# Join the four gates to both MN1 drains
rect metal1 [expr {$xmn1a - 1.32}] [expr {$yn + 2.045}] [expr {$xmn1b + 0.98}] [expr {$yn + 2.35}]
foreach x [list $xmn1a $xmn1b] {
    rect metal1 [expr {$x - 1.32}] [expr {$yn + 1.6}] [expr {$x - 1.06}] [expr {$yn + 2.35}]
    via1 [expr {$x - 1.19}] $yn_a
}
foreach x [list $xmn2a $xmn2b] {
    via1 [expr {$x - 1.19}] $yn_x
}

# Draw the input pair in common centroid: dummy, M1, M2, M2, M1, dummy
# M1 fingers take the gate at the top (INP), M2 fingers at the bottom (FB),
# so that both buses stay on Metal1. The row sits 3.1 um above the mirror row,
# which keeps the long FB bus 0.22 um (M1.e) from the mirror's gate bar.
set yi 7.6
set xi {2.45 4.75 7.05 9.35 11.65 13.95}
set yi_tail [expr {$yi + 0.9}]
set yi_x [expr {$yi + 4.5}]
set yi_a [expr {$yi + 8.1}]
rect nwell 0.2 [expr {$yi - 0.5}] 15.2 [expr {$yi + 10.7}]
tap nsd nsc 0.5 $yi 0.9 [expr {$yi + 10.0}]
via1 0.7 $yi_tail
foreach x $xi name {DI0 M1a M2a M2b M1b DI1} type {ptop ptop pbot pbot ptop ptop} {
    if {$type eq "ptop"} {
        place $name $type $x [expr {$yi + 5.095}]
    } else {
        place $name $type $x [expr {$yi + 4.905}]
    }
    via1 [expr {$x + 0.69}] $yi_tail
}
lassign $xi xd0 xm1a xm2a xm2b xm1b xd1

# Tie the dummies to TAIL
foreach x [list $xd0 $xd1] {
    rect metal1 [expr {$x - 0.82}] [expr {$yi + 9.8}] [expr {$x + 0.82}] [expr {$yi + 10.3}]
}

# Connect drains and gates
set xx 12.0
set xa 13.2
via1 [expr {$xm1a - 0.69}] $yi_x
via1 [expr {$xm1b - 0.69}] $yi_x
via1 [expr {$xm2a - 0.69}] $yi_a
via1 [expr {$xm2b - 0.69}] $yi_a
hwire metal2 0.55 [expr {$xd1 + 0.84}] $yi_tail
hwire metal2 [expr {$xm1a - 0.84}] [expr {$xx + 0.15}] $yi_x
hwire metal2 [expr {$xm2a - 0.84}] [expr {$xa + 0.15}] $yi_a
set inp_bus [list [expr {$xm1a - 0.48}] [expr {$yi + 10.14}] [expr {$xm1b + 0.48}] [expr {$yi + 10.44}]]
rect metal1 {*}$inp_bus
rect metal1 [expr {$xm2a - 0.48}] [expr {$yi - 0.44}] 15.2 [expr {$yi - 0.14}]

# Run X and A between the pair and the mirror
hwire metal2 [expr {$xmn2a - 1.34}] [expr {$xx + 0.15}] $yn_x
hwire metal2 [expr {$xmn1a - 1.34}] [expr {$xa + 0.15}] $yn_a
via2 $xx $yn_x
via2 $xx $yi_x
via2 $xa $yn_a
via2 $xa $yi_a
vwire metal3 $xa [expr {$yn_a - 0.15}] [expr {$yi_a + 0.15}]

# Draw the output device MN3
set xm 19.5
set ym 9.5
place MN3 nout $xm $ym
rect metal1 [expr {$xm + 0.56}] 0.6 [expr {$xm + 0.82}] [expr {$ym - 7.9}]

# Put the gate via above the thin gate contact
set yx [expr {$ym + 8.23}]
rect metal1 [expr {$xm - 0.15}] [expr {$ym + 8.045}] [expr {$xm + 0.15}] [expr {$ym + 8.405}]
via1 $xm $yx
via2 $xm $yx
vwire metal3 $xx [expr {$yn_x - 0.15}] [expr {$yx + 0.15}]

# Place RZ and CC beside MN3
set xz 21.6
set yz 12.5
set xc 31.2
set yc 10.5
place RZ rnull $xz $yz
place CC cmim $xc $yc

# Route X to the top of RZ
hwire metal3 [expr {$xx - 0.15}] [expr {$xz + 0.15}] $yx
vwire metal3 $xz [expr {$yz + 4.1}] [expr {$yx + 0.15}]
via2 $xz [expr {$yz + 4.24}]

# Stack Z from the foot of RZ up to the bottom plate
set yzb [expr {$yz - 4.24}]
via2 $xz $yzb
via3 $xz $yzb
via4 $xz $yzb
rect metal5 [expr {$xz - 0.2}] [expr {$yzb - 0.3}] [expr {$xc - 8.0}] [expr {$yzb + 0.3}]

# Bring the top plate down through TopVia1 to the OUT trunk
set xo 40.6
rect metal6 [expr {$xc + 7.0}] [expr {$yc - 0.82}] [expr {$xo + 0.82}] [expr {$yc + 0.82}]
rect metal5 [expr {$xo - 0.45}] [expr {$yc - 0.45}] [expr {$xo + 0.45}] [expr {$yc + 0.45}]
rect via5 [expr {$xo - 0.31}] [expr {$yc - 0.31}] [expr {$xo + 0.31}] [expr {$yc + 0.31}]
via4 $xo $yc
via3 $xo $yc

# Connect the MN3 drain
via1 [expr {$xm - 0.69}] 2.2
hwire metal2 [expr {$xm - 0.84}] [expr {$xo + 0.15}] 2.2
via2 $xo 2.2

# Draw the divider in common centroid: dummy, T, B, T, T, B, T, dummy
set yr 11.6
set xr {}
for {set j 0} {$j < 8} {incr j} { lappend xr [expr {44.4 + 1.4 * $j}] }
foreach x $xr name {DR0 RT3 RB0 RT2 RT1 RB1 RT0 DR1} {
    place $name rdiv $x $yr
}
set ytop [expr {$yr + 9.74}]
set ybot [expr {$yr - 9.74}]
set yjump [expr {$ytop + 0.8}]

# Widen the end pads, which are under the Metal2 minimum area
foreach x $xr {
    rect metal2 [expr {$x - 0.18}] [expr {$yr + 9.555}] [expr {$x + 0.18}] [expr {$yr + 10.0}]
    rect metal2 [expr {$x - 0.18}] [expr {$yr - 10.0}] [expr {$x + 0.18}] [expr {$yr - 9.555}]
}

# Join two strip heads over the strips between them
proc riser {x} {
    global ytop yjump
    vwire metal2 $x $ytop [expr {$yjump + 0.15}]
}
proc jumper {a b} {
    global xr yjump
    riser [lindex $xr $a]
    riser [lindex $xr $b]
    hwire metal2 [expr {[lindex $xr $a] - 0.15}] [expr {[lindex $xr $b] + 0.15}] $yjump
}

# Join the strips in series: OUT, RT3, RT2, RT1, RT0, FB, RB1, RB0, VSS
jumper 1 3
jumper 4 6
foreach {a b} {3 4 5 6} {
    hwire metal1 [expr {[lindex $xr $a] - 0.23}] [expr {[lindex $xr $b] + 0.23}] $ybot
}

# Bridge RB1 to RB0 on Metal3, above both jumpers
via2 [lindex $xr 2] $ytop
via2 [lindex $xr 5] $ytop
hwire metal3 [expr {[lindex $xr 2] - 0.15}] [expr {[lindex $xr 5] + 0.15}] $ytop

# Short the dummies and tie them and RB0 to VSS
foreach j {0 7} {
    set x [lindex $xr $j]
    rect metal1 [expr {$x - 0.23}] 0.6 [expr {$x + 0.23}] [expr {$ytop + 0.15}]
}
set x [lindex $xr 2]
rect metal1 [expr {$x - 0.23}] 0.6 [expr {$x + 0.23}] [expr {$ybot + 0.15}]

# Run OUT to RT3
hwire metal3 [expr {$xo - 0.15}] [expr {[lindex $xr 1] + 0.15}] $ybot
via2 [lindex $xr 1] $ybot

# Return FB from the tap to the M2 gates
set yfb [expr {$yi - 0.29}]
set xfb [expr {([lindex $xr 5] + [lindex $xr 6]) / 2.0}]
via1 15.05 $yfb
hwire metal2 14.9 [expr {$xfb + 0.15}] $yfb
vwire metal2 $xfb [expr {$ybot - 0.15}] [expr {$yfb + 0.15}]
via1 $xfb $ybot

# Draw the pMOS mirror row: dummy, 16 units of MB, MT and MO, dummy
# Its VDD well stays 1.9 um above the TAIL well of the pair, over the 1.8 um
# that NW.b1 asks between wells of different nets.
set yp 23.6
set xp0 1.4
set pitch 2.0
set order {D O O T O O T O B B O T O O T O O D}
set yp_out [expr {$yp - 1.0}]
set yp_tail [expr {$yp + 0.6}]
set xp_end [expr {$xp0 + $pitch * ([llength $order] - 1)}]
set vdd_tap [list 0.5 [expr {$yp - 3.1}] [expr {$xp_end + 0.9}] [expr {$yp - 2.7}]]
rect nwell 0.2 [expr {$yp - 3.4}] [expr {$xp_end + 1.5}] [expr {$yp + 2.6}]
tap nsd nsc {*}$vdd_tap
set count 0
foreach unit $order {
    set x [expr {$xp0 + $pitch * $count}]
    place MP$count punit $x $yp
    rect metal1 [expr {$x + 0.56}] [expr {$yp - 2.9}] [expr {$x + 0.82}] [expr {$yp - 1.9}]
    switch $unit {
        D { rect metal1 [expr {$x - 0.82}] [expr {$yp + 1.7}] [expr {$x + 0.82}] [expr {$yp + 2.205}] }
        B { rect metal1 [expr {$x - 0.82}] [expr {$yp + 1.7}] [expr {$x - 0.56}] [expr {$yp + 2.35}] }
        T { via1 [expr {$x - 0.69}] $yp_tail; set xp_tail $x }
        O { via1 [expr {$x - 0.69}] $yp_out }
    }
    incr count
}

# Join the gates to IBIAS, the drains to TAIL and OUT
set ibias_bus [list [expr {$xp0 + $pitch - 0.48}] [expr {$yp + 2.045}] [expr {$xp_end - $pitch + 0.48}] [expr {$yp + 2.35}]]
rect metal1 {*}$ibias_bus
hwire metal2 [expr {$xp0 + $pitch - 0.84}] [expr {$xo + 0.2}] $yp_out
hwire metal2 1.15 [expr {$xp_tail - 0.54}] $yp_tail
vwire metal3 $xo [expr {$ybot - 0.15}] [expr {$yp_out + 0.2}]
via2 $xo $yp_out

# Run TAIL down to the pair
vwire metal3 1.3 [expr {$yi_tail - 0.15}] [expr {$yp_tail + 0.15}]
via2 1.3 $yi_tail
via2 1.3 $yp_tail

# Label the ports on metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin VDD metal1 {*}$vdd_tap
pin VSS metal1 0.3 0.3 $right 0.9
pin IBIAS metal1 {*}$ibias_bus
pin INP metal1 {*}$inp_bus
pin OUT metal3 [expr {$xo - 0.15}] 12.0 [expr {$xo + 0.15}] 20.0

# Write the cell and its generated devices
select top cell
writeall force
gds write fp_buffer

# Write the abstract, pins on their metal and the rest as obstruction
lef write fp_buffer -hide

# Add the resistors' EXTBlock (111/0), which Magic leaves out of the GDS
puts [exec $::env(PYTHON_EXE) ../../layout/rppd_extblock.py fp_buffer.gds]
quit -noprompt
