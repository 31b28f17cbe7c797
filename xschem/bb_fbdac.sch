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
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=CC5}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=CC4}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=ELEM}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDN[6:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l9 lab=TB[6:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=T[6:0]}
C {devices/lab_pin.sym} 20 30 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 0 2 0 {name=l12 lab=VSS}
T {predriver, full-swing gate for the reference inverter} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MDP[6:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l13 lab=TB[6:0]}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l14 lab=T[6:0]}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l16 lab=VDDA}
T {drives 44 um of reference gate in 100 ps} 40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MRN[6:0] l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l17 lab=D[6:0]}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=TB[6:0]}
C {devices/lab_pin.sym} 320 30 2 0 {name=l19 lab=VREFN}
C {devices/lab_pin.sym} 320 0 2 0 {name=l20 lab=VSS}
T {near 350 ohm at typ with 0.6 V of drive, settles 0.45 pF in 2 ns} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MRP[6:0] l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 2 0 {name=l21 lab=D[6:0]}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l22 lab=TB[6:0]}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l23 lab=VREFP}
C {devices/lab_pin.sym} 320 -120 2 0 {name=l24 lab=VDDA}
T {matches the nmos at typ with only VREFP of drive} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CFBN[6:0] model=cap_cmim w=15.23u l=15.23u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l25 lab=ELEM}
C {devices/lab_pin.sym} 600 30 0 0 {name=l26 lab=D[6:0]}
T {350 fF C_FB- unit holds k_d near 7.9 mV with the pads} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CFBP[6:0] model=cap_cmim w=15.23u l=15.23u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l27 lab=VP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l28 lab=D[6:0]}
T {350 fF C_FB+ unit, top plate on VP} 840 -10 0 0 0.2 0.2 {}
T {half unit: at VREFP while the clamp holds VP, so that y = 3 leaves VP half a level below VCM} 0 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MHDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l29 lab=HB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=HALF}
C {devices/lab_pin.sym} 20 330 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 300 2 0 {name=l32 lab=VSS}
T {predriver as for the full units} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MHDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 2 0 {name=l33 lab=HB}
C {devices/lab_pin.sym} -20 180 0 0 {name=l34 lab=HALF}
C {devices/lab_pin.sym} 20 150 2 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 20 180 2 0 {name=l36 lab=VDDA}
T {predriver as for the full units} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MHRN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l37 lab=DH}
C {devices/lab_pin.sym} 280 300 0 0 {name=l38 lab=HB}
C {devices/lab_pin.sym} 320 330 2 0 {name=l39 lab=VREFN}
C {devices/lab_pin.sym} 320 300 2 0 {name=l40 lab=VSS}
T {half the unit inverter for half the load} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=MHRP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 2 0 {name=l41 lab=DH}
C {devices/lab_pin.sym} 280 180 0 0 {name=l42 lab=HB}
C {devices/lab_pin.sym} 320 150 2 0 {name=l43 lab=VREFP}
C {devices/lab_pin.sym} 320 180 2 0 {name=l44 lab=VDDA}
T {half the unit inverter for half the load} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CHALFN model=cap_cmim w=10.74u l=10.74u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l45 lab=ELEM}
C {devices/lab_pin.sym} 600 330 0 0 {name=l46 lab=DH}
T {175 fF half unit on each arm} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CHALFP model=cap_cmim w=10.74u l=10.74u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l47 lab=VP}
C {devices/lab_pin.sym} 800 330 0 0 {name=l48 lab=DH}
T {175 fF half unit, top plate on VP} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CDECP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l49 lab=VREFP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l50 lab=VSS}
T {2 pF local decoupling} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CDECN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l51 lab=VREFN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l52 lab=VSS}
T {2 pF local decoupling} 1240 -10 0 0 0.2 0.2 {}
T {pads on both arms stand in for the c_c bits that are off, so k_d stays within 10 % over the trim range} 0 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MPIN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 2 0 {name=l53 lab=PAD5}
C {devices/lab_pin.sym} -20 700 0 0 {name=l54 lab=CC5}
C {devices/lab_pin.sym} 20 730 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 700 2 0 {name=l56 lab=VSS}
T {pad on while the bit is off} 40 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MPIP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 2 0 {name=l57 lab=PAD5}
C {devices/lab_pin.sym} -20 580 0 0 {name=l58 lab=CC5}
C {devices/lab_pin.sym} 20 550 2 0 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 20 580 2 0 {name=l60 lab=VDDA}
T {twice the nmos for equal edges} 40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MPIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 2 0 {name=l61 lab=PAD4}
C {devices/lab_pin.sym} 280 700 0 0 {name=l62 lab=CC4}
C {devices/lab_pin.sym} 320 730 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 700 2 0 {name=l64 lab=VSS}
T {pad on while the bit is off} 340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MPIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 610 2 0 {name=l65 lab=PAD4}
C {devices/lab_pin.sym} 280 580 0 0 {name=l66 lab=CC4}
C {devices/lab_pin.sym} 320 550 2 0 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 320 580 2 0 {name=l68 lab=VDDA}
T {twice the nmos for equal edges} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CPAD5N model=cap_cmim w=32.65u l=32.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l69 lab=ELEM}
C {devices/lab_pin.sym} 600 630 0 0 {name=l70 lab=BOT5N}
T {1.6 pF, the weight of bit 5} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CPAD5P model=cap_cmim w=32.65u l=32.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l71 lab=VP}
C {devices/lab_pin.sym} 800 630 0 0 {name=l72 lab=BOT5P}
T {1.6 pF, the weight of bit 5} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CPAD4N model=cap_cmim w=23.07u l=23.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l73 lab=ELEM}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l74 lab=BOT4N}
T {0.8 pF, the weight of bit 4} 1040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CPAD4P model=cap_cmim w=23.07u l=23.07u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l75 lab=VP}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l76 lab=BOT4P}
T {0.8 pF, the weight of bit 4} 1240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MSW5N l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 2 0 {name=l77 lab=BOT5N}
C {devices/lab_pin.sym} 580 800 0 0 {name=l78 lab=PAD5}
C {devices/lab_pin.sym} 620 830 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 620 800 2 0 {name=l80 lab=VSS}
T {under 50 ohm, a 80 ps zero with the pad} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MSW5P l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 2 0 {name=l81 lab=BOT5P}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 lab=PAD5}
C {devices/lab_pin.sym} 820 830 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 820 800 2 0 {name=l84 lab=VSS}
T {same switch on both arms} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MSW4N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 2 0 {name=l85 lab=BOT4N}
C {devices/lab_pin.sym} 980 800 0 0 {name=l86 lab=PAD4}
C {devices/lab_pin.sym} 1020 830 2 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l88 lab=VSS}
T {half the bit-5 switch for half the pad} 1040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MSW4P l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l89 lab=BOT4P}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l90 lab=PAD4}
C {devices/lab_pin.sym} 1220 830 2 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 800 2 0 {name=l92 lab=VSS}
T {same switch on both arms} 1240 790 0 0 0.2 0.2 {}
