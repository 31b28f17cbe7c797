v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {pair area sets the offset} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {matches M1} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {tail sets integration time} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=lift_p}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {pmos pair lifts its own nodes at low input} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=lift_n}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {matches M4} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {tail stops once decided} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=lift_p}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {lifts grounded until evaluation} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=lift_n}
C {lab_pin.sym} 380 260 0 0 {name=l30 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {matches M37} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M7 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l33 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 780 260 0 0 {name=l34 sig_type=std_logic lab=lift_n}
C {lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 260 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {pulldown from the opposite lift} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M8 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1180 260 0 0 {name=l38 sig_type=std_logic lab=lift_p}
C {lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 260 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matches M7} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M9 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1580 260 0 0 {name=l42 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1620 290 0 0 {name=l43 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1620 260 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {fast regeneration} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=M10 l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l45 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1980 260 0 0 {name=l46 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2020 290 0 0 {name=l47 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 2020 260 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {matches M9} 1940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 20 490 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=VDDA}
T {narrow latch saves current} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l53 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 380 520 0 0 {name=l54 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 420 490 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 520 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {matches M11} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l57 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 780 520 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 820 490 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 520 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {precharge within half period} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l61 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1180 520 0 0 {name=l62 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 490 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 520 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {precharge within half period} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l65 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1580 520 0 0 {name=l66 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1620 490 0 0 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 520 0 0 {name=l68 sig_type=std_logic lab=VDDA}
T {precharge within half period} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 550 0 0 {name=l69 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1980 520 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2020 490 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 520 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {precharge within half period} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 810 0 0 {name=l75 sig_type=std_logic lab=tail_stack}
C {lab_pin.sym} 20 780 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {tail on while clock high and undecided} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 0 {name=l77 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 380 780 0 0 {name=l78 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 750 0 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 780 0 0 {name=l80 sig_type=std_logic lab=VDDA}
T {tail on while clock high and undecided} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l81 sig_type=std_logic lab=tail_stack}
C {lab_pin.sym} 780 780 0 0 {name=l82 sig_type=std_logic lab=undecided}
C {lab_pin.sym} 820 810 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 780 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {tail on while clock high and undecided} 740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l85 sig_type=std_logic lab=clock_bar}
C {lab_pin.sym} 1180 780 0 0 {name=l86 sig_type=std_logic lab=undecided}
C {lab_pin.sym} 1220 750 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 780 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {tail on while clock high and undecided} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l89 sig_type=std_logic lab=undecided}
C {lab_pin.sym} 1580 780 0 0 {name=l90 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 1620 810 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 780 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {minimum size keeps the decide loads equal} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 0 {name=l93 sig_type=std_logic lab=undecided}
C {lab_pin.sym} 1980 780 0 0 {name=l94 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 2020 810 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 780 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {minimum size keeps the decide loads equal} 1940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l97 sig_type=std_logic lab=undecided_stack}
C {lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 20 1010 0 0 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1040 0 0 {name=l100 sig_type=std_logic lab=VDDA}
T {minimum size keeps the decide loads equal} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l101 sig_type=std_logic lab=undecided}
C {lab_pin.sym} 380 1040 0 0 {name=l102 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 420 1010 0 0 {name=l103 sig_type=std_logic lab=undecided_stack}
C {lab_pin.sym} 420 1040 0 0 {name=l104 sig_type=std_logic lab=VDDA}
T {minimum size keeps the decide loads equal} 340 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l105 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 780 1040 0 0 {name=l106 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 820 1070 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1040 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {equal loads on both latch nodes} 740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=M20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l109 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 1180 1040 0 0 {name=l110 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1220 1010 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1040 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {equal loads on both latch nodes} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l113 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1620 1070 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {equal loads on both latch nodes} 1540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1040 0 0 {name=M22 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l117 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 1980 1040 0 0 {name=l118 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 2020 1010 0 0 {name=l119 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 1040 0 0 {name=l120 sig_type=std_logic lab=VDDA}
T {equal loads on both latch nodes} 1940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 20 1330 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {nor latch holds through precharge} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 1300 0 0 {name=l126 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 420 1330 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {nor latch holds through precharge} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M25 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l129 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 780 1300 0 0 {name=l130 sig_type=std_logic lab=decide_n}
C {lab_pin.sym} 820 1270 0 0 {name=l131 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 1300 0 0 {name=l132 sig_type=std_logic lab=VDDA}
T {series pull-up sized for current} 740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=M26 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 1270 0 0 {name=l135 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1220 1300 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {series pull-up sized for current} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l137 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1580 1300 0 0 {name=l138 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 1620 1330 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {nor latch holds through precharge} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 0 {name=l141 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 1300 0 0 {name=l142 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2020 1330 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {nor latch holds through precharge} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M29 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l145 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} -20 1560 0 0 {name=l146 sig_type=std_logic lab=decide_p}
C {lab_pin.sym} 20 1530 0 0 {name=l147 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1560 0 0 {name=l148 sig_type=std_logic lab=VDDA}
T {series pull-up sized for current} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1560 0 0 {name=M30 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 0 {name=l149 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 1560 0 0 {name=l150 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 1530 0 0 {name=l151 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 420 1560 0 0 {name=l152 sig_type=std_logic lab=VDDA}
T {series pull-up sized for current} 340 1610 0 0 0.2 0.2 {}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 120 -300 0 0 {name=p2 lab=VSS}
C {ipin.sym} 240 -300 0 0 {name=p3 lab=CLK}
C {ipin.sym} 360 -300 0 0 {name=p4 lab=INP}
C {ipin.sym} 480 -300 0 0 {name=p5 lab=INN}
C {opin.sym} 600 -300 0 0 {name=p6 lab=OUTP}
C {opin.sym} 720 -300 0 0 {name=p7 lab=OUTN}
