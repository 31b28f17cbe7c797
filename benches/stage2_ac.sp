stage 2 gain and closed-loop pole with the quantizer as load

.include $ROOT/netlist/bb_quantizer.spice

* The operating point with the bias core converges from a hint near its running
* state, with a 1 Tohm shunt on every node.
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.5} v(ib)=0.55 v(ib_tia)=0.5 v(vt)={vdd/2} v(v2)={vdd/2} v(xstage2.x)={vdd/2}
.option rshunt=1e12

* supplies and references, the quantizer on its own supplies
vdda vdda 0 {vdd}
vdda_q vdda_q 0 {vdd}
vddd_q vddd_q 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 1k
ccm vcm 0 10p
vqp_src vqp_src 0 {vdd/2+0.4}
rqp vqp_src vqp 100
cqp vqp 0 10p
vqn_src vqn_src 0 {vdd/2-0.4}
rqn vqn_src vqn 100
cqn vqn 0 10p

* bias from bb_bias, its TIA output into the TIA's input mirror as drawn, whose outputs
* draw from their own supply
vdda_load vdda_load 0 {vdd}
xbias vdda 0 ib_tia ib vbn vbp bb_bias
xtia_diode ib_tia ib_tia 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1
xtia_fold vdda_load ib_tia 0 0 sg13_lv_nmos w=80u l=1u ng=20 m=1
xtia_bias1 vdda_load ib_tia 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1
xtia_bias2 vdda_load ib_tia 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* gain pins
vg1 g1_src 0 {vdd*floor(gain_code/2)}
rg1 g1_src g1 1k
vg0 g0_src 0 {vdd*(gain_code-2*floor(gain_code/2))}
rg0 g0_src g0 1k

* quantizer held static: clock high so both threshold plates sit on VCM, reset high, y = 3
vclk clk_src 0 {vdd}
rclk clk_src clk 200
vrst rst_src 0 {vdd}
rrst rst_src rst 500
vy2 y2_src 0 0
ry2 y2_src y2 500
vy1 y1_src 0 {vdd}
ry1 y1_src y1 500
vy0 y0_src 0 {vdd}
ry0 y0_src y0 500

* input from the tia output impedance
vin vt_src 0 dc {vdd/2} ac 1
rin vt_src vt 1k

xstage2 vdda 0 vt vcm v2 g1 g0 ib 0 bb_stage2
xquant vdda_q vddd_q 0 v2 vcm vqp vqn clk rst 0 0 y2 y1 y0 hi lo bb_quantizer

* estimated wire loads
cw_vt vt 0 15f
cw_v2 v2 0 15f
cw_sum xstage2.X 0 5f
cw_ib ib 0 10f
cw_ib_tia ib_tia 0 10f
cw_vbn vbn 0 5f
cw_vbp vbp 0 5f

.control
op
let out_offset = 1000*(v(v2)-v(vcm))
let idd = -1e6*i(vdda)

ac dec 40 10k 2g
let mag = db(v(v2))
meas ac gain_5m find mag at=5meg
meas ac gain_1m find mag at=1meg
let edge = gain_1m - 3
meas ac pole when mag=edge fall=1
let pole_mhz = pole/1e6
let ph = 180/pi*cph(v(v2))
meas ac phase_5m find ph at=5meg

echo gain_db = $&gain_5m
echo pole_mhz = $&pole_mhz
echo phase_deg = $&phase_5m
echo out_offset_mv = $&op1.out_offset
echo idd_ua = $&op1.idd
.endc
.end
