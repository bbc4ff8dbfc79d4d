# Paint procedures of the layout scripts

# Paint one box
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a cut with a square pad on each metal
proc via {cut lower upper x y pad} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y 0.3 }
proc via2 {x y} { via via2 metal2 metal3 $x $y 0.4 }
proc via3 {x y} { via via3 metal3 metal4 $x $y 0.4 }
proc via4 {x y} { via via4 metal4 metal5 $x $y 0.4 }

# Place one generated device by its origin, with its generator and offsets from the kind table
proc place {name type x y} {
    global kind
    lassign $kind($type) generator parameters dx dy
    box values [expr {$x + $dx}] [expr {$y + $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    magic::gencell $generator $name {*}$parameters
}
