tia loop gain with the element and the bridge

.include $ROOT/netlist/bb_bridge.spice
.include $ROOT/benches/bvd_element.spice

* each end of the c_c range pairs with the element it balances
.param cs_elem = {cc_code < 32 ? 0.5p : 2.7p}
.param cc_bit5 = {floor(cc_code/32) - 2*floor(cc_code/64)}
.param cc_bit4 = {floor(cc_code/16) - 2*floor(cc_code/32)}
.param cc_bit3 = {floor(cc_code/8) - 2*floor(cc_code/16)}
.param cc_bit2 = {floor(cc_code/4) - 2*floor(cc_code/8)}
.param cc_bit1 = {floor(cc_code/2) - 2*floor(cc_code/4)}
.param cc_bit0 = {cc_code - 2*floor(cc_code/2)}

* supplies and references
vdda vdda 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 100
vrefp_src vrefp_src 0 {vdd/2+0.064}
rrefp vrefp_src vrefp 100
vrefn_src vrefn_src 0 {vdd/2-0.064}
rrefn vrefn_src vrefn 100

* digital pins, dac held at y = 3, reset low, r_c = 1.5 kohm
vhigh high_src 0 {vdd}
rpin_high high_src high 1k
vlow low_src 0 0
rpin_low low_src low 1k
vcc5 cc5_src 0 {vdd*cc_bit5}
rcc5 cc5_src cc5 1k
vcc4 cc4_src 0 {vdd*cc_bit4}
rcc4 cc4_src cc4 1k
vcc3 cc3_src 0 {vdd*cc_bit3}
rcc3 cc3_src cc3 1k
vcc2 cc2_src 0 {vdd*cc_bit2}
rcc2 cc2_src cc2 1k
vcc1 cc1_src 0 {vdd*cc_bit1}
rcc1 cc1_src cc1 1k
vcc0 cc0_src 0 {vdd*cc_bit0}
rcc0 cc0_src cc0 1k

xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias
xbridge vdda 0 vcm vrefp vrefn low low low low high high high elem vp
+ cc5 cc4 cc3 cc2 cc1 cc0 high high high high low bb_bridge
vin src 0 0
xelement src elem 0 bvd_element cs={cs_elem}
xtia vdda 0 elem vp vt ib_tia low low bb_tia

* stage 2 at its highest gain as the load, with the quantizer's input as its own load
xstage2 vdda 0 vt vcm v2 high high ib_s2 0 bb_stage2
cquantizer v2 0 0.15p

* estimated wire loads
cw_vt vt 0 15f
cw_ib ib_tia 0 10f

* shunt probes, one for each run
iprobe_vt 0 vt dc 0 ac 0
iprobe_elem 0 elem dc 0 ac 0

.control
alter iprobe_vt acmag = 1
ac dec 40 10k 3g
alter iprobe_vt acmag = 0
alter iprobe_elem acmag = 1
ac dec 40 10k 3g

* The loop closes inside bb_tia through r_f and c_f, so it has no single
* wire to cut. It is opened at the amplifier instead: the two runs give the
* impedance matrix of vt and elem, whose non-reciprocal part is the
* amplifier's transconductance, and the return ratio is that part times the
* passive network's transfer impedance.
let z11 = ac1.v(vt)
let z21 = ac1.v(elem)
let z12 = ac2.v(vt)
let z22 = ac2.v(elem)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm_amp = y12 - y21
let zp21 = -y21/(y11*y22 - y21*y21)
let loop = gm_amp*zp21
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let freq = real(ac1.frequency)
settype decibel loop_db
setscale freq

meas ac ugf when loop_db=0 cross=last
meas ac phase_at_ugf find loop_deg at=ugf
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf/1e6
meas ac loop_low find loop_db at=10k
echo pm_deg = $&pm
echo ugf_mhz = $&ugf_mhz
echo loop_dc_db = $&loop_low
.endc
.end
