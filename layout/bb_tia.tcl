source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) bb_tia
load bb_tia

# The PMOS row stands on the VDDA rail and the NMOS row hangs from the VSS rail above it.
# Channel A lies below the PMOS row, B1 and B2 between the rows and C above the NMOS row,
# under the capacitors and resistors. No finger is wider than 8 um, so a row is 9.18 um tall.
set height 9.18
set b1_tracks 10
set b2_tracks 10
set vdda_rail 0.0
set b1_base [expr {$vdda_rail + $height + 0.55}]
set vss_rail [expr {$b1_base + ($b1_tracks + $b2_tracks) * $track_pitch + 0.5 + $height + 0.55}]
set b2_base [expr {$vss_rail - $height - 0.55}]
set c_tracks 16
row p $vdda_rail 1
row n $vss_rail -1
channel A [expr {$vdda_rail - 0.75}] -1 10
channel B1 $b1_base 1 $b1_tracks
channel B2 $b2_base -1 $b2_tracks
channel C [expr {$vss_rail + 0.75}] 1 $c_tracks

# PMOS row: bias, mirrors MM, input pair MP, cascodes MC. The matched pairs are split in
# halves placed ABBA, the input pair between dummies.
mos pbias sg13_lv_pmos p 4 0.5 1 VBPL B1 VBPL B1 VDDA A
foreach half {a b} {
    mos preplica_$half sg13_lv_pmos p 1.2 0.5 1 FR A INP B1 VDDA A
}
mos preplica_cascode sg13_lv_pmos p 8 0.5 2 RN B1 VCP B1 FR A 2.0
foreach {half f} {a F1 a F2 b F2 b F1} {
    mos pmirror_${f}_$half sg13_lv_pmos p 6.5 0.5 2 $f B1 VBPL B1 VDDA A
}
set cursor(p) [expr {$cursor(p) + 0.8}]
mos pdummy_left sg13_lv_pmos p 3 0.5 1 VDDA A VDDA A VDDA A
foreach {half f in} {a F1 INP a F2 INN b F2 INN b F1 INP} {
    mos pinput_${f}_$half sg13_lv_pmos p 3 0.5 1 $f B1 $in B1 VDDA A
}
mos pdummy_right sg13_lv_pmos p 3 0.5 1 VDDA A VDDA A VDDA A
foreach {half d f} {a D1 F1 a OUT F2 b OUT F2 b D1 F1} {
    mos pcascode_${d}_$half sg13_lv_pmos p 4 0.5 2 $d B1 VCP B1 $f B1
}

# NMOS row: bias mirror from IB, tail MTF, input pair MN, tail MTR and its diode, the
# follower MSF, the output mirror MS and the gate bias diode.
mos nbias sg13_lv_nmos n 8 1 1 IB C IB C VSS C
mos nbias_mirror sg13_lv_nmos n 8 1 1 VBPL B2 IB C VSS C
mos nbias_follower sg13_lv_nmos n 4 1 1 VCP B2 IB C VSS C
mos ntail_fixed sg13_lv_nmos n 8 1 10 SN C IB C VSS C
mos ndummy_left sg13_lv_nmos n 7 0.5 2 VSS C VSS C VSS C
foreach {half f g} {a F1 GNP a F2 GNN b F2 GNN b F1 GNP} {
    mos ninput_${f}_$half sg13_lv_nmos n 7 0.5 4 $f B2 $g C SN C
}
mos ndummy_right sg13_lv_nmos n 7 0.5 2 VSS C VSS C VSS C
mos ntail_replica sg13_lv_nmos n 8 0.5 10 SN C RN B2 VSS C
mos nreplica_diode sg13_lv_nmos n 8 0.5 2 RN B2 RN B2 VSS C
mos nfollower sg13_lv_nmos n 8 1 1 VDDA C SLOW_INP C VCP B2
foreach {half d} {a D1 a OUT b OUT b D1} {
    mos nmirror_${d}_$half sg13_lv_nmos n 1.25 1 1 $d B2 D1 B2 VSS C
}
mos ngate_bias sg13_lv_nmos n 2 0.5 1 VBNG C VBNG C SB C

# Calibration switches and their inverters at the right of both rows, NMOS drains and
# sources up to channel C and PMOS ones up to B1, gates towards the space between. The
# switches on INN come first, next to the input pair and C_F.
foreach {name w nf d g s} {
    reset 5.333 3 OUT CRST INN  rf_switch 8 3 RFO CALB OUT  cf_copy 5.333 3 CZ CAL INP
} {
    mos n$name sg13_lv_nmos n $w 0.13 $nf $d C $g B2 $s C 1.2 lean
}
foreach {name d g s} {cal_inv CALB CAL VSS  crst_inv CRSTB CRST VSS} {
    mos n$name sg13_lv_nmos n 1 0.13 1 $d B2 $g B2 $s C
}
set n_end $cursor(n)

foreach {name w nf d g s} {
    reset 5.333 3 OUT CRSTB INN  rf_switch 8 3 RFO CAL OUT  cf_copy 5.333 3 CZ CALB INP
} {
    mos p$name sg13_lv_pmos p $w 0.13 $nf $d B1 $g A $s B1 1.2 lean
}
foreach {name d g s} {cal_inv CALB CAL VDDA  crst_inv CRSTB CRST VDDA} {
    mos p$name sg13_lv_pmos p 2 0.13 1 $d A $g A $s A
}
set p_end $cursor(p)

# Capacitors and resistors above channel C, each dropping its ends to C on Metal2. C_F sits
# beside its copy on INP.
set drop_y [expr {[track_y C [expr {$c_tracks - 1}]] + 1.6}]
set band_x 0.0

proc resistor {name device segments length heads {gap 2.5}} {
    global band_x drop_y
    set pitch 1.4
    set y [expr {$drop_y + 1.0}]
    if {$device eq "rppd"} {
        pcell $name rppd $band_x $y w=0.5u l=$length b=11 ps=0.18u
        set ends [list [expr {$band_x + 0.25}] [expr {$y - 0.28}] [expr {$band_x + 7.73}] [expr {$y - 0.32}]]
        set width 7.98
    } else {
        pcell $name rhigh $band_x $y w=0.5u l=$length b=0 NumberOfSegments=$segments SegmentConnection=Serial SegmentSpacing=${pitch}u
        set last [expr {$band_x + ($segments - 1) * $pitch + 0.25}]
        set ends [list [expr {$band_x + 0.25}] [expr {$y - 0.28}] $last [expr {$y - 0.28}]]
        set width [expr {($segments - 1) * $pitch + 0.5}]
    }
    foreach {x head} $ends net $heads {
        via via1 $x $head
        drop $net C $x $head
    }
    set band_x [expr {$band_x + $width + $gap}]
}

# A top plate leaves on TopMetal2 to a TopMetal1 pad below the capacitor, since TopMetal1 may
# not pass within 0.6 um of the MIM. The bottom plate leaves on a Metal5 tab at its left
# corner, or at its right one with side -1.
proc capacitor {name w top bottom {side 1} {gap 2.5}} {
    global band_x drop_y
    set plate [expr {$w / 2.0 + 0.6}]
    set x [expr {$band_x + $plate}]
    set y [expr {$drop_y + 2.6 + $w / 2.0}]
    device $name cap_cmim $x $y w $w l $w

    set bottom_x [expr {$x - $side * ($w / 2.0 - 0.6)}]
    rect m5 [expr {$bottom_x - 0.3}] [expr {$drop_y - 0.2}] [expr {$bottom_x + 0.3}] [expr {$y - $plate + 0.1}]
    via {via2 via3 via4} $bottom_x $drop_y 0.4
    drop $bottom C $bottom_x $drop_y

    set top_x [expr {$x + $side * ($w / 2.0 - 1.5)}]
    via {via2 via3 via4} $top_x $drop_y 0.4
    rect m6 [expr {$top_x - 0.95}] [expr {$drop_y - 0.95}] [expr {$top_x + 0.95}] [expr {$drop_y + 0.95}]
    via via5 $top_x $drop_y 0.62
    via via6 $top_x $drop_y 1.9
    set inside [expr {$y - $w / 2.0 + 1.3}]
    via via6 $top_x $inside 1.9
    wire m7 2.0 $top_x $drop_y $top_x $inside
    drop $top C $top_x $drop_y
    set band_x [expr {$band_x + 2 * $plate + $gap}]
}

capacitor cnp 36.5 GNP INP -1
capacitor cnn 36.5 GNN INN -1
resistor rf rppd 0 48.5u {INN RFO}
capacitor cf 9.3 OUT INN
capacitor cf_copy 9.3 VSS CZ
resistor rgp rhigh 20 34u {GNP VBNG}
resistor rgn rhigh 20 34u {GNN VBNG}
resistor rbt rhigh 2 24u {VBNG VDDA}
resistor rbb rhigh 2 34.5u {SB VSS}
resistor rfollower rhigh 2 34u {INP SLOW_INP}

# links between channels
foreach {net from to x} {
    VDDA A C 40
    INP B1 C 45
    INN B1 C 78
    OUT B1 B2 60  OUT B2 C 85
    F1 B1 B2 20  F2 B1 B2 22
    VCP B1 B2 45  RN B1 B2 10
    D1 B1 B2 55  VBPL B1 B2 8
    CZ B1 C 115  RFO B1 C 105
    CAL A B2 100  CALB A B2 104  CRST A B2 108  CRSTB A B2 112
} {
    link $net $from $to $x
}

# rails, tied to the first track of channels A and C at both ends
set row_start -1.0
set row_end [expr {max($p_end, $n_end) + 0.8}]
rect m1 $row_start [expr {$vdda_rail - 0.22}] $row_end [expr {$vdda_rail + 0.08}]
rect m1 $row_start [expr {$vss_rail - 0.08}] $row_end [expr {$vss_rail + 0.22}]
rect nwell [expr {$row_start + 0.5}] [expr {$vdda_rail - 0.6}] [expr {$p_end - 0.7}] [expr {$vdda_rail + $height + 0.6}]
foreach x [list [expr {$row_start + 0.3}] [expr {$row_end - 0.3}]] {
    foreach {net ch rail} [list VDDA A $vdda_rail VSS C $vss_rail] {
        via {via1 via2} $x $rail 0.4
        wire m3 0.3 $x $rail $x [track_y $ch 0]
        reach $net $ch $x
    }
}

# ports
foreach {net ch x} {VDDA A -3 VSS C -3 IB C -3 INP C mid INN C mid OUT C mid CAL A mid CRST A mid} {
    port_label $net $ch $x
}

channels {A VDDA 0 C VSS 0}

select top cell
gds write bb_tia.gds
quit -noprompt
