bias start-up from a supply ramp

* supply ramp from zero, no operating point
vdda vdda 0 pwl(0 0 {ramp_us*1u} {vdd})

xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias

* each output into its consumer's input mirror as drawn, the mirror outputs on a supply of their own
vload vload 0 pwl(0 0 {ramp_us*1u} {vdd})
vsense_tia ib_tia tia_in 0
xtia_diode tia_in tia_in 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1
xtia_fold vload tia_in 0 0 sg13_lv_nmos w=80u l=1u ng=20 m=1
xtia_bias1 vload tia_in 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1
xtia_bias2 vload tia_in 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vsense_s2 ib_s2 s2_in 0
xs2_diode s2_in s2_in 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xs2_tail vload s2_in 0 0 sg13_lv_nmos w=40u l=2u ng=10 m=1
xs2_sink vload s2_in 0 0 sg13_lv_nmos w=88u l=2u ng=22 m=1
xs2_replica_p vload s2_in 0 0 sg13_lv_nmos w=0.15u l=7.5u ng=1 m=1
xs2_replica_n vload s2_in 0 0 sg13_lv_nmos w=0.15u l=7.5u ng=1 m=1
xs2_sense_high vload s2_in 0 0 sg13_lv_nmos w=1.9u l=2u ng=1 m=1
xs2_sense_low vload s2_in 0 0 sg13_lv_nmos w=0.48u l=2u ng=1 m=1

* estimated wire loads
cw_tia ib_tia 0 10f
cw_s2 ib_s2 0 10f
cw_vbn vbn 0 5f
cw_vbp vbp 0 5f

.tran 10n {ramp_us*1u + 10u} 0 10n uic
.csparam ramp = {ramp_us*1u}

.control
run

* last time that either current is outside 5 % of its final value
let ib_tia = i(vsense_tia)
let ib_s2 = i(vsense_s2)
let tia_final = ib_tia[length(ib_tia) - 1]
let s2_final = ib_s2[length(ib_s2) - 1]
let outside = (abs(ib_tia - tia_final) gt (0.05 * abs(tia_final))) + (abs(ib_s2 - s2_final) gt (0.05 * abs(s2_final)))
let last_outside = vecmax(time * (outside gt 0))
let settle = (last_outside - ramp) * 1e6

* A settle time inside the ramp is printed as it is. A core left at zero
* current reads as never settled.
if (tia_final lt 2e-6) | (s2_final lt 2e-6)
  let settle = (time[length(time) - 1] - ramp) * 1e6
end

let ib_tia_ua = tia_final * 1e6
let ib_s2_ua = s2_final * 1e6
let supply_ua = -i(vdda)[length(time) - 1] * 1e6
echo settle_us = $&settle
echo ib_tia_ua = $&ib_tia_ua
echo ib_s2_ua = $&ib_s2_ua
echo supply_ua = $&supply_ua
.endc
.end
