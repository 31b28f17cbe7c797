set layout_dir [file dirname [file normalize [info script]]]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a wire of width w from (x0, y0) to (x1, y1), one of the two equal
proc wire {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# A 0.3 um square keeps 0.055 um of metal around a 0.19 um cut on every side (Vn.c1).
proc via {layers x y {size 0.3} {height ""}} {
    if {$height eq ""} {set height $size}
    set h [expr {$size / 2.0}]
    set v [expr {$height / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
    }
}

# Via2 on a 0.2 um source or drain stripe, narrow enough to leave 0.21 um to the next stripe's
proc stripe_via {x y} {
    via via2 $x $y 0.26 0.34
}

# The generator's Metal2 pad on a lone gate contact is below the minimum area (M2.d).
proc gate_pad {x y side} {
    rect m2 [expr {$x - 0.15}] [expr {min($y, $y + $side * 0.5)}] [expr {$x + 0.15}] [expr {max($y, $y + $side * 0.5)}]
}

# Via stack from Metal1 to Metal5, TopMetal1 (top 6) or TopMetal2 (top 7). Pads of 0.4 um
# meet the 0.144 um2 minimum area of Metal2 to Metal4 (Mn.d).
proc stack {x y top} {
    via {via1 via2 via3 via4} $x $y 0.4
    if {$top >= 6} {
        rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        via via5 $x $y 0.62
    }
    if {$top >= 7} {
        via via6 $x $y 1.9
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# Kit generator, cell origin at (x, y), no labels inside. gencell would put the cell's
# corner at the box and clamp sizes to the generator's limits, so the cell is made and placed here.
proc device {name type x y args} {
    global made
    set key [list $type {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$args doports 0]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    select cell [getcell $made($key) child 0 0 parent ${x}um ${y}um]
    identify $name
    select clear
}

# Source and drain stripes of a generated MOS lie l + 0.38 um apart about its origin,
# drains on the even ones. Their Metal2 reaches w/2 - 0.135 um and the gate
# contacts sit w/2 + 0.22 um from the origin, w being one finger.
proc stripes {x l nf} {
    set pitch [expr {$l + 0.38}]
    set found {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend found [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $found
}

proc drains {x l nf} {
    set found {}
    foreach {d s} [stripes $x $l $nf] {lappend found $d}
    return $found
}

proc sources {x l nf} {
    set found {}
    foreach {d s} [stripes $x $l $nf] {if {$s ne ""} {lappend found $s}}
    return $found
}

proc gate_y {y w side} {
    return [expr {$y + $side * ($w / 2.0 + 0.22)}]
}

# half width and half height of a generated MOS's guard ring, to the ring's centre line
proc ring {l w nf} {
    return [list [expr {$nf * ($l + 0.38) / 2.0 + 0.51}] [expr {$w / 2.0 + 0.59}]]
}

# a gate finger's centre, for the gate line below a device
proc gate_x {x l nf} {
    if {$nf % 2} {return $x}
    return [expr {$x + ($l + 0.38) / 2.0}]
}

# Kit KLayout PCell, read as it is drawn, origin at (x, y); pcell.py takes the PCell's own parameters.
proc pcell {name device x y args} {
    global made layout_dir env
    set key [list pcell $device {*}$args]
    if {![info exists made($key)]} {
        set cell ${name}_$device
        exec $env(PYTHON_EXE) [file join $layout_dir pcell.py] $device $cell.gds $cell {*}$args
        set here [cellname list self]
        gds readonly true
        gds read $cell.gds
        load $here
        set made($key) $cell
    }
    box values ${x}um ${y}um ${x}um ${y}um
    select cell [getcell $made($key) child 0 0 parent ${x}um ${y}um]
    identify $name
    select clear
}
