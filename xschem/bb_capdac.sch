v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=delay1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {long l sets the refresh length} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDDD}
T {long l sets the refresh length} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {long l sets the refresh length} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MD2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=delay1}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDD}
T {long l sets the refresh length} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MD3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {long l sets the refresh length} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MD3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDDD}
T {long l sets the refresh length} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MD4N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=delay4}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {long l sets the refresh length} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MD4P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l29 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 380 260 0 0 {name=l30 sig_type=std_logic lab=delay3}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 260 0 0 {name=l32 sig_type=std_logic lab=VDDD}
T {long l sets the refresh length} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MD5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=delay4_bar}
C {lab_pin.sym} 780 260 0 0 {name=l34 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {sharpens the delayed edge} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MD5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l37 sig_type=std_logic lab=delay4_bar}
C {lab_pin.sym} 1180 260 0 0 {name=l38 sig_type=std_logic lab=delay4}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 260 0 0 {name=l40 sig_type=std_logic lab=VDDD}
T {sharpens the delayed edge} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MD6N l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 1580 260 0 0 {name=l42 sig_type=std_logic lab=delay4_bar}
C {lab_pin.sym} 1620 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {bits wait for the switch to open} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=MD6P l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l45 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 1980 260 0 0 {name=l46 sig_type=std_logic lab=delay4_bar}
C {lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 260 0 0 {name=l48 sig_type=std_logic lab=VDDD}
T {bits wait for the switch to open} 1940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MD7N l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=delay7}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bits wait for the switch to open} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MD7P l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l53 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 380 520 0 0 {name=l54 sig_type=std_logic lab=delay6}
C {lab_pin.sym} 420 490 0 0 {name=l55 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 520 0 0 {name=l56 sig_type=std_logic lab=VDDD}
T {bits wait for the switch to open} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MZNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l57 sig_type=std_logic lab=refresh}
C {lab_pin.sym} 780 520 0 0 {name=l58 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 820 550 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {refresh pulse after the falling edge} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MZNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l61 sig_type=std_logic lab=refresh}
C {lab_pin.sym} 1180 520 0 0 {name=l62 sig_type=std_logic lab=delay4_bar}
C {lab_pin.sym} 1220 550 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {refresh pulse after the falling edge} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MZPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l65 sig_type=std_logic lab=mz_stack}
C {lab_pin.sym} 1580 520 0 0 {name=l66 sig_type=std_logic lab=delay2}
C {lab_pin.sym} 1620 490 0 0 {name=l67 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 520 0 0 {name=l68 sig_type=std_logic lab=VDDD}
T {refresh pulse after the falling edge} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MZPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l69 sig_type=std_logic lab=mz_stack2}
C {lab_pin.sym} 1980 520 0 0 {name=l70 sig_type=std_logic lab=delay4_bar}
C {lab_pin.sym} 2020 490 0 0 {name=l71 sig_type=std_logic lab=mz_stack}
C {lab_pin.sym} 2020 520 0 0 {name=l72 sig_type=std_logic lab=VDDD}
T {refresh pulse after the falling edge} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MZNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=refresh}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 810 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {no refresh from vcm while cal} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MZPC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l77 sig_type=std_logic lab=refresh}
C {lab_pin.sym} 380 780 0 0 {name=l78 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 750 0 0 {name=l79 sig_type=std_logic lab=mz_stack2}
C {lab_pin.sym} 420 780 0 0 {name=l80 sig_type=std_logic lab=VDDD}
T {no refresh from vcm while cal} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MZRNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l81 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 780 780 0 0 {name=l82 sig_type=std_logic lab=refresh}
C {lab_pin.sym} 820 810 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {reset holds the plates at vcm} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MZRNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l85 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 1180 780 0 0 {name=l86 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 810 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 780 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {reset holds the plates at vcm} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=MZRPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l89 sig_type=std_logic lab=mzr_stack}
C {lab_pin.sym} 1580 780 0 0 {name=l90 sig_type=std_logic lab=refresh}
C {lab_pin.sym} 1620 750 0 0 {name=l91 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 780 0 0 {name=l92 sig_type=std_logic lab=VDDD}
T {reset holds the plates at vcm} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 780 0 0 {name=MZRPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 0 {name=l93 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 1980 780 0 0 {name=l94 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2020 750 0 0 {name=l95 sig_type=std_logic lab=mzr_stack}
C {lab_pin.sym} 2020 780 0 0 {name=l96 sig_type=std_logic lab=VDDD}
T {reset holds the plates at vcm} 1940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MZIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 sig_type=std_logic lab=zero}
C {lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 20 1070 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {opens both switches at once} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=MZIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l101 sig_type=std_logic lab=zero}
C {lab_pin.sym} 380 1040 0 0 {name=l102 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 420 1010 0 0 {name=l103 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 1040 0 0 {name=l104 sig_type=std_logic lab=VDDD}
T {opens both switches at once} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MFNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l105 sig_type=std_logic lab=neutral}
C {lab_pin.sym} 780 1040 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 1070 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1040 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {bits at code 3 around the refresh} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MFNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l109 sig_type=std_logic lab=neutral}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 1220 1070 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1040 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {bits at code 3 around the refresh} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=MFPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l113 sig_type=std_logic lab=mf_stack}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 1010 0 0 {name=l115 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 sig_type=std_logic lab=VDDD}
T {bits at code 3 around the refresh} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=MFPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l117 sig_type=std_logic lab=neutral}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 sig_type=std_logic lab=delay7}
C {lab_pin.sym} 2020 1010 0 0 {name=l119 sig_type=std_logic lab=mf_stack}
C {lab_pin.sym} 2020 1040 0 0 {name=l120 sig_type=std_logic lab=VDDD}
T {bits at code 3 around the refresh} 1940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MFRNA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=neutral}
C {lab_pin.sym} 20 1330 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {reset holds code 3} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MFRNB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l125 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 380 1300 0 0 {name=l126 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 1330 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {reset holds code 3} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MFRPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l129 sig_type=std_logic lab=mfr_stack}
C {lab_pin.sym} 780 1300 0 0 {name=l130 sig_type=std_logic lab=neutral}
C {lab_pin.sym} 820 1270 0 0 {name=l131 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 1300 0 0 {name=l132 sig_type=std_logic lab=VDDD}
T {reset holds code 3} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MFRPB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l133 sig_type=std_logic lab=mfr_stack2}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 1270 0 0 {name=l135 sig_type=std_logic lab=mfr_stack}
C {lab_pin.sym} 1220 1300 0 0 {name=l136 sig_type=std_logic lab=VDDD}
T {reset holds code 3} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MFRNC l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l137 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 1580 1300 0 0 {name=l138 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1620 1330 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {cal holds the bits neutral} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MFRPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l141 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 1980 1300 0 0 {name=l142 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2020 1270 0 0 {name=l143 sig_type=std_logic lab=mfr_stack2}
C {lab_pin.sym} 2020 1300 0 0 {name=l144 sig_type=std_logic lab=VDDD}
T {cal holds the bits neutral} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MFIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l145 sig_type=std_logic lab=force}
C {lab_pin.sym} -20 1560 0 0 {name=l146 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 20 1590 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {drives the offset capacitor} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=MFIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l149 sig_type=std_logic lab=force}
C {lab_pin.sym} 380 1560 0 0 {name=l150 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 420 1530 0 0 {name=l151 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 1560 0 0 {name=l152 sig_type=std_logic lab=VDDD}
T {drives the offset capacitor} 340 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=MCIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l153 sig_type=std_logic lab=cal_bar}
C {lab_pin.sym} 780 1560 0 0 {name=l154 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 820 1590 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1560 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {minimum size logic} 740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MCIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 0 {name=l157 sig_type=std_logic lab=cal_bar}
C {lab_pin.sym} 1180 1560 0 0 {name=l158 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1220 1530 0 0 {name=l159 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 1560 0 0 {name=l160 sig_type=std_logic lab=VDDD}
T {minimum size logic} 1140 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MSNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l161 sig_type=std_logic lab=sample_window}
C {lab_pin.sym} 1580 1560 0 0 {name=l162 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 1590 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1560 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {sample through the low clock phase} 1540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=MSNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l165 sig_type=std_logic lab=sample_window}
C {lab_pin.sym} 1980 1560 0 0 {name=l166 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2020 1590 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1560 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {hold stops the refresh} 1940 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MSND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l169 sig_type=std_logic lab=sample_window}
C {lab_pin.sym} -20 1820 0 0 {name=l170 sig_type=std_logic lab=cal_bar}
C {lab_pin.sym} 20 1850 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {only while cal} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=MSPA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l173 sig_type=std_logic lab=ms_stack1}
C {lab_pin.sym} 380 1820 0 0 {name=l174 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 1790 0 0 {name=l175 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 1820 0 0 {name=l176 sig_type=std_logic lab=VDDD}
T {three in series, wide} 340 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=MSPC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l177 sig_type=std_logic lab=ms_stack3}
C {lab_pin.sym} 780 1820 0 0 {name=l178 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 1790 0 0 {name=l179 sig_type=std_logic lab=ms_stack1}
C {lab_pin.sym} 820 1820 0 0 {name=l180 sig_type=std_logic lab=VDDD}
T {three in series, wide} 740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MSPD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 0 {name=l181 sig_type=std_logic lab=sample_window}
C {lab_pin.sym} 1180 1820 0 0 {name=l182 sig_type=std_logic lab=cal_bar}
C {lab_pin.sym} 1220 1790 0 0 {name=l183 sig_type=std_logic lab=ms_stack3}
C {lab_pin.sym} 1220 1820 0 0 {name=l184 sig_type=std_logic lab=VDDD}
T {three in series, wide} 1140 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MSBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l185 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 1580 1820 0 0 {name=l186 sig_type=std_logic lab=sample_window}
C {lab_pin.sym} 1620 1850 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1820 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {minimum size logic} 1540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=MSBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l189 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 1980 1820 0 0 {name=l190 sig_type=std_logic lab=sample_window}
C {lab_pin.sym} 2020 1790 0 0 {name=l191 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2020 1820 0 0 {name=l192 sig_type=std_logic lab=VDDD}
T {minimum size logic} 1940 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MSIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l193 sig_type=std_logic lab=sample}
C {lab_pin.sym} -20 2080 0 0 {name=l194 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 20 2110 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {drives both sample switches} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=MSIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2110 0 0 {name=l197 sig_type=std_logic lab=sample}
C {lab_pin.sym} 380 2080 0 0 {name=l198 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 420 2050 0 0 {name=l199 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 2080 0 0 {name=l200 sig_type=std_logic lab=VDDD}
T {drives both sample switches} 340 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MG0NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2050 0 0 {name=l201 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 780 2080 0 0 {name=l202 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 820 2110 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2080 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {bit high during refresh} 740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MG0NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l205 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1180 2080 0 0 {name=l206 sig_type=std_logic lab=force}
C {lab_pin.sym} 1220 2110 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2080 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {bit high during refresh} 1140 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MG0PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=l209 sig_type=std_logic lab=mg0_stack}
C {lab_pin.sym} 1580 2080 0 0 {name=l210 sig_type=std_logic lab=Y0}
C {lab_pin.sym} 1620 2050 0 0 {name=l211 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1620 2080 0 0 {name=l212 sig_type=std_logic lab=VDDD}
T {bit high during refresh} 1540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=MG0PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l213 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1980 2080 0 0 {name=l214 sig_type=std_logic lab=force}
C {lab_pin.sym} 2020 2050 0 0 {name=l215 sig_type=std_logic lab=mg0_stack}
C {lab_pin.sym} 2020 2080 0 0 {name=l216 sig_type=std_logic lab=VDDD}
T {bit high during refresh} 1940 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MG1NA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l217 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} -20 2340 0 0 {name=l218 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 20 2370 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {bit high during refresh} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2340 0 0 {name=MG1NB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l221 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 380 2340 0 0 {name=l222 sig_type=std_logic lab=force}
C {lab_pin.sym} 420 2370 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2340 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {bit high during refresh} 340 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2340 0 0 {name=MG1PA l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l225 sig_type=std_logic lab=mg1_stack}
C {lab_pin.sym} 780 2340 0 0 {name=l226 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 820 2310 0 0 {name=l227 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 2340 0 0 {name=l228 sig_type=std_logic lab=VDDD}
T {bit high during refresh} 740 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MG1PB l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l229 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1180 2340 0 0 {name=l230 sig_type=std_logic lab=force}
C {lab_pin.sym} 1220 2310 0 0 {name=l231 sig_type=std_logic lab=mg1_stack}
C {lab_pin.sym} 1220 2340 0 0 {name=l232 sig_type=std_logic lab=VDDD}
T {bit high during refresh} 1140 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2340 0 0 {name=MG2NA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2310 0 0 {name=l233 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 1580 2340 0 0 {name=l234 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1620 2370 0 0 {name=l235 sig_type=std_logic lab=mg2_stack}
C {lab_pin.sym} 1620 2340 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {bit low during refresh} 1540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2340 0 0 {name=MG2NB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2310 0 0 {name=l237 sig_type=std_logic lab=mg2_stack}
C {lab_pin.sym} 1980 2340 0 0 {name=l238 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 2020 2370 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2340 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {bit low during refresh} 1940 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MG2PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l241 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} -20 2600 0 0 {name=l242 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 20 2570 0 0 {name=l243 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 2600 0 0 {name=l244 sig_type=std_logic lab=VDDD}
T {bit low during refresh} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=MG2PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2630 0 0 {name=l245 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 380 2600 0 0 {name=l246 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 420 2570 0 0 {name=l247 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 420 2600 0 0 {name=l248 sig_type=std_logic lab=VDDD}
T {bit low during refresh} 340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=MB0N l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 0 {name=l249 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 780 2600 0 0 {name=l250 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 820 2630 0 0 {name=l251 sig_type=std_logic lab=VQN}
C {lab_pin.sym} 820 2600 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {one unit per side in 0.2 ns} 740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MB0P l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2630 0 0 {name=l253 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 1180 2600 0 0 {name=l254 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 1220 2570 0 0 {name=l255 sig_type=std_logic lab=VQP}
C {lab_pin.sym} 1220 2600 0 0 {name=l256 sig_type=std_logic lab=VQP}
T {one unit per side in 0.2 ns} 1140 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MB1N l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 0 {name=l257 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 1580 2600 0 0 {name=l258 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 1620 2630 0 0 {name=l259 sig_type=std_logic lab=VQN}
C {lab_pin.sym} 1620 2600 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {two units per side in 0.2 ns} 1540 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=MB1P l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2630 0 0 {name=l261 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 1980 2600 0 0 {name=l262 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 2020 2570 0 0 {name=l263 sig_type=std_logic lab=VQP}
C {lab_pin.sym} 2020 2600 0 0 {name=l264 sig_type=std_logic lab=VQP}
T {two units per side in 0.2 ns} 1940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MB2N l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l265 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} -20 2860 0 0 {name=l266 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 20 2890 0 0 {name=l267 sig_type=std_logic lab=VQN}
C {lab_pin.sym} 20 2860 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {four units per side in 0.2 ns} -60 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2860 0 0 {name=MB2P l=0.13u w=8.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2890 0 0 {name=l269 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 380 2860 0 0 {name=l270 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 420 2830 0 0 {name=l271 sig_type=std_logic lab=VQP}
C {lab_pin.sym} 420 2860 0 0 {name=l272 sig_type=std_logic lab=VQP}
T {four units per side in 0.2 ns} 340 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=MBHN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 0 {name=l273 sig_type=std_logic lab=bottom_half}
C {lab_pin.sym} 780 2860 0 0 {name=l274 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 820 2890 0 0 {name=l275 sig_type=std_logic lab=VQN}
C {lab_pin.sym} 820 2860 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {high in refresh, low in compare} 740 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MBHP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2890 0 0 {name=l277 sig_type=std_logic lab=bottom_half}
C {lab_pin.sym} 1180 2860 0 0 {name=l278 sig_type=std_logic lab=force_bar}
C {lab_pin.sym} 1220 2830 0 0 {name=l279 sig_type=std_logic lab=VQP}
C {lab_pin.sym} 1220 2860 0 0 {name=l280 sig_type=std_logic lab=VQP}
T {high in refresh, low in compare} 1140 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=MBON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 0 {name=l281 sig_type=std_logic lab=bottom_offset}
C {lab_pin.sym} 1580 2860 0 0 {name=l282 sig_type=std_logic lab=force}
C {lab_pin.sym} 1620 2890 0 0 {name=l283 sig_type=std_logic lab=VQN}
C {lab_pin.sym} 1620 2860 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {low in refresh, high in compare} 1540 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2860 0 0 {name=MBOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2890 0 0 {name=l285 sig_type=std_logic lab=bottom_offset}
C {lab_pin.sym} 1980 2860 0 0 {name=l286 sig_type=std_logic lab=force}
C {lab_pin.sym} 2020 2830 0 0 {name=l287 sig_type=std_logic lab=VQP}
C {lab_pin.sym} 2020 2860 0 0 {name=l288 sig_type=std_logic lab=VQP}
T {low in refresh, high in compare} 1940 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MSH l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l289 sig_type=std_logic lab=THI}
C {lab_pin.sym} -20 3120 0 0 {name=l290 sig_type=std_logic lab=zero}
C {lab_pin.sym} 20 3150 0 0 {name=l291 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 3120 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {l of 0.3 um conducts best when cold} -60 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3120 0 0 {name=MSHD l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3090 0 0 {name=l293 sig_type=std_logic lab=THI}
C {lab_pin.sym} 380 3120 0 0 {name=l294 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 420 3150 0 0 {name=l295 sig_type=std_logic lab=THI}
C {lab_pin.sym} 420 3120 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {dummy over half size centres the thresholds} 340 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3120 0 0 {name=MSHS l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l297 sig_type=std_logic lab=THI}
C {lab_pin.sym} 780 3120 0 0 {name=l298 sig_type=std_logic lab=sample}
C {lab_pin.sym} 820 3150 0 0 {name=l299 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 3120 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {same as the vcm switch} 740 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=MSHSD l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l301 sig_type=std_logic lab=THI}
C {lab_pin.sym} 1180 3120 0 0 {name=l302 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 1220 3150 0 0 {name=l303 sig_type=std_logic lab=THI}
C {lab_pin.sym} 1220 3120 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {dummy of a third absorbs injection} 1140 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3120 0 0 {name=CH0 model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3090 0 0 {name=l305 sig_type=std_logic lab=THI}
C {lab_pin.sym} 1600 3150 0 0 {name=l306 sig_type=std_logic lab=bottom0}
T {unit 40 ff, y0} 1540 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3120 0 0 {name=CH1 model=cap_cmim w=5.1u l=5.1u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 3090 0 0 {name=l307 sig_type=std_logic lab=THI}
C {lab_pin.sym} 2000 3150 0 0 {name=l308 sig_type=std_logic lab=bottom1}
T {two units, y1} 1940 3170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3380 0 0 {name=CH2 model=cap_cmim w=5.1u l=5.1u m=4 spiceprefix=X}
C {lab_pin.sym} 0 3350 0 0 {name=l309 sig_type=std_logic lab=THI}
C {lab_pin.sym} 0 3410 0 0 {name=l310 sig_type=std_logic lab=bottom2}
T {four units, y2} -60 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3380 0 0 {name=CHH model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3350 0 0 {name=l311 sig_type=std_logic lab=THI}
C {lab_pin.sym} 400 3410 0 0 {name=l312 sig_type=std_logic lab=bottom_half}
T {half unit centres the code at 3.5} 340 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3380 0 0 {name=CHO model=cap_cmim w=3.51u l=3.51u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3350 0 0 {name=l313 sig_type=std_logic lab=THI}
C {lab_pin.sym} 800 3410 0 0 {name=l314 sig_type=std_logic lab=bottom_offset}
T {dq/2 with the comparator kick} 740 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3380 0 0 {name=CHA model=cap_cmim w=4.56u l=4.56u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 3350 0 0 {name=l315 sig_type=std_logic lab=THI}
C {lab_pin.sym} 1200 3410 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {sets the step from the reference span} 1140 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=MSL l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 0 {name=l317 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 1580 3380 0 0 {name=l318 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1620 3410 0 0 {name=l319 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 3380 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {l of 0.3 um conducts best when cold} 1540 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3380 0 0 {name=MSLD l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3350 0 0 {name=l321 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 1980 3380 0 0 {name=l322 sig_type=std_logic lab=zero_bar}
C {lab_pin.sym} 2020 3410 0 0 {name=l323 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 2020 3380 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {dummy over half size centres the thresholds} 1940 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MSLS l=0.3u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l325 sig_type=std_logic lab=TLO}
C {lab_pin.sym} -20 3640 0 0 {name=l326 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 3670 0 0 {name=l327 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 3640 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {same as the vcm switch} -60 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3640 0 0 {name=MSLSD l=0.3u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3610 0 0 {name=l329 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 380 3640 0 0 {name=l330 sig_type=std_logic lab=sample_bar}
C {lab_pin.sym} 420 3670 0 0 {name=l331 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 420 3640 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {dummy of a third absorbs injection} 340 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 3640 0 0 {name=CL0 model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 3610 0 0 {name=l333 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 800 3670 0 0 {name=l334 sig_type=std_logic lab=bottom0}
T {unit 40 ff, y0} 740 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3640 0 0 {name=CL1 model=cap_cmim w=5.1u l=5.1u m=2 spiceprefix=X}
C {lab_pin.sym} 1200 3610 0 0 {name=l335 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 1200 3670 0 0 {name=l336 sig_type=std_logic lab=bottom1}
T {two units, y1} 1140 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3640 0 0 {name=CL2 model=cap_cmim w=5.1u l=5.1u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 3610 0 0 {name=l337 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 1600 3670 0 0 {name=l338 sig_type=std_logic lab=bottom2}
T {four units, y2} 1540 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3640 0 0 {name=CLH model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3610 0 0 {name=l339 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 2000 3670 0 0 {name=l340 sig_type=std_logic lab=bottom_half}
T {half unit centres the code at 3.5} 1940 3690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3900 0 0 {name=CLO model=cap_cmim w=3.18u l=3.18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l341 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 0 3930 0 0 {name=l342 sig_type=std_logic lab=bottom_half}
T {dq/2 with the comparator kick} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3900 0 0 {name=CLA model=cap_cmim w=4.56u l=4.56u m=1 spiceprefix=X}
C {lab_pin.sym} 400 3870 0 0 {name=l343 sig_type=std_logic lab=TLO}
C {lab_pin.sym} 400 3930 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {sets the step from the reference span} 340 3950 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDDD}
C {iopin.sym} 120 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} 240 -300 0 0 {name=p3 lab=VQP}
C {iopin.sym} 360 -300 0 0 {name=p4 lab=VQN}
C {iopin.sym} 480 -300 0 0 {name=p5 lab=VCM}
C {ipin.sym} 600 -300 0 0 {name=p6 lab=IN}
C {ipin.sym} 720 -300 0 0 {name=p7 lab=CLK}
C {ipin.sym} 840 -300 0 0 {name=p8 lab=RST}
C {ipin.sym} 960 -300 0 0 {name=p9 lab=CAL}
C {ipin.sym} 1080 -300 0 0 {name=p10 lab=HOLD}
C {ipin.sym} 1200 -300 0 0 {name=p11 lab=Y2}
C {ipin.sym} 1320 -300 0 0 {name=p12 lab=Y1}
C {ipin.sym} 1440 -300 0 0 {name=p13 lab=Y0}
C {opin.sym} 1560 -300 0 0 {name=p14 lab=THI}
C {opin.sym} 1680 -300 0 0 {name=p15 lab=TLO}
