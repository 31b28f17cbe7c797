stage 2 reset from a supply ramp

* supplies and references ramp from zero in 1 us, RST falls at 2.5 us
vdda vdda 0 pwl(0 0 1u {vdd})
vcm_src vcm_src 0 pwl(0 0 1u {vdd/2})
rcm vcm_src vcm 1k
ccm vcm 0 10p

* bias from bb_bias, its TIA output into the TIA's input mirror as drawn, whose outputs
* draw from their own supply
vdda_load vdda_load 0 pwl(0 0 1u {vdd})
xbias vdda 0 ib_tia ib vbn vbp bb_bias
xtia_diode ib_tia ib_tia 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1
xtia_fold vdda_load ib_tia 0 0 sg13_lv_nmos w=80u l=1u ng=20 m=1
xtia_bias1 vdda_load ib_tia 0 0 sg13_lv_nmos w=8u l=1u ng=2 m=1
xtia_bias2 vdda_load ib_tia 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* gain pins follow the supply
vg1 g1_src 0 pwl(0 0 1u {vdd*floor(gain_code/2)})
rg1 g1_src g1 1k
vg0 g0_src 0 pwl(0 0 1u {vdd*(gain_code-2*floor(gain_code/2))})
rg0 g0_src g0 1k

vrst rst_src 0 pwl(0 0 1u {vdd} 2.5u {vdd} 2.51u 0)
rrst rst_src rst 1k

* input held at VCM by the TIA output impedance
rin vcm vt 1k

xstage2 vdda 0 vt vcm v2 g1 g0 ib rst bb_stage2

* quantizer input and estimated wire loads
cq v2 0 0.3p
cw_vt vt 0 15f
cw_v2 v2 0 15f
cw_sum xstage2.X 0 5f
cw_ib ib 0 10f
cw_ib_tia ib_tia 0 10f
cw_vbn vbn 0 5f
cw_vbp vbp 0 5f

.options method=gear reltol=1e-4
.tran 2n 2.5u 0 5n uic
.meas tran v2_at_release find v(v2) at=2.49u
.meas tran vcm_at_release find v(vcm) at=2.49u
.meas tran v2_reset_mv param='1000*abs(v2_at_release-vcm_at_release)'
.end
