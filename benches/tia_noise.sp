tia input-referred noise with the element and the bridge

.include $ROOT/netlist/bb_bridge.spice
.include $ROOT/benches/bvd_element.spice

.param cs_elem = 2.7p

* supplies and references
vdda vdda 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 100
vrefp_src vrefp_src 0 {vdd/2+0.064}
rrefp vrefp_src vrefp 100
vrefn_src vrefn_src 0 {vdd/2-0.064}
rrefn vrefn_src vrefn 100

* digital pins, dac held at y = 3, c_c at code 63, reset low, r_c = 1.5 kohm
vhigh high_src 0 {vdd}
rpin_high high_src high 1k
vlow low_src 0 0
rpin_low low_src low 1k

xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias
xbridge vdda 0 vcm vrefp vrefn low low low low high high high elem vp
+ high high high high high high high high high high low bb_bridge
vin src 0 0
xelement src elem 0 bvd_element cs={cs_elem} noisy=0
xtia vdda 0 elem vp vt ib_tia low low bb_tia

* stage 2 at its highest gain as the load, with the quantizer's input as its own load
xstage2 vdda 0 vt vcm v2 high high ib_s2 0 bb_stage2
cquantizer v2 0 0.15p

* estimated wire loads
cw_vt vt 0 15f
cw_ib ib_tia 0 10f

* test current into the element electrode
iin 0 elem dc 0 ac 1

.control
* transimpedance from elem to vt
ac lin 1 5meg 5meg

* .noise sees no clocked-circuit noise, so this figure is an estimate
noise v(vt) iin lin 1 5meg 5meg
setplot noise1
let vt_noise = onoise_spectrum
let zt = mag(ac1.v(vt))
let in_pa = vt_noise/zt*1e12
let zt_kohm = zt/1e3
echo in_pa = $&in_pa
echo zt_kohm = $&zt_kohm
.endc
.end
