source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) bb_ccarray
load bb_ccarray

# Rows run from the top of the array down. D is a dummy with both plates on VSS,
# F the always-on unit on CB, and a digit the C_C bit whose line the unit's bottom plate joins.
# Bits 5 and 4 fill columns placed symmetrically about the middle, bit 3 and the small bits
# one middle column each, so that a bit line runs under its own units only.
set map {
    {D D D D D D D D D D}
    {D 5 5 4 3 2 4 5 5 D}
    {D 5 5 4 3 2 4 5 5 D}
    {D 5 5 4 3 2 4 5 5 D}
    {D 5 5 4 3 2 4 5 5 D}
    {D 5 5 4 3 1 4 5 5 D}
    {D 5 5 4 3 1 4 5 5 D}
    {D 5 5 4 3 0 4 5 5 D}
    {D 5 5 4 3 F 4 5 5 D}
    {D D D D D D D D D D}
}

set pitch 10.0
set plate 3.46
set top 2.66
set last [expr {[llength $map] - 1}]
set edge [expr {$last * $pitch}]
set middle [expr {$edge / 2.0}]

# unit capacitors
for {set j 0} {$j <= $last} {incr j} {
    set row [lindex $map [expr {$last - $j}]]
    for {set i 0} {$i <= $last} {incr i} {
        device unit_${i}_$j cap_cmim [expr {$i * $pitch}] [expr {$j * $pitch}] w 5.72 l 5.72
        set line($i,$j) [lindex $row $i]
    }
}

# dummy ring, both plates on VSS
foreach {x0 y0 x1 y1} [list 0 0 $edge 0  0 $edge $edge $edge  0 0 0 $edge  $edge 0 $edge $edge] {
    rect m5 [expr {$x0 - $plate}] [expr {$y0 - $plate}] [expr {$x1 + $plate}] [expr {$y1 + $plate}]
    rect m6 [expr {$x0 - $top}] [expr {$y0 - $top}] [expr {$x1 + $top}] [expr {$y1 + $top}]
}
stack [expr {$pitch / 2.0}] 0 6

# VP top plates, a TopMetal1 bar along each row and TopMetal2 up the middle. TopMetal1 may not
# pass within 0.6 um of a MIM it does not cover (MIM.e), so it cannot cross between the rows.
for {set j 1} {$j < $last} {incr j} {
    rect m6 [expr {$pitch - $top}] [expr {$j * $pitch - $top}] [expr {$edge - $pitch + $top}] [expr {$j * $pitch + $top}]
    via via6 $middle [expr {$j * $pitch}] 1.9
}
wire m7 2.0 $middle $pitch $middle [expr {$edge - $pitch}]

# Each column carries its bottom-plate lines on Metal2 underneath, slot s at (s - 3) * 0.9 um
# from the column centre, mirrored in the right half. A bit that is off floats, and its line's
# coupling to the other lines bends the C_C steps, so the lines keep apart.
set slot {5 3 4 3 3 3 2 6 1 2 0 0 F 4}
set switch_y -18.5
set cb_y [expr {$switch_y - 4.0}]
set vss_y [expr {$switch_y - 5.0}]
set pin_y [expr {$switch_y - 6.5}]
proc track_x {i s} {
    global pitch last
    set offset [expr {($s - 3) * 0.9}]
    if {$i > $last / 2} {set offset [expr {-$offset}]}
    return [expr {$i * $pitch + $offset}]
}
proc bus_y {bit} {
    global cb_y
    if {$bit eq "F"} {return $cb_y}
    return [expr {-5.0 - 2.0 * $bit}]
}

for {set i 1} {$i < $last} {incr i} {
    foreach {bit s} $slot {
        set highest -1
        set x [track_x $i $s]
        for {set j 1} {$j < $last} {incr j} {
            if {$line($i,$j) ne $bit} continue
            set y [expr {$j * $pitch - $plate + 0.25}]
            via {via2 via3 via4} $x $y 0.4
            set highest $y
        }
        if {$highest < 0} continue
        rect m2 [expr {$x - 0.15}] [bus_y $bit] [expr {$x + 0.15}] $highest
        via via2 $x [bus_y $bit] 0.4
        lappend reach($bit) $x
    }
}

# bit switches, each below a gap between columns, the small ones beside their column
set switches {0 1 1 5.5  1 2 1 4.5  2 4 1 6.5  3 4 2 3.5  4 4 4 2.5  5 4 8 1.5}
foreach {bit w nf gap} $switches {
    set x [expr {$gap * $pitch}]
    set args [list w $w l 0.13 nf $nf guard 1]
    if {$nf > 1} {lappend args conn_gates 1}
    device switch_$bit sg13_lv_nmos $x $switch_y {*}$args
    set strap [expr {min($w / 4.0, $w / 2.0 - 0.31)}]

    foreach name {drains sources} sense {1 -1} {
        set xs [$name $x 0.13 $nf]
        set y [expr {$switch_y + $sense * $strap}]
        foreach xk $xs {stripe_via $xk $y}
        set outward [expr {0.25 + 0.1 * $sense}]
        rect m3 [expr {[lindex $xs 0] - $outward}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.5 - $outward}] [expr {$y + 0.15}]
        set mean [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set net [expr {$sense > 0 ? $bit : "F"}]
        via via3 $mean $y
        wire m4 0.3 $mean $y $mean [bus_y $net]
        via via3 $mean [bus_y $net] 0.4
        lappend reach($net) $mean
    }

    set gate [gate_y $switch_y $w -1]
    set xg [gate_x $x 0.13 $nf]
    rect m2 [expr {$xg - 0.15}] $pin_y [expr {$xg + 0.15}] $gate
    if {$nf == 1} {gate_pad $x [gate_y $switch_y $w 1] 1}
    pin CC$bit m2 [expr {$xg - 0.15}] [expr {$pin_y - 0.5}] [expr {$xg + 0.15}] $pin_y

    lassign [ring 0.13 $w $nf] half_x half_y
    set ring_x [expr {$x - $half_x}]
    wire m1 0.3 $ring_x [expr {$switch_y - $half_y}] $ring_x $vss_y
}

# bit lines and CB
foreach bit {0 1 2 3 4 5 F} {
    set xs [lsort -real $reach($bit)]
    wire m3 0.3 [lindex $xs 0] [bus_y $bit] [lindex $xs end] [bus_y $bit]
}
set x [lindex [lsort -real $reach(F)] 0]
pin CB m3 [expr {$x - 0.2}] [expr {$cb_y - 0.15}] [expr {$x + 0.2}] [expr {$cb_y + 0.15}]

# VSS, joining the dummy ring, the switches and the group east of the array
set east [expr {$edge + 12.0}]
wire m1 0.3 [expr {$pitch / 2.0}] 0 [expr {$pitch / 2.0}] $vss_y
wire m1 0.6 [expr {$pitch / 2.0}] $vss_y [expr {$east - 2}] $vss_y
wire m1 0.6 [expr {$east - 2}] $vss_y [expr {$east - 2}] 9.5
wire m1 0.6 [expr {$east - 2}] 9.5 [expr {$east + 26}] 9.5
pin VSS m1 [expr {$pitch / 2.0 - 0.3}] [expr {$vss_y - 0.3}] [expr {$pitch / 2.0 + 0.3}] [expr {$vss_y + 0.3}]

# VP out on TopMetal2 to the clamp and the bias resistor
wire m7 2.0 $middle $middle $east $middle
stack $east $middle 7
wire m4 0.3 $east $middle $east 21.5
pin VP m7 [expr {$east - 1}] [expr {$middle - 1.0}] [expr {$east + 1}] [expr {$middle + 1.0}]

# VP clamp and its inverter, drains up to lines on Metal4, sources and gates down
set clamp {
    clamp_n    sg13_lv_nmos  0.0 1.0 VP   VCM  RST  VSS
    clamp_p    sg13_lv_pmos  5.0 2.0 VP   VCM  RSTB VDDA
    inverter_n sg13_lv_nmos 18.0 0.5 RSTB VSS  RST  VSS
    inverter_p sg13_lv_pmos 23.0 1.0 RSTB VDDA RST  VDDA
}
array set drain_line {VP 21.5 RSTB 22.5}
array set source_line {VCM 14.5}
array set gate_line {RST 12.5 RSTB 11.5}
set clamp_y 18.0
foreach {name type offset w drain source gate body} $clamp {
    set x [expr {$east + $offset}]
    set xd [lindex [drains $x 0.13 1] 0]
    set xs [lindex [sources $x 0.13 1] 0]
    set y [expr {$clamp_y + 0.15}]
    gate_pad $x [gate_y $clamp_y $w 1] 1

    if {$w >= 1.0} {
        device $name $type $x $clamp_y w $w l 0.13 nf 1 guard 1
        rect m2 [expr {$xd - 0.75}] [expr {$clamp_y - 0.1}] $xd [expr {$clamp_y + 0.1}]
        rect m2 $xs [expr {$clamp_y - 0.1}] [expr {$xs + 0.75}] [expr {$clamp_y + 0.1}]
        stripe_via $xd $y
    } else {
        # On a 0.5 um finger the stripes' Metal2 would crowd the gate pads, so the stripes
        # stay on Metal1 and the drain leaves through the ring's open left side.
        device $name $type $x $clamp_y w $w l 0.13 nf 1 guard 1 viasrc 0 viadrn 0 glc 0 full_metal 0
        set xd [expr {$x - 1.2}]
        rect m1 $xd [expr {$clamp_y - 0.08}] [expr {$x - 0.255}] [expr {$clamp_y + 0.08}]
        via {via1 via2} $xd $clamp_y 0.4
        set y $clamp_y
    }
    wire m3 0.26 $xd $y $xd $drain_line($drain)
    via via3 $xd $drain_line($drain)
    lappend reach($drain) $xd

    if {[info exists source_line($source)]} {
        stripe_via $xs $y
        wire m3 0.26 $xs $y $xs $source_line($source)
        via via3 $xs $source_line($source)
        lappend reach($source) $xs
    } else {
        rect m1 $xs [expr {$clamp_y - 0.08}] [expr {$x + [lindex [ring 0.13 $w 1] 0]}] [expr {$clamp_y + 0.08}]
    }

    set gy [gate_y $clamp_y $w -1]
    rect m2 [expr {$x - 0.15}] $gate_line($gate) [expr {$x + 0.15}] $gy
    via via2 $x $gate_line($gate)
    lappend reach(gate_$gate) $x

    lassign [ring 0.13 $w 1] half_x half_y
    set corner [expr {$x + $half_x}]
    if {$body eq "VSS"} {
        rect m1 [expr {$corner - 0.08}] 9.5 [expr {$corner + 0.08}] $clamp_y
    } else {
        rect m1 [expr {$corner - 0.08}] [expr {$clamp_y + $half_y}] [expr {$corner + 0.08}] 24.5
    }
}
wire m1 0.6 [expr {$east + 2}] 24.5 [expr {$east + 28}] 24.5
pin VDDA m1 [expr {$east + 27}] 24.2 [expr {$east + 28}] 24.8

# RSTB from the inverter drains round to the clamp's pmos gate
set x [expr {$east + 16}]
lappend reach(RSTB) $x
lappend reach(gate_RSTB) $x
wire m4 0.3 $x $gate_line(RSTB) $x $drain_line(RSTB)
via via3 $x $gate_line(RSTB)

# Bias resistor, the kit's rhigh PCell in ten segments in series, whose layers Magic's own
# rhigh lacks. The VP end is the left bottom head, the VCM end the right one.
set rbias_x [expr {$east + 1.5}]
set rbias_y 27.0
set rbias_segments 10
set rbias_pitch 1.4
pcell rbias rhigh $rbias_x $rbias_y w=0.5u l=34u b=0 NumberOfSegments=$rbias_segments SegmentConnection=Serial SegmentSpacing=${rbias_pitch}u
set head_y [expr {$rbias_y - 0.28}]
set vp_end [expr {$rbias_x + 0.25}]
set vcm_end [expr {$rbias_x + ($rbias_segments - 1) * $rbias_pitch + 0.25}]
via via1 $vp_end $head_y
wire m2 0.3 $vp_end $head_y $vp_end $drain_line(VP)
via {via2 via3} $vp_end $drain_line(VP) 0.4
lappend reach(VP) $vp_end
via via1 $vcm_end $head_y
wire m2 0.3 $vcm_end $head_y $vcm_end $source_line(VCM)
via {via2 via3} $vcm_end $source_line(VCM) 0.4
lappend reach(VCM) $vcm_end

# clamp lines
foreach {net y layer} [list VP $drain_line(VP) m4 RSTB $drain_line(RSTB) m4 VCM $source_line(VCM) m4 \
        gate_RST $gate_line(RST) m3 gate_RSTB $gate_line(RSTB) m3] {
    set xs [lsort -real $reach($net)]
    wire $layer 0.3 [lindex $xs 0] $y [lindex $xs end] $y
}
wire m4 0.3 [expr {$east - 4}] $source_line(VCM) $east $source_line(VCM)
wire m3 0.3 [expr {$east + 23}] $gate_line(RST) [expr {$east + 28}] $gate_line(RST)
pin RST m3 [expr {$east + 27.5}] 12.35 [expr {$east + 28}] 12.65

# VCM decoupling, its top plate reached on Metal5 and TopMetal1 from the VCM line
device decap cap_cmim [expr {$east + 18}] 87.0 w 36.5 l 36.5
via via4 [expr {$east - 4}] $source_line(VCM)
wire m5 0.6 [expr {$east - 4}] $source_line(VCM) [expr {$east - 4}] 64.0
rect m5 [expr {$east - 4.5}] 63.5 [expr {$east - 3.5}] 64.5
rect m6 [expr {$east - 4.95}] 63.05 [expr {$east + 6}] 64.95
via via5 [expr {$east - 4}] 64.0 0.62
rect m6 [expr {$east + 2}] 63.05 [expr {$east + 6}] 72.0
rect m5 [expr {$edge + $plate}] 69.0 $east 75.0
pin VCM m4 [expr {$east - 4}] 14.35 [expr {$east - 3.5}] 14.65

select top cell
gds write bb_ccarray.gds
quit -noprompt
