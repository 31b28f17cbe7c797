core loop gain of the drawn tia and c_c array alone

.include $ROOT/benches/bvd_element.spice
.include $ROOT/build/xschem/bb_bias.spice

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

* digital pins, reset, cal and crst low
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

* bias from the constant-gm cell, its stage-2 output into a copy of stage 2's diode
xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias
xmload_s2 ib_s2 ib_s2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* the core
xcc vdda 0 vcm vp cb cc5 cc4 cc3 cc2 cc1 cc0 low bb_ccarray
xtia vdda 0 elem vp vt ib_tia low low bb_tia
vin src 0 0
xelement src elem 0 bvd_element cs={cs_elem}

* r_c at its 1.5 kohm setting
xrc cb 0 0 rppd w=2u l=10.9u m=1 b=0

* dac arms, seven 200 ff units and the half unit on each side, bottoms at a quiet reference
xcfbn elem 0 cap_cmim w=11.49u l=11.49u m=7
xchalfn elem 0 cap_cmim w=8.1u l=8.1u m=1
xcfbp vp 0 cap_cmim w=11.49u l=11.49u m=7
xchalfp vp 0 cap_cmim w=8.1u l=8.1u m=1

* stage 2's input capacitor, its summing node held still by stage 2
xcin 0 vt cap_cmim w=4.03u l=4.03u m=16

* estimated wire loads outside the core
cw_elem elem 0 25f
cw_vp vp 0 25f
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

* The loop is opened at the amplifier as in tia_loop: the two runs give the
* impedance matrix of vt and elem, whose non-reciprocal part is the
* amplifier's transconductance.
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
