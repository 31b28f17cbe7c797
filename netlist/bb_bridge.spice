* feedback DAC and capacitive bridge
.subckt bb_bridge VDDA VSS VCM VREFP VREFN T6 T5 T4 T3 T2 T1 T0 ELEM VP CC5 CC4 CC3 CC2 CC1 CC0 RC3 RC2 RC1 RC0 RST

xdac VDDA VSS VREFP VREFN T6 T5 T4 T3 T2 T1 T0 RST ELEM VP CC5 CC4 CC3 bb_fbdac
xcc VDDA VSS VCM VP CB CC5 CC4 CC3 CC2 CC1 CC0 RST bb_ccarray
xrc CB VSS RC3 RC2 RC1 RC0 VDDA VSS bb_rcladder

* estimated wire loads
* ELEM and VP run about 150 um each across the C_FB units, so both get the same load and the bridge stays balanced
cw_elem ELEM VSS 25f
cw_vp VP VSS 25f
cw_vrefp VREFP VSS 15f
cw_vrefn VREFN VSS 15f

.ends bb_bridge
