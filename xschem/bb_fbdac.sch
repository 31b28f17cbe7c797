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
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CFBN[6:0] model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l25 lab=ELEM}
C {devices/lab_pin.sym} 600 30 0 0 {name=l26 lab=D[6:0]}
T {200 fF C_FB- unit, top plate on ELEM} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CFBP[6:0] model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l27 lab=VP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l28 lab=D[6:0]}
T {200 fF C_FB+ unit, top plate on VP} 840 -10 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CHALFN model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l45 lab=ELEM}
C {devices/lab_pin.sym} 600 330 0 0 {name=l46 lab=DH}
T {100 fF half unit on each arm} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CHALFP model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l47 lab=VP}
C {devices/lab_pin.sym} 800 330 0 0 {name=l48 lab=DH}
T {100 fF half unit, top plate on VP} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CDECP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l49 lab=VREFP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l50 lab=VSS}
T {2 pF local decoupling} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CDECN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l51 lab=VREFN}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l52 lab=VSS}
T {2 pF local decoupling} 1240 -10 0 0 0.2 0.2 {}
