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

# Rows and channels. A row of MOS devices hangs from a Metal1 rail along its guard rings'
# outer side, each terminal rises on Metal4 to a Metal3 track in a channel above or below the
# row, and the tracks of one net in two channels meet on a Metal5 link. Every wire is only
# recorded while the devices are placed, and drawn by `channels` once the tracks are known.
set track_pitch 0.6

# a channel's first track and the way its tracks stack, away from the row
proc channel {name base sense size} {
    global chan
    set chan($name) [list $base $sense $size]
}

proc row {name rail sense} {
    global rows
    set rows($name) [list $rail $sense $rail]
}

proc track_y {ch slot} {
    global chan track_pitch
    lassign $chan($ch) base sense size
    if {$slot >= $size} {error "channel $ch needs more than $size tracks"}
    return [expr {$base + $sense * $slot * $track_pitch}]
}

# where a channel lies from a point, +1 above and -1 below
proc toward {ch y} {
    global chan
    return [expr {[lindex $chan($ch) 0] > $y ? 1 : -1}]
}

# A Metal4 rise from (x, y) on Metal3, or on Metal2 with from m2, to the net's track. The
# Metal3 pad at its foot reaches 0.35 um up (pad 1) or down (pad -1), or sideways (pad 0).
proc tap {net ch x y from pad} {
    global taps
    lappend taps [list $net $ch $x $y $from $pad]
}

# a Metal2 drop from a device above the channels to the net's track
proc drop {net ch x y} {
    global drops
    lappend drops [list $net $ch $x $y]
}

# Generated MOS with guard ring in row ROW at the row's cursor. Each terminal is a net and the
# channel it rises to. Drains are taken on every fourth stripe, sources on the next and the
# gate bar on the one after, so that the rises of one device keep apart.
#
# A switch whose drain and source sit across a capacitor is drawn lean: its stripes keep only
# Metal1, one via at each strap takes them up, and with an odd number of fingers its drain and
# source rise from the two outer stripes. This halves their coupling.
proc mos {name type row w l nf dnet dch gnet gch snet sch {gap 1.2} {style full}} {
    global rows cursor
    lassign $rows($row) rail sense
    lassign [ring $l $w $nf] half_x half_y
    if {![info exists cursor($row)]} {set cursor($row) 0.0}
    set x [expr {$cursor($row) + $half_x}]
    set y [expr {$rail + $sense * $half_y}]
    set lean [expr {$style eq "lean"}]
    set cover [expr {$lean ? 0 : 80}]
    set args [list w $w l $l nf $nf guard 1 viasrc $cover viadrn $cover]
    if {$nf > 1} {lappend args conn_gates 1}
    device $name $type $x $y {*}$args

    set strap [expr {min($w / 4.0, $w / 2.0 - 0.31)}]
    set xs [stripes $x $l $nf]
    set dy [expr {$y + $strap}]
    set sy [expr {$y - $strap}]
    set ddir [toward $dch $y]
    set sdir [toward $sch $y]
    set gdir [toward $gch $y]
    set k 0
    foreach xk $xs {
        set yk [expr {$k % 2 ? $sy : $dy}]
        if {$lean} {
            via via1 $xk $yk 0.26 0.34
            rect m2 [expr {$xk - 0.13}] [expr {$yk - 0.28}] [expr {$xk + 0.13}] [expr {$yk + 0.28}]
        }
        stripe_via $xk $yk
        incr k
    }
    if {$nf > 1} {
        set ds [drains $x $l $nf]
        set ss [sources $x $l $nf]
        rect m3 [expr {[lindex $ds 0] - 0.15}] [expr {$dy - 0.15}] [expr {[lindex $ds end] + 0.15}] [expr {$dy + 0.15}]
        rect m3 [expr {[lindex $ss 0] - 0.15}] [expr {$sy - 0.15}] [expr {[lindex $ss end] + 0.15}] [expr {$sy + 0.15}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $xs $k]
        set role [expr {$k % 4}]
        if {$lean && $nf % 2} {
            set role [expr {$k == 0 ? 0 : ($k == $nf ? 1 : ($k == 2 ? 2 : 3))}]
        }
        switch $role {
            0 {tap $dnet $dch $xk $dy m3 -1}
            1 {tap $snet $sch $xk $sy m3 1}
            2 {
                # The gate bar bulges at each gate contact. The pad spans the two contacts
                # beside the stripe, so that no narrow notch is left between them.
                set gy [gate_y $y $w $gdir]
                set reach_x [expr {($l + 0.38) / 2.0 + 0.14}]
                rect m2 [expr {$xk - $reach_x}] [expr {$gy - 0.15}] [expr {$xk + $reach_x}] [expr {$gy + 0.15}]
                tap $gnet $gch $xk $gy m2 0
            }
        }
    }

    # A lone finger's gate is taken at its middle when no other rise passes on that side or
    # the gate is long, and otherwise beside the ring on a Metal2 arm.
    if {$nf == 1} {
        set gy [gate_y $y $w $gdir]
        gate_pad $x [gate_y $y $w [expr {-$gdir}]] [expr {-$gdir}]
        if {($gdir != $ddir && $gdir != $sdir) || $l >= 0.64} {
            gate_pad $x $gy $gdir
            tap $gnet $gch $x $gy m2 $gdir
        } else {
            set arm_y [expr {$y + $gdir * ($w / 2.0 + 0.45)}]
            set arm_x [expr {$x + $half_x + 0.75}]
            wire m2 0.3 $x $gy $x $arm_y
            wire m2 0.3 $x $arm_y $arm_x $arm_y
            tap $gnet $gch $arm_x $arm_y m2 [expr {-$gdir}]
            set gap [expr {max($gap, 1.7)}]
        }
    }

    set edge [expr {$rail + $sense * 2 * $half_y}]
    lassign $rows($row) rail sense far
    if {$sense * ($edge - $far) > 0} {set far $edge}
    set rows($row) [list $rail $sense $far]
    set cursor($row) [expr {$x + $half_x + $gap}]
    return [list $x $y]
}

# a Metal5 link between the tracks of one net in two channels, at the free place nearest x
proc link {net ch1 ch2 x} {
    global links
    lappend links [list $net $ch1 $ch2 $x]
}

# a point that the net's track must reach, for a wire drawn by the cell itself
proc reach {net ch x} {
    global reaches
    lappend reaches [list $net $ch $x]
}

# a labelled port on the net's track, at x or in the middle of the track (mid)
proc port_label {net ch x} {
    global ports
    lappend ports [list $net $ch $x]
}

# Tracks, rises, drops, links and ports. A net's track in a channel spans its rises; nets are
# stacked from the row outward, a net taking the first track that is free over its span.
proc channels {{fixed {}}} {
    global taps drops links ports reaches chan
    foreach list {taps drops links ports reaches} {
        if {![info exists $list]} {set $list {}}
    }

    # place each link clear of the rises into both its channels and of the other links
    set placed {}
    foreach one $links {
        lassign $one net ch1 ch2 x
        set busy {}
        foreach t $taps {
            if {[lindex $t 1] in [list $ch1 $ch2]} {lappend busy [lindex $t 2]}
        }
        foreach l $placed {lappend busy [lindex $l 3]}
        for {set k 0} {$k < 400} {incr k} {
            set try [expr {$x + (($k % 2) ? 1 : -1) * ($k / 2) * 0.1}]
            set clear 1
            foreach b $busy {if {abs($b - $try) < 0.75} {set clear 0; break}}
            if {$clear} break
        }
        if {!$clear} {error "no free place for the $net link near $x"}
        lappend placed [list $net $ch1 $ch2 $try]
    }

    # spans
    foreach t $taps {lassign $t net ch x; lappend reach($ch,$net) $x}
    foreach d $drops {lassign $d net ch x; lappend reach($ch,$net) $x}
    foreach l $placed {lassign $l net ch1 ch2 x; lappend reach($ch1,$net) $x; lappend reach($ch2,$net) $x}
    foreach p [concat $ports $reaches] {
        lassign $p net ch x
        if {$x ne "mid"} {lappend reach($ch,$net) $x}
    }

    # tracks, the fixed ones first
    foreach {ch net slot} $fixed {
        set xs [lsort -real $reach($ch,$net)]
        set slot_of($ch,$net) $slot
        lappend used($ch,$slot) [list [lindex $xs 0] [lindex $xs end]]
    }
    set spans {}
    foreach key [array names reach] {
        if {[info exists slot_of($key)]} continue
        set xs [lsort -real $reach($key)]
        lappend spans [list $key [lindex $xs 0] [lindex $xs end]]
    }
    foreach span [lsort -real -index 1 $spans] {
        lassign $span key lo hi
        set ch [lindex [split $key ,] 0]
        for {set slot 0} {1} {incr slot} {
            set clear 1
            if {[info exists used($ch,$slot)]} {
                foreach u $used($ch,$slot) {
                    if {$lo < [lindex $u 1] + 0.8 && $hi > [lindex $u 0] - 0.8} {set clear 0}
                }
            }
            if {$clear} break
        }
        set slot_of($key) $slot
        lappend used($ch,$slot) [list $lo $hi]
    }
    foreach key [array names reach] {
        lassign [split $key ,] ch net
        set xs [lsort -real $reach($key)]
        set y [track_y $ch $slot_of($key)]
        wire m3 0.3 [lindex $xs 0] $y [lindex $xs end] $y
    }

    foreach t $taps {
        lassign $t net ch x y from pad
        set ty [track_y $ch $slot_of($ch,$net)]
        if {$from eq "m2"} {via {via2 via3} $x $y} else {via via3 $x $y}
        if {$pad == 0} {
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        } else {
            wire m3 0.3 $x $y $x [expr {$y + $pad * 0.35}]
        }
        wire m4 0.3 $x $y $x $ty
        via via3 $x $ty
    }
    foreach d $drops {
        lassign $d net ch x y
        set ty [track_y $ch $slot_of($ch,$net)]
        wire m2 0.3 $x $y $x $ty
        via via2 $x $ty
    }
    foreach l $placed {
        lassign $l net ch1 ch2 x
        set y1 [track_y $ch1 $slot_of($ch1,$net)]
        set y2 [track_y $ch2 $slot_of($ch2,$net)]
        via {via3 via4} $x $y1 0.4
        via {via3 via4} $x $y2 0.4
        wire m5 0.4 $x $y1 $x $y2
    }
    foreach p $ports {
        lassign $p net ch x
        set y [track_y $ch $slot_of($ch,$net)]
        if {$x eq "mid"} {
            set xs [lsort -real $reach($ch,$net)]
            set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        }
        pin $net m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    foreach key [lsort [array names slot_of]] {
        lassign [split $key ,] ch net
        lappend report($ch) "$net:$slot_of($key)"
    }
    foreach ch [lsort [array names report]] {puts "channel $ch: $report($ch)"}
}
