v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INP}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=CAL}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=CRST}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0_D lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0_G lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0_S lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0_B lab=VSS}
T {diode for the 10 ua bias} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MTF l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1_D lab=SN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1_G lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l1_S lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l1_B lab=VSS}
T {fixed tail, 55 ua a side} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MBN1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l2_D lab=VBPL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2_G lab=IB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l2_S lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l2_B lab=VSS}
T {feeds the pmos source bias} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MBP l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l3_D lab=VBPL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l3_G lab=VBPL}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l3_S lab=VDDA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l3_B lab=VDDA}
T {diode for the top sources} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MBN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l4_D lab=VCP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l4_G lab=IB}
C {devices/lab_pin.sym} 820 30 0 1 {name=l4_S lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l4_B lab=VSS}
T {sink for the cascode follower} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSF l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l5_D lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l5_G lab=SLOW_INP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l5_S lab=VCP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l5_B lab=VSS}
T {cascode gate follows the input level, narrow to keep the pmos inputs saturated} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MR l=0.5u w=1.2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l6_D lab=FR}
C {devices/lab_pin.sym} -20 240 0 0 {name=l6_G lab=INP}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6_S lab=VDDA}
C {devices/lab_pin.sym} 20 240 0 1 {name=l6_B lab=VDDA}
T {two fifths replica of the pmos inputs for a fast tail, two narrow devices to hold the ratio} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MRC l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l7_D lab=RN}
C {devices/lab_pin.sym} 180 240 0 0 {name=l7_G lab=VCP}
C {devices/lab_pin.sym} 220 210 0 1 {name=l7_S lab=FR}
C {devices/lab_pin.sym} 220 240 0 1 {name=l7_B lab=VDDA}
T {holds the replica drain at the fold level} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MRD l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l8_D lab=RN}
C {devices/lab_pin.sym} 380 240 0 0 {name=l8_G lab=RN}
C {devices/lab_pin.sym} 420 270 0 1 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 420 240 0 1 {name=l8_B lab=VSS}
T {replica current into the tail mirror, 1 to 5} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MTR l=0.5u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 1 {name=l9_D lab=SN}
C {devices/lab_pin.sym} 580 240 0 0 {name=l9_G lab=RN}
C {devices/lab_pin.sym} 620 270 0 1 {name=l9_S lab=VSS}
C {devices/lab_pin.sym} 620 240 0 1 {name=l9_B lab=VSS}
T {tracks the pmos pair, short and wide for a low vdsat on a small gate} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MN1 l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 210 0 1 {name=l10_D lab=F1}
C {devices/lab_pin.sym} 780 240 0 0 {name=l10_G lab=GNP}
C {devices/lab_pin.sym} 820 270 0 1 {name=l10_S lab=SN}
C {devices/lab_pin.sym} 820 240 0 1 {name=l10_B lab=VSS}
T {weak inversion for gm and headroom} 740 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MN2 l=0.5u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l11_D lab=F2}
C {devices/lab_pin.sym} 980 240 0 0 {name=l11_G lab=GNN}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l11_S lab=SN}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l11_B lab=VSS}
T {weak inversion for gm and headroom} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP1 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l12_D lab=F1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l12_G lab=INP}
C {devices/lab_pin.sym} 20 450 0 1 {name=l12_S lab=VDDA}
C {devices/lab_pin.sym} 20 480 0 1 {name=l12_B lab=VDDA}
T {reuses the nmos current for gm} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MP2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 510 0 1 {name=l13_D lab=F2}
C {devices/lab_pin.sym} 180 480 0 0 {name=l13_G lab=INN}
C {devices/lab_pin.sym} 220 450 0 1 {name=l13_S lab=VDDA}
C {devices/lab_pin.sym} 220 480 0 1 {name=l13_B lab=VDDA}
T {reuses the nmos current for gm} 140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MM1 l=0.5u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 1 {name=l14_D lab=F1}
C {devices/lab_pin.sym} 380 480 0 0 {name=l14_G lab=VBPL}
C {devices/lab_pin.sym} 420 450 0 1 {name=l14_S lab=VDDA}
C {devices/lab_pin.sym} 420 480 0 1 {name=l14_B lab=VDDA}
T {top source, 13 ua left to fold} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MM2 l=0.5u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 1 {name=l15_D lab=F2}
C {devices/lab_pin.sym} 580 480 0 0 {name=l15_G lab=VBPL}
C {devices/lab_pin.sym} 620 450 0 1 {name=l15_S lab=VDDA}
C {devices/lab_pin.sym} 620 480 0 1 {name=l15_B lab=VDDA}
T {top source, 13 ua left to fold} 540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=MC1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 1 {name=l16_D lab=D1}
C {devices/lab_pin.sym} 780 480 0 0 {name=l16_G lab=VCP}
C {devices/lab_pin.sym} 820 450 0 1 {name=l16_S lab=F1}
C {devices/lab_pin.sym} 820 480 0 1 {name=l16_B lab=VDDA}
T {folding cascode, low vdsat} 740 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=MC2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l17_D lab=OUT}
C {devices/lab_pin.sym} 980 480 0 0 {name=l17_G lab=VCP}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l17_S lab=F2}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l17_B lab=VDDA}
T {folding cascode, low vdsat} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MS1 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l18_D lab=D1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l18_G lab=D1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l18_S lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l18_B lab=VSS}
T {small gate for a fast mirror pole, width set by the headroom of mp1 and mp2} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=MS2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l19_D lab=OUT}
C {devices/lab_pin.sym} 180 720 0 0 {name=l19_G lab=D1}
C {devices/lab_pin.sym} 220 750 0 1 {name=l19_S lab=VSS}
C {devices/lab_pin.sym} 220 720 0 1 {name=l19_B lab=VSS}
T {small gate for a fast mirror pole, width set by the headroom of mp1 and mp2} 140 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l20_D lab=CALB}
C {devices/lab_pin.sym} 380 720 0 0 {name=l20_G lab=CAL}
C {devices/lab_pin.sym} 420 750 0 1 {name=l20_S lab=VSS}
C {devices/lab_pin.sym} 420 720 0 1 {name=l20_B lab=VSS}
T {local cal inverter} 340 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 720 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l21_D lab=CALB}
C {devices/lab_pin.sym} 580 720 0 0 {name=l21_G lab=CAL}
C {devices/lab_pin.sym} 620 690 0 1 {name=l21_S lab=VDDA}
C {devices/lab_pin.sym} 620 720 0 1 {name=l21_B lab=VDDA}
T {local cal inverter} 540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 720 0 0 {name=RF w=0.5u l=48.5u model=rppd body=VSS spiceprefix=X b=11 m=1}
C {devices/lab_pin.sym} 800 690 0 0 {name=l22_P lab=INN}
C {devices/lab_pin.sym} 800 750 0 0 {name=l22_M lab=RFO}
T {r_f of 300 kohm, rppd for low spread} 740 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 720 0 0 {name=MRFN l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l23_D lab=RFO}
C {devices/lab_pin.sym} 980 720 0 0 {name=l23_G lab=CALB}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l23_S lab=OUT}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l23_B lab=VSS}
T {near threshold at slow cold, wide for 1 % of r_f} 940 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MRFP l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 1 {name=l24_D lab=RFO}
C {devices/lab_pin.sym} -20 960 0 0 {name=l24_G lab=CAL}
C {devices/lab_pin.sym} 20 930 0 1 {name=l24_S lab=OUT}
C {devices/lab_pin.sym} 20 960 0 1 {name=l24_B lab=VDDA}
T {near threshold at slow cold, wide for 1 % of r_f} -60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 960 0 0 {name=CF model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 930 0 0 {name=l25_c0 lab=OUT}
C {devices/lab_pin.sym} 200 990 0 0 {name=l25_c1 lab=INN}
T {c_f of 0.13 pf} 140 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MRIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l_MRIN_D lab=CRSTB}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l_MRIN_G lab=CRST}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l_MRIN_S lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l_MRIN_B lab=VSS}
T {local reset inverter} 140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MRIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_MRIP_D lab=CRSTB}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_MRIP_G lab=CRST}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_MRIP_S lab=VDDA}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_MRIP_B lab=VDDA}
T {local reset inverter} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MRSN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l_MRSN_D lab=OUT}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l_MRSN_G lab=CRST}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l_MRSN_S lab=INN}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l_MRSN_B lab=VSS}
T {5 kohm at slow cold, 3 ns on 0.6 pf} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MRSP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_MRSP_D lab=OUT}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_MRSP_G lab=CRSTB}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_MRSP_S lab=INN}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_MRSP_B lab=VDDA}
T {5 kohm at slow cold, 3 ns on 0.6 pf} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1440 0 0 {name=CFC model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l_CFC_c0 lab=VSS}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l_CFC_c1 lab=CZ}
T {copy of cf on vp} -60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=MFCN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 1 {name=l_MFCN_D lab=CZ}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l_MFCN_G lab=CAL}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l_MFCN_S lab=INP}
C {devices/lab_pin.sym} 420 1440 0 1 {name=l_MFCN_B lab=VSS}
T {cf has no switch, so its copy needs a fast one} 340 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1440 0 0 {name=MFCP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l_MFCP_D lab=CZ}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l_MFCP_G lab=CALB}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l_MFCP_S lab=INP}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l_MFCP_B lab=VDDA}
T {cf has no switch, so its copy needs a fast one} 540 1490 0 0 0.2 0.2 {}
T {The copy of cf connects vp to vss while cal is high. Out stays still when the bridge is balanced,
so cf loads elem like a capacitor to ground, and its copy puts the same load on vp.
Calibration keeps the 0.13 pf of cf. Out first follows elem through cf and the amplifier pulls it back,
and that lag reads as a capacitance of about cf times c_elem over gm t, so a larger cf only adds to it.
The copy plate floats while cal is low, so that the off switch holds no voltage and leaks nothing into vp.} -60 1780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CNP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l_CNP_c0 lab=GNP}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l_CNP_c1 lab=INP}
T {about ten times the gate} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=CNN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1970 0 0 {name=l_CNN_c0 lab=GNN}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l_CNN_c1 lab=INN}
T {about ten times the gate} 140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 2000 0 0 {name=RGP w=0.5u l=680u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1970 0 0 {name=l_RGP_P lab=VBNG}
C {devices/lab_pin.sym} 400 2030 0 0 {name=l_RGP_M lab=GNP}
T {2 mohm, corner near 40 khz} 340 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 2000 0 0 {name=RGN w=0.5u l=680u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l_RGN_P lab=VBNG}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l_RGN_M lab=GNN}
T {2 mohm, corner near 40 khz} 540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 2000 0 0 {name=RBT w=0.5u l=48u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l_RBT_P lab=VDDA}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l_RBT_M lab=VBNG}
T {upper leg, 0.59 of vdda with rbb} 740 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MNR l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 1 {name=l_MNR_D lab=VBNG}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l_MNR_G lab=VBNG}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l_MNR_S lab=SB}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l_MNR_B lab=VSS}
T {adds the input vgs to the gate level} 940 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 2000 0 0 {name=RBB w=0.5u l=69u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l_RBB_P lab=SB}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l_RBB_M lab=VSS}
T {lower leg} 1140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 2000 0 0 {name=RSF w=0.5u l=68u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l_RSF_P lab=INP}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l_RSF_M lab=SLOW_INP}
T {200 kohm, holds the cascode gate back a few ns} 1340 2050 0 0 0.2 0.2 {}
T {The nmos gates are ac-coupled and biased about 0.25 V above vcm, so that the tail stays saturated
with vp 0.25 V below vcm at 1.08 V. The pmos pair alone closes the dc loop.} -60 2100 0 0 0.25 0.25 {}
T {A step of INP and INN in common mode moves the pmos input current, the cascode gate and the tail
replica together. Whatever current change that leaves in both cascodes reaches OUT at once through MC2
but through MS2 only after the mirror pole, and VT first steps the wrong way after a DAC step.
The replica cancels the pmos current within about a nanosecond, the mirror is small, and RSF holds
the cascode gate back for a few ns while it still tracks VP at 5 MHz.} -60 2200 0 0 0.25 0.25 {}
