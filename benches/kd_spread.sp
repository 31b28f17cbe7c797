dac level step at vp at the balance code of three elements

.include $ROOT/netlist/bb_bridge.spice

* supplies and references, the dac span of the highest gain
vdda vdda 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 100
vrefp_src vrefp_src 0 dc {vdd/2+0.064} ac 1
rrefp vrefp_src vrefp 100
vrefn_src vrefn_src 0 dc {vdd/2-0.064} ac 0
rrefn vrefn_src vrefn 100

* code bits, each a 0 or 1 times the supply
vsel5 sel5 0 0
vsel4 sel4 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
bcc5 cc5 0 v = v(vdda) * v(sel5)
bcc4 cc4 0 v = v(vdda) * v(sel4)
bcc3 cc3 0 v = v(vdda) * v(sel3)
bcc2 cc2 0 v = v(vdda) * v(sel2)
bcc1 cc1 0 v = v(vdda) * v(sel1)
bcc0 cc0 0 v = v(vdda) * v(sel0)

* every level at vrefp, so that all seven units carry the ac drive
xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias
xbridge vdda 0 vcm vrefp vrefn vdda vdda vdda vdda vdda vdda vdda elem vp
+ cc5 cc4 cc3 cc2 cc1 cc0 0 0 0 0 0 bb_bridge
xtia vdda 0 elem vp vt ib_tia 0 0 bb_tia
xstage2 vdda 0 vt vcm v2 vdda vdda ib_s2 0 bb_stage2
cquantizer v2 0 0.3p

* element shunt capacitance alone, and the pad
cs elem 0 1.6p
cpad elem 0 0.1p

.control
let elements = vector(3)
let elements[0] = 0.5e-12
let elements[1] = 1.6e-12
let elements[2] = 2.7e-12
let balance = vector(3)
let kd = vector(3)
let half = vector(3)
let probe = vector(2)
let ends = vector(4)

let element = 0
while element < 3
  alter cs = elements[element]

  * The balance lies where the bridge error, projected on its change from code 0
  * to 63, changes sign. A binary search keeps the last code on the code-0 side.
  let point = 0
  while point < 2
    let code = 63*point
    alter vsel5 dc = floor(code/32) - 2*floor(code/64)
    alter vsel4 dc = floor(code/16) - 2*floor(code/32)
    alter vsel3 dc = floor(code/8) - 2*floor(code/16)
    alter vsel2 dc = floor(code/4) - 2*floor(code/8)
    alter vsel1 dc = floor(code/2) - 2*floor(code/4)
    alter vsel0 dc = code - 2*floor(code/2)
    ac lin 1 5meg 5meg
    let error = (v(vt) - v(vp))/v(vp)
    let ends[2*point] = real(error)
    let ends[2*point + 1] = imag(error)
    destroy all
    let point = point + 1
  end
  let step_real = ends[2] - ends[0]
  let step_imag = ends[3] - ends[1]
  let side = ends[0]*step_real + ends[1]*step_imag

  let low = 0
  let high = 63
  while high - low > 1
    let code = floor((low + high)/2)
    alter vsel5 dc = floor(code/32) - 2*floor(code/64)
    alter vsel4 dc = floor(code/16) - 2*floor(code/32)
    alter vsel3 dc = floor(code/8) - 2*floor(code/16)
    alter vsel2 dc = floor(code/4) - 2*floor(code/8)
    alter vsel1 dc = floor(code/2) - 2*floor(code/4)
    alter vsel0 dc = code - 2*floor(code/2)
    ac lin 1 5meg 5meg
    let error = (v(vt) - v(vp))/v(vp)
    let probe[0] = real(error)*step_real + imag(error)*step_imag
    destroy all
    if probe[0]*side > 0
      let low = code
    else
      let high = code
    end
  end
  let balance[element] = low

  * level step from the seven units, then the half unit alone from vrefn
  let code = low
  alter vsel5 dc = floor(code/32) - 2*floor(code/64)
  alter vsel4 dc = floor(code/16) - 2*floor(code/32)
  alter vsel3 dc = floor(code/8) - 2*floor(code/16)
  alter vsel2 dc = floor(code/4) - 2*floor(code/8)
  alter vsel1 dc = floor(code/2) - 2*floor(code/4)
  alter vsel0 dc = code - 2*floor(code/2)
  ac lin 1 5meg 5meg
  let kd[element] = 0.128*mag(v(vp))/7
  destroy all
  alter vrefp_src acmag = 0
  alter vrefn_src acmag = 1
  ac lin 1 5meg 5meg
  let half[element] = 0.128*mag(v(vp))/kd[element]
  destroy all
  alter vrefp_src acmag = 1
  alter vrefn_src acmag = 0

  let element = element + 1
end

let kd_mv = kd*1e3
let spread = 100*vecmax(abs(kd/kd[1] - 1))
let half_worst = vecmax(abs(half - 0.5))
let code_050 = balance[0]
let code_160 = balance[1]
let code_270 = balance[2]
let kd_050 = kd_mv[0]
let kd_160 = kd_mv[1]
let kd_270 = kd_mv[2]
echo balance_code_050 = $&code_050
echo balance_code_160 = $&code_160
echo balance_code_270 = $&code_270
echo kd_050_mv = $&kd_050
echo kd_160_mv = $&kd_160
echo kd_270_mv = $&kd_270
echo kd_spread_pct = $&spread
echo half_error_levels = $&half_worst
.endc
.end
