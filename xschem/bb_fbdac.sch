v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VREFP}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VREFN}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=T[6:0]}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=HALF}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=ELEM}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VP}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=CC5}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=CC4}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=CC3}
T {arms scaled by the upper c_c bits} 0 -700 0 0 0 0.25 0.25 {}
T {An off part floats behind its transmission gate and adds only the switch junctions to ELEM and VP.} 0 -660 0 0 0 0.25 0.25 {}
T {It keeps its charge, so a part switched in again at the level it was left at does not step VP.} 0 -620 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MDN[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l12 lab=TB[6:0]}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l13 lab=T[6:0]}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MDP[6:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l17 lab=T[6:0]}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l18 lab=TB[6:0]}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l19 lab=VDDA}
T {predriver} 40 -410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MRN[6:0] l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 2 0 {name=l20 lab=D[6:0]}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l21 lab=TB[6:0]}
C {devices/lab_pin.sym} 320 -250 2 0 {name=l22 lab=VREFN}
C {devices/lab_pin.sym} 320 -280 2 0 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MRP[6:0] l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l24 lab=VREFP}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l25 lab=TB[6:0]}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l26 lab=D[6:0]}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l27 lab=VDDA}
T {Kept at 32 and 12 um, because a wider inverter deepened the kick at VP.} 340 -410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -340 0 0 {name=CN0[6:0] model=cap_cmim w=7.16u l=7.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l28 lab=ELEM}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l29 lab=D[6:0]}
C {sg13g2_pr/cap_cmim.sym} 800 -340 0 0 {name=CP0[6:0] model=cap_cmim w=7.16u l=7.16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l30 lab=VP}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l31 lab=D[6:0]}
T {base part of each arm} 640 -350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=MSN5[6:0] l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 2 0 {name=l32 lab=D[6:0]}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l33 lab=CC5}
C {devices/lab_pin.sym} 1020 -250 2 0 {name=l34 lab=D5[6:0]}
C {devices/lab_pin.sym} 1020 -280 2 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MSP5[6:0] l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l36 lab=D5[6:0]}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l37 lab=CCB5}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l38 lab=D[6:0]}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l39 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1200 -340 0 0 {name=CN5[6:0] model=cap_cmim w=9.64u l=9.64u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l40 lab=ELEM}
C {devices/lab_pin.sym} 1200 -310 0 0 {name=l41 lab=D5[6:0]}
C {sg13g2_pr/cap_cmim.sym} 1400 -340 0 0 {name=CP5[6:0] model=cap_cmim w=9.64u l=9.64u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l42 lab=VP}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l43 lab=D5[6:0]}
T {part switched by cc5} 1040 -410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=MSN4[6:0] l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -310 2 0 {name=l44 lab=D[6:0]}
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l45 lab=CC4}
C {devices/lab_pin.sym} 1620 -250 2 0 {name=l46 lab=D4[6:0]}
C {devices/lab_pin.sym} 1620 -280 2 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MSP4[6:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 2 0 {name=l48 lab=D4[6:0]}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l49 lab=CCB4}
C {devices/lab_pin.sym} 1620 -370 2 0 {name=l50 lab=D[6:0]}
C {devices/lab_pin.sym} 1620 -400 2 0 {name=l51 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1800 -340 0 0 {name=CN4[6:0] model=cap_cmim w=7.78u l=7.78u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l52 lab=ELEM}
C {devices/lab_pin.sym} 1800 -310 0 0 {name=l53 lab=D4[6:0]}
C {sg13g2_pr/cap_cmim.sym} 2000 -340 0 0 {name=CP4[6:0] model=cap_cmim w=7.78u l=7.78u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l54 lab=VP}
C {devices/lab_pin.sym} 2000 -310 0 0 {name=l55 lab=D4[6:0]}
T {part switched by cc4} 1640 -410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -280 0 0 {name=MSN3[6:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -310 2 0 {name=l56 lab=D[6:0]}
C {devices/lab_pin.sym} 2180 -280 0 0 {name=l57 lab=CC3}
C {devices/lab_pin.sym} 2220 -250 2 0 {name=l58 lab=D3[6:0]}
C {devices/lab_pin.sym} 2220 -280 2 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MSP3[6:0] l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 2 0 {name=l60 lab=D3[6:0]}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l61 lab=CCB3}
C {devices/lab_pin.sym} 2220 -370 2 0 {name=l62 lab=D[6:0]}
C {devices/lab_pin.sym} 2220 -400 2 0 {name=l63 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2400 -340 0 0 {name=CN3[6:0] model=cap_cmim w=5.18u l=5.18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -370 0 0 {name=l64 lab=ELEM}
C {devices/lab_pin.sym} 2400 -310 0 0 {name=l65 lab=D3[6:0]}
C {sg13g2_pr/cap_cmim.sym} 2600 -340 0 0 {name=CP3[6:0] model=cap_cmim w=5.18u l=5.18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -370 0 0 {name=l66 lab=VP}
C {devices/lab_pin.sym} 2600 -310 0 0 {name=l67 lab=D3[6:0]}
T {part switched by cc3} 2240 -410 0 0 0 0.2 0.2 {}
T {half unit: at VREFP while the clamp holds VP, so that y = 3 leaves VP half a level below VCM} 0 0 0 0 0 0.25 0.25 {}
T {Its parts follow the same bits, which keeps it half of the level at every code.} 0 40 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MHDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 2 0 {name=l68 lab=HB}
C {devices/lab_pin.sym} -20 320 0 0 {name=l69 lab=HALF}
C {devices/lab_pin.sym} 20 350 2 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 20 320 2 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MHDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l72 lab=VDDA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l73 lab=HALF}
C {devices/lab_pin.sym} 20 230 2 0 {name=l74 lab=HB}
C {devices/lab_pin.sym} 20 200 2 0 {name=l75 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MHRN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 290 2 0 {name=l76 lab=DH}
C {devices/lab_pin.sym} 280 320 0 0 {name=l77 lab=HB}
C {devices/lab_pin.sym} 320 350 2 0 {name=l78 lab=VREFN}
C {devices/lab_pin.sym} 320 320 2 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MHRP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l80 lab=VREFP}
C {devices/lab_pin.sym} 280 200 0 0 {name=l81 lab=HB}
C {devices/lab_pin.sym} 320 230 2 0 {name=l82 lab=DH}
C {devices/lab_pin.sym} 320 200 2 0 {name=l83 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=CHN0 model=cap_cmim w=5.05u l=5.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l84 lab=ELEM}
C {devices/lab_pin.sym} 600 290 0 0 {name=l85 lab=DH}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CHP0 model=cap_cmim w=5.05u l=5.05u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l86 lab=VP}
C {devices/lab_pin.sym} 800 290 0 0 {name=l87 lab=DH}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MHSN5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 2 0 {name=l88 lab=DH}
C {devices/lab_pin.sym} 980 320 0 0 {name=l89 lab=CC5}
C {devices/lab_pin.sym} 1020 350 2 0 {name=l90 lab=DH5}
C {devices/lab_pin.sym} 1020 320 2 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MHSP5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l92 lab=DH5}
C {devices/lab_pin.sym} 980 200 0 0 {name=l93 lab=CCB5}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l94 lab=DH}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l95 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CHN5 model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l96 lab=ELEM}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l97 lab=DH5}
C {sg13g2_pr/cap_cmim.sym} 1400 260 0 0 {name=CHP5 model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l98 lab=VP}
C {devices/lab_pin.sym} 1400 290 0 0 {name=l99 lab=DH5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MHSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 2 0 {name=l100 lab=DH}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l101 lab=CC4}
C {devices/lab_pin.sym} 1620 350 2 0 {name=l102 lab=DH4}
C {devices/lab_pin.sym} 1620 320 2 0 {name=l103 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MHSP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l104 lab=DH4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l105 lab=CCB4}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l106 lab=DH}
C {devices/lab_pin.sym} 1620 200 2 0 {name=l107 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=CHN4 model=cap_cmim w=5.48u l=5.48u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l108 lab=ELEM}
C {devices/lab_pin.sym} 1800 290 0 0 {name=l109 lab=DH4}
C {sg13g2_pr/cap_cmim.sym} 2000 260 0 0 {name=CHP4 model=cap_cmim w=5.48u l=5.48u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l110 lab=VP}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l111 lab=DH4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 320 0 0 {name=MHSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 290 2 0 {name=l112 lab=DH}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l113 lab=CC3}
C {devices/lab_pin.sym} 2220 350 2 0 {name=l114 lab=DH3}
C {devices/lab_pin.sym} 2220 320 2 0 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MHSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 2 0 {name=l116 lab=DH3}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l117 lab=CCB3}
C {devices/lab_pin.sym} 2220 230 2 0 {name=l118 lab=DH}
C {devices/lab_pin.sym} 2220 200 2 0 {name=l119 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2400 260 0 0 {name=CHN3 model=cap_cmim w=3.64u l=3.64u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l120 lab=ELEM}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l121 lab=DH3}
C {sg13g2_pr/cap_cmim.sym} 2600 260 0 0 {name=CHP3 model=cap_cmim w=3.64u l=3.64u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l122 lab=VP}
C {devices/lab_pin.sym} 2600 290 0 0 {name=l123 lab=DH3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MEN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l124 lab=CCB5}
C {devices/lab_pin.sym} 980 600 0 0 {name=l125 lab=CC5}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MEP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 450 2 0 {name=l128 lab=VDDA}
C {devices/lab_pin.sym} 980 480 0 0 {name=l129 lab=CC5}
C {devices/lab_pin.sym} 1020 510 2 0 {name=l130 lab=CCB5}
C {devices/lab_pin.sym} 1020 480 2 0 {name=l131 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MEN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 2 0 {name=l132 lab=CCB4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l133 lab=CC4}
C {devices/lab_pin.sym} 1620 630 2 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1620 600 2 0 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MEP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 450 2 0 {name=l136 lab=VDDA}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l137 lab=CC4}
C {devices/lab_pin.sym} 1620 510 2 0 {name=l138 lab=CCB4}
C {devices/lab_pin.sym} 1620 480 2 0 {name=l139 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MEN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 2 0 {name=l140 lab=CCB3}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l141 lab=CC3}
C {devices/lab_pin.sym} 2220 630 2 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2220 600 2 0 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 480 0 0 {name=MEP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 450 2 0 {name=l144 lab=VDDA}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l145 lab=CC3}
C {devices/lab_pin.sym} 2220 510 2 0 {name=l146 lab=CCB3}
C {devices/lab_pin.sym} 2220 480 2 0 {name=l147 lab=VDDA}
T {gate enables} 1040 470 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CDECP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l148 lab=VREFP}
C {devices/lab_pin.sym} 0 830 0 0 {name=l149 lab=VSS}
T {2 pF local decoupling} 40 790 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=CDECN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l150 lab=VREFN}
C {devices/lab_pin.sym} 200 830 0 0 {name=l151 lab=VSS}
T {2 pF local decoupling} 240 790 0 0 0 0.2 0.2 {}
