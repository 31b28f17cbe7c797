tia loop gain in calibration mode with the element and the bridge

.include $ROOT/netlist/bb_bridge.spice
.include $ROOT/benches/bvd_element.spice

* the smallest element with c_c at code 0, where the feedback factor is largest
.param cs_elem = 0.5p

* supplies and references
vdda vdda 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 100
vrefp_src vrefp_src 0 {vdd/2+0.064}
rrefp vrefp_src vrefp 100
vrefn_src vrefn_src 0 {vdd/2-0.064}
rrefn vrefn_src vrefn 100

* digital pins, dac held at y = 3, c_c at code 0, reset low, r_c = 1.5 kohm
vhigh high_src 0 {vdd}
rpin_high high_src high 1k
vlow low_src 0 0
rpin_low low_src low 1k

xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias
xbridge vdda 0 vcm vrefp vrefn low low low low high high high elem vp
+ low low low low low low high high high high low bb_bridge
vin src 0 0
xelement src elem 0 bvd_element cs={cs_elem}
xtia vdda 0 elem vp vt ib_tia high low bb_tia

* With r_f switched out nothing inside the tia sets the dc level of elem, which
* the reset pulse sets in the channel. This resistor holds it for the operating
* point and is far above the impedance of c_f at the crossover.
rhold vt elem 10meg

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

* return ratio from the non-reciprocal part, as in tia_loop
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
