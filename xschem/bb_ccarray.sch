v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VP}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=CB}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=CC5}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=CC4}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=CC3}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=CC2}
C {devices/ipin.sym} -400 -40 0 0 {name=p10 lab=CC1}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=CC0}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=RST}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFIX model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l13 lab=VP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l14 lab=CB}
T {always-on unit, code 0 is one unit} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CU0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l15 lab=VP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l16 lab=BOT0}
T {1 separate 50 fF units} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=l17 lab=BOT0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=CC0}
C {devices/lab_pin.sym} 220 230 2 0 {name=l19 lab=CB}
C {devices/lab_pin.sym} 220 200 2 0 {name=l20 lab=VSS}
T {under 20 ohm at code 63} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CU1[1:0] model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l21 lab=VP}
C {devices/lab_pin.sym} 400 30 0 0 {name=l22 lab=BOT1}
T {2 separate 50 fF units} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 2 0 {name=l23 lab=BOT1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l24 lab=CC1}
C {devices/lab_pin.sym} 420 230 2 0 {name=l25 lab=CB}
C {devices/lab_pin.sym} 420 200 2 0 {name=l26 lab=VSS}
T {under 20 ohm at code 63} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CU2[3:0] model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l27 lab=VP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l28 lab=BOT2}
T {4 separate 50 fF units} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 2 0 {name=l29 lab=BOT2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=CC2}
C {devices/lab_pin.sym} 620 230 2 0 {name=l31 lab=CB}
C {devices/lab_pin.sym} 620 200 2 0 {name=l32 lab=VSS}
T {under 20 ohm at code 63} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CU3[7:0] model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l33 lab=VP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l34 lab=BOT3}
T {8 separate 50 fF units} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MS3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 2 0 {name=l35 lab=BOT3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l36 lab=CC3}
C {devices/lab_pin.sym} 820 230 2 0 {name=l37 lab=CB}
C {devices/lab_pin.sym} 820 200 2 0 {name=l38 lab=VSS}
T {under 20 ohm at code 63} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CU4[15:0] model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l39 lab=VP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l40 lab=BOT4}
T {16 separate 50 fF units} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MS4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l41 lab=BOT4}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=CC4}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l43 lab=CB}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l44 lab=VSS}
T {under 20 ohm at code 63} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CU5[31:0] model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l45 lab=VP}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l46 lab=BOT5}
T {32 separate 50 fF units} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l47 lab=BOT5}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l48 lab=CC5}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l49 lab=CB}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l50 lab=VSS}
T {under 20 ohm at code 63} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CDUMMY[35:0] model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l52 lab=VSS}
T {ring of dummy units for matching} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RBIAS w=0.5u l=340u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l53 lab=VP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l54 lab=VCM}
T {1 Mohm keeps the 2 kHz corner far below band} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MCLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 2 0 {name=l55 lab=VP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l56 lab=RST}
C {devices/lab_pin.sym} 220 430 2 0 {name=l57 lab=VCM}
C {devices/lab_pin.sym} 220 400 2 0 {name=l58 lab=VSS}
T {clamp near 2 kohm, 10 ns on 4 pF} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MCLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 2 0 {name=l59 lab=VP}
C {devices/lab_pin.sym} 380 400 0 0 {name=l60 lab=RSTB}
C {devices/lab_pin.sym} 420 370 2 0 {name=l61 lab=VCM}
C {devices/lab_pin.sym} 420 400 2 0 {name=l62 lab=VDDA}
T {pmos half of the clamp near VCM} 440 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 2 0 {name=l63 lab=RSTB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l64 lab=RST}
C {devices/lab_pin.sym} 620 430 2 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 620 400 2 0 {name=l66 lab=VSS}
T {minimum inverter for the clamp} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 2 0 {name=l67 lab=RSTB}
C {devices/lab_pin.sym} 780 400 0 0 {name=l68 lab=RST}
C {devices/lab_pin.sym} 820 370 2 0 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 820 400 2 0 {name=l70 lab=VDDA}
T {twice the nmos for equal edges} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CDECCM model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l71 lab=VCM}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l72 lab=VSS}
T {2 pF holds VCM against the clamp and the bias resistor} 1040 390 0 0 0.2 0.2 {}
