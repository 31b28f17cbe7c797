v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The dc path across the feedback is a pmos and an nmos in series, each in weak} -400 -200 0 0 0.3 0.3 {}
T {inversion with its gate set by a replica at VCM. It carries about 1 nA at most either way,} -400 -175 0 0 0.3 0.3 {}
T {so the output swing sees a small symmetric current and leakage on X moves OUT by a few mV.} -400 -150 0 0 0.3 0.3 {}
T {Idle feedback sections are shorted to OUT, not parked at VCM, so no signal current enters VCM.} -400 -125 0 0 0.3 0.3 {}
T {RST closes a switch from OUT to X, so OUT settles on X, and so on VCM, within a few hundred ns at any corner.} -400 -100 0 0 0.3 0.3 {}
T {The dc path alone takes microseconds when cold at 1.08 V, because its gates can reach only VDDA/2 from its channel.} -400 -87 0 0 0.3 0.3 {}
T {CCX is in while RST is high, as the loop closed through the switch oscillates at 24 db on CC alone.} -400 -74 0 0 0.3 0.3 {}
T {The feedback switches have their wells on VDDA, because a parked section holds their drains at OUT.} -400 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {diode for the 10 ua bias} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=2u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {tail of 100 ua, l for matching} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=2u w=88u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {230 ua sink, low vdsat at 0.21 v} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {l of 1 um for first stage gain} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matched to m1} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {same density as m6 for zero offset} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {same density as m6 for zero offset} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=M6 l=0.5u w=72u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 260 0 0 {name=l30 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 260 0 0 {name=l32 sig_type=std_logic lab=VDDA}
T {wide for low vdsat at 0.87 v} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=RZ w=0.5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 230 0 0 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 800 290 0 0 {name=l34 sig_type=std_logic lab=CZ}
T {nulling resistor moves the zero left} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CC model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l35 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1200 290 0 0 {name=l36 sig_type=std_logic lab=OUT}
T {miller cap alone at 24 db} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=CCX model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l37 sig_type=std_logic lab=CZX}
C {lab_pin.sym} 1600 290 0 0 {name=l38 sig_type=std_logic lab=OUT}
T {added at 6 to 18 db and in reset, sized for margin at ss cold} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MCS l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l39 sig_type=std_logic lab=CZX}
C {lab_pin.sym} 1980 260 0 0 {name=l40 sig_type=std_logic lab=CZON}
C {lab_pin.sym} 2020 290 0 0 {name=l41 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 2020 260 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {on at 6 to 18 db and in reset} 1940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l43 sig_type=std_logic lab=CZX}
C {lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=CZOFF}
C {lab_pin.sym} 20 550 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {holds the idle plate at vss} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=CIN model=cap_cmim w=4.03u l=4.03u m=16 spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 550 0 0 {name=l48 sig_type=std_logic lab=IN}
T {sixteen 25 ff units, 0.4 pf input} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=CF0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 800 550 0 0 {name=l50 sig_type=std_logic lab=OUT}
T {one unit, always in the feedback} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CF1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l51 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1200 550 0 0 {name=l52 sig_type=std_logic lab=OUT}
T {one unit, in below 24 db} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MS1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l53 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1580 520 0 0 {name=l54 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1620 490 0 0 {name=l55 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 520 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {well on vdda, off and reverse biased at any out} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MPP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l57 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1980 520 0 0 {name=l58 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 2020 490 0 0 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2020 520 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {shorts the idle section to out} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MPN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 sig_type=std_logic lab=T1}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 20 810 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 780 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {shorts the idle section to out} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=CF2 model=cap_cmim w=4.03u l=4.03u m=2 spiceprefix=X}
C {lab_pin.sym} 400 750 0 0 {name=l65 sig_type=std_logic lab=T2}
C {lab_pin.sym} 400 810 0 0 {name=l66 sig_type=std_logic lab=OUT}
T {two units, in at 6 and 12 db} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MS2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l67 sig_type=std_logic lab=T2}
C {lab_pin.sym} 780 780 0 0 {name=l68 sig_type=std_logic lab=G1}
C {lab_pin.sym} 820 750 0 0 {name=l69 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 780 0 0 {name=l70 sig_type=std_logic lab=VDDA}
T {ron small against its section, well on vdda} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MPP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l71 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1180 780 0 0 {name=l72 sig_type=std_logic lab=PARK2}
C {lab_pin.sym} 1220 750 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 780 0 0 {name=l74 sig_type=std_logic lab=VDDA}
T {shorts the idle section to out} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MPN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l75 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1580 780 0 0 {name=l76 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1620 810 0 0 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 780 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {shorts the idle section to out} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 780 0 0 {name=CF3 model=cap_cmim w=4.03u l=4.03u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l79 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2000 810 0 0 {name=l80 sig_type=std_logic lab=OUT}
T {four units, in at 6 db only} 1940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MS3 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l81 sig_type=std_logic lab=T3}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 20 1010 0 0 {name=l83 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1040 0 0 {name=l84 sig_type=std_logic lab=VDDA}
T {ron small against its section, well on vdda} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=MPP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l85 sig_type=std_logic lab=T3}
C {lab_pin.sym} 380 1040 0 0 {name=l86 sig_type=std_logic lab=PARK3}
C {lab_pin.sym} 420 1010 0 0 {name=l87 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 1040 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {shorts the idle section to out} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MPN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l89 sig_type=std_logic lab=T3}
C {lab_pin.sym} 780 1040 0 0 {name=l90 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 820 1070 0 0 {name=l91 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 1040 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {shorts the idle section to out} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MKP l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l93 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1180 1040 0 0 {name=l94 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1220 1070 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1040 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {about 150 na for the pmos replica} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MRP l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l97 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1580 1040 0 0 {name=l98 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1620 1010 0 0 {name=l99 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 1040 0 0 {name=l100 sig_type=std_logic lab=VCM}
T {replica sets the pmos dc path gate} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MKD l=7.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l101 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 1980 1040 0 0 {name=l102 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 1070 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1040 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {about 150 na for the mirror} 1940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MKR l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l105 sig_type=std_logic lab=PBR}
C {lab_pin.sym} -20 1300 0 0 {name=l106 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 20 1270 0 0 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1300 0 0 {name=l108 sig_type=std_logic lab=VDDA}
T {mirror diode for the nmos replica} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MKN l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 0 {name=l109 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 380 1300 0 0 {name=l110 sig_type=std_logic lab=PBR}
C {lab_pin.sym} 420 1270 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1300 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {sources the nmos replica current} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MRN l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l113 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 780 1300 0 0 {name=l114 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 820 1330 0 0 {name=l115 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 1300 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {replica sets the nmos dc path gate} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MFP l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l117 sig_type=std_logic lab=PRM}
C {lab_pin.sym} 1180 1300 0 0 {name=l118 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 1220 1270 0 0 {name=l119 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 1300 0 0 {name=l120 sig_type=std_logic lab=VCM}
T {weak inversion, about 1 na at most} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MFN l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l121 sig_type=std_logic lab=PRM}
C {lab_pin.sym} 1580 1300 0 0 {name=l122 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1620 1330 0 0 {name=l123 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {weak inversion, about 1 na at most} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MDH l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l125 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1980 1300 0 0 {name=l126 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2020 1270 0 0 {name=l127 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 1300 0 0 {name=l128 sig_type=std_logic lab=VDDA}
T {copy of m6, trips when out rails high} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MSH l=2u w=1.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l129 sig_type=std_logic lab=SH}
C {lab_pin.sym} -20 1560 0 0 {name=l130 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 1590 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {twice the copy current} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=MDL l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l133 sig_type=std_logic lab=SL}
C {lab_pin.sym} 380 1560 0 0 {name=l134 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 1530 0 0 {name=l135 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 1560 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {copy of m6, trips when out rails low} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=MSL l=2u w=0.48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l137 sig_type=std_logic lab=SL}
C {lab_pin.sym} 780 1560 0 0 {name=l138 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 1590 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1560 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {half the copy current} 740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MLIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l141 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1180 1560 0 0 {name=l142 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1220 1530 0 0 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1560 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1140 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MLIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l145 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 1580 1560 0 0 {name=l146 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1620 1590 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1560 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {minimum size logic} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=MSRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l149 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 1980 1560 0 0 {name=l150 sig_type=std_logic lab=SH}
C {lab_pin.sym} 2020 1530 0 0 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 1560 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MSRP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l153 sig_type=std_logic lab=SATB}
C {lab_pin.sym} -20 1820 0 0 {name=l154 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 20 1790 0 0 {name=l155 sig_type=std_logic lab=SRN}
C {lab_pin.sym} 20 1820 0 0 {name=l156 sig_type=std_logic lab=VDDA}
T {minimum size logic} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=MSRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l157 sig_type=std_logic lab=SATB}
C {lab_pin.sym} 380 1820 0 0 {name=l158 sig_type=std_logic lab=SH}
C {lab_pin.sym} 420 1850 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1820 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {minimum size logic} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=MSRN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 0 {name=l161 sig_type=std_logic lab=SATB}
C {lab_pin.sym} 780 1820 0 0 {name=l162 sig_type=std_logic lab=SLB}
C {lab_pin.sym} 820 1850 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1820 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {minimum size logic} 740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MSIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 0 {name=l165 sig_type=std_logic lab=SAT}
C {lab_pin.sym} 1180 1820 0 0 {name=l166 sig_type=std_logic lab=SATB}
C {lab_pin.sym} 1220 1790 0 0 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1820 0 0 {name=l168 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1140 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MSIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l169 sig_type=std_logic lab=SAT}
C {lab_pin.sym} 1580 1820 0 0 {name=l170 sig_type=std_logic lab=SATB}
C {lab_pin.sym} 1620 1850 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1820 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {minimum size logic} 1540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=MUN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l173 sig_type=std_logic lab=VGN}
C {lab_pin.sym} 1980 1820 0 0 {name=l174 sig_type=std_logic lab=SATB}
C {lab_pin.sym} 2020 1790 0 0 {name=l175 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 1820 0 0 {name=l176 sig_type=std_logic lab=VDDA}
T {turns the dc path on while railed} 1940 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MUP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l177 sig_type=std_logic lab=VGP}
C {lab_pin.sym} -20 2080 0 0 {name=l178 sig_type=std_logic lab=SAT}
C {lab_pin.sym} 20 2110 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {turns the dc path on while railed} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=MRSTI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l181 sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 380 2080 0 0 {name=l182 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 2110 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2080 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {minimum size logic} 340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MRSTIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2110 0 0 {name=l185 sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 780 2080 0 0 {name=l186 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 2050 0 0 {name=l187 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 2080 0 0 {name=l188 sig_type=std_logic lab=VDDA}
T {minimum size logic} 740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=MNDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l197 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 1980 2080 0 0 {name=l198 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2020 2050 0 0 {name=l199 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 2080 0 0 {name=l200 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1940 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MNDP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l201 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} -20 2340 0 0 {name=l202 sig_type=std_logic lab=G0}
C {lab_pin.sym} 20 2310 0 0 {name=l203 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2340 0 0 {name=l204 sig_type=std_logic lab=VDDA}
T {minimum size logic} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=MNDN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l205 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 380 2340 0 0 {name=l206 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 2370 0 0 {name=l207 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 420 2340 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {minimum size logic} 340 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2340 0 0 {name=MNDN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2310 0 0 {name=l209 sig_type=std_logic lab=NAND}
C {lab_pin.sym} 780 2340 0 0 {name=l210 sig_type=std_logic lab=G0}
C {lab_pin.sym} 820 2370 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2340 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {minimum size logic} 740 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l213 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1180 2340 0 0 {name=l214 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 1220 2310 0 0 {name=l215 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 2340 0 0 {name=l216 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1140 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l217 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1580 2340 0 0 {name=l218 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 1620 2370 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2340 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {minimum size logic} 1540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l221 sig_type=std_logic lab=PARK2}
C {lab_pin.sym} 1980 2340 0 0 {name=l222 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2020 2310 0 0 {name=l223 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 2340 0 0 {name=l224 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1940 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l225 sig_type=std_logic lab=PARK2}
C {lab_pin.sym} -20 2600 0 0 {name=l226 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 2630 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {minimum size logic} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MNRP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=l229 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 380 2600 0 0 {name=l230 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 2570 0 0 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 2600 0 0 {name=l232 sig_type=std_logic lab=VDDA}
T {minimum size logic} 340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2600 0 0 {name=MNRP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2630 0 0 {name=l233 sig_type=std_logic lab=PARK3}
C {lab_pin.sym} 780 2600 0 0 {name=l234 sig_type=std_logic lab=G0}
C {lab_pin.sym} 820 2570 0 0 {name=l235 sig_type=std_logic lab=NOR}
C {lab_pin.sym} 820 2600 0 0 {name=l236 sig_type=std_logic lab=VDDA}
T {minimum size logic} 740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNRN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l237 sig_type=std_logic lab=PARK3}
C {lab_pin.sym} 1180 2600 0 0 {name=l238 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1220 2630 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2600 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {minimum size logic} 1140 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MNRN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l241 sig_type=std_logic lab=PARK3}
C {lab_pin.sym} 1580 2600 0 0 {name=l242 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1620 2630 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2600 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {minimum size logic} 1540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2630 0 0 {name=l245 sig_type=std_logic lab=ON3}
C {lab_pin.sym} 1980 2600 0 0 {name=l246 sig_type=std_logic lab=PARK3}
C {lab_pin.sym} 2020 2570 0 0 {name=l247 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 2600 0 0 {name=l248 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l249 sig_type=std_logic lab=ON3}
C {lab_pin.sym} -20 2860 0 0 {name=l250 sig_type=std_logic lab=PARK3}
C {lab_pin.sym} 20 2890 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {minimum size logic} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MRSXP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 0 {name=l300 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 2080 0 0 {name=l301 sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 1220 2050 0 0 {name=l302 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 2080 0 0 {name=l303 sig_type=std_logic lab=VDDA}
T {reset switch, well on vdda like ms1} 1140 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MRSXN l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l304 sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 2080 0 0 {name=l305 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 2110 0 0 {name=l306 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1620 2080 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {cancels part of the injection of mrsxp} 1540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2860 0 0 {name=MCNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2890 0 0 {name=l308 sig_type=std_logic lab=CZOFF}
C {lab_pin.sym} 380 2860 0 0 {name=l309 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 420 2830 0 0 {name=l310 sig_type=std_logic lab=CZR}
C {lab_pin.sym} 420 2860 0 0 {name=l311 sig_type=std_logic lab=VDDA}
T {minimum size logic} 340 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2860 0 0 {name=MCNP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2890 0 0 {name=l312 sig_type=std_logic lab=CZR}
C {lab_pin.sym} 780 2860 0 0 {name=l313 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 2830 0 0 {name=l314 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 2860 0 0 {name=l315 sig_type=std_logic lab=VDDA}
T {minimum size logic} 740 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=MCNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 0 {name=l316 sig_type=std_logic lab=CZOFF}
C {lab_pin.sym} 1180 2860 0 0 {name=l317 sig_type=std_logic lab=PARK1}
C {lab_pin.sym} 1220 2890 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2860 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {minimum size logic} 1140 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=MCNN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=l320 sig_type=std_logic lab=CZOFF}
C {lab_pin.sym} 1580 2860 0 0 {name=l321 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 2890 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2860 0 0 {name=l323 sig_type=std_logic lab=VSS}
T {minimum size logic} 1540 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2860 0 0 {name=MCIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2890 0 0 {name=l324 sig_type=std_logic lab=CZON}
C {lab_pin.sym} 1980 2860 0 0 {name=l325 sig_type=std_logic lab=CZOFF}
C {lab_pin.sym} 2020 2830 0 0 {name=l326 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 2860 0 0 {name=l327 sig_type=std_logic lab=VDDA}
T {minimum size logic} 1940 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MCIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l328 sig_type=std_logic lab=CZON}
C {lab_pin.sym} -20 3120 0 0 {name=l329 sig_type=std_logic lab=CZOFF}
C {lab_pin.sym} 20 3150 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l331 sig_type=std_logic lab=VSS}
T {minimum size logic} -60 3170 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 120 -300 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 -300 0 0 {name=p3 lab=IN}
C {ipin.sym} 360 -300 0 0 {name=p4 lab=VCM}
C {opin.sym} 480 -300 0 0 {name=p5 lab=OUT}
C {ipin.sym} 600 -300 0 0 {name=p6 lab=G1}
C {ipin.sym} 720 -300 0 0 {name=p7 lab=G0}
C {ipin.sym} 840 -300 0 0 {name=p8 lab=IB}
C {ipin.sym} 960 -300 0 0 {name=p9 lab=RST}
