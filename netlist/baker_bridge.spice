* one receive channel
.subckt baker_bridge ELEM VDDA VDDD VSS VCM VREFP VREFN VQP VQN CLK RST_N CAL_EN
+ CC_PIN5 CC_PIN4 CC_PIN3 CC_PIN2 CC_PIN1 CC_PIN0 RC3 RC2 RC1 RC0 GAIN1 GAIN0
+ UP DN CODE2 CODE1 CODE0 CAL_DONE CC_TRIM5 CC_TRIM4 CC_TRIM3 CC_TRIM2 CC_TRIM1 CC_TRIM0

xbias VDDA VSS IB_TIA IB_S2 VBN VBP bb_bias
xtia VDDA VSS ELEM VP VT IB_TIA CAL CRST bb_tia
xstage2 VDDA VSS VT VCM V2 GAIN1 GAIN0 IB_S2 CRST bb_stage2
xquant VDDA VDDD VSS V2 VCM VQP VQN CLK RST CAL HOLD CODE2 CODE1 CODE0 HI LO bb_quantizer
xbridge VDDA VSS VCM VREFP VREFN T6 T5 T4 T3 T2 T1 T0 ELEM VP CC5 CC4 CC3 CC2 CC1 CC0 RC3 RC2 RC1 RC0 RST bb_bridge
xctrl CLK RST_N HI LO CAL_EN CC_PIN5 CC_PIN4 CC_PIN3 CC_PIN2 CC_PIN1 CC_PIN0
+ T6 T5 T4 T3 T2 T1 T0 CODE2 CODE1 CODE0 UP DN CC5 CC4 CC3 CC2 CC1 CC0 RST CAL CRST HOLD CAL_DONE
+ CC_TRIM5 CC_TRIM4 CC_TRIM3 CC_TRIM2 CC_TRIM1 CC_TRIM0 VDDD VSS bb_ctrl

* estimated wire loads
* VT and V2 run about 100 um between the amplifiers and the quantizer
cw_vt VT VSS 15f
cw_v2 V2 VSS 15f
cw_hi HI VSS 5f
cw_lo LO VSS 5f
cw_t6 T6 VSS 8f
cw_t5 T5 VSS 8f
cw_t4 T4 VSS 8f
cw_t3 T3 VSS 8f
cw_t2 T2 VSS 8f
cw_t1 T1 VSS 8f
cw_t0 T0 VSS 8f
cw_code2 CODE2 VSS 10f
cw_code1 CODE1 VSS 10f
cw_code0 CODE0 VSS 10f
cw_cc5 CC5 VSS 5f
cw_cc4 CC4 VSS 5f
cw_cc3 CC3 VSS 5f
cw_cc2 CC2 VSS 5f
cw_cc1 CC1 VSS 5f
cw_cc0 CC0 VSS 5f
cw_rst RST VSS 10f
cw_cal CAL VSS 5f
cw_crst CRST VSS 5f
cw_hold HOLD VSS 5f
cw_ib_tia IB_TIA VSS 10f
cw_ib_s2 IB_S2 VSS 10f

.ends baker_bridge
