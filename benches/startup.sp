channel start-up from a supply ramp
* supplies and references ramp from zero in 1 us; RST_N is released at 2.5 us
.include $ROOT/netlist/bb_bridge.spice
.include $ROOT/netlist/bb_quantizer.spice
.include $ROOT/netlist/baker_bridge.spice
.include $ROOT/build/rtl/bb_ctrl.spice
.include $ROOT/benches/bvd_element.spice
.param ramp=1u

vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
vcm vcm_src 0 pwl(0 0 {ramp} {vdd/2})
rcm vcm_src vcm 100
vrefp vrefp_src 0 pwl(0 0 {ramp} {vdd/2+0.064})
rrefp vrefp_src vrefp 100
vrefn vrefn_src 0 pwl(0 0 {ramp} {vdd/2-0.064})
rrefn vrefn_src vrefn 100
vqp vqp_src 0 pwl(0 0 {ramp} {vdd/2+0.40})
rqp vqp_src vqp 100
vqn vqn_src 0 pwl(0 0 {ramp} {vdd/2-0.40})
rqn vqn_src vqn 100

* the clock is held low until reset is released, so that the run is spent on the analog settling
vclk clk_src 0 pulse(0 {vdd} 2.6u 50p 50p 2.45n 5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 2.5u 0 2.5001u {vdd})
rrst rst_src rst_n 1k
vcc5 cc5_src 0 pwl(0 0 {ramp} {vdd})
rcc5 cc5_src cc5 1k

vin src 0 0
xelement src elem 0 bvd_element cs=1.6p
cpad elem 0 0.1p
xchannel elem vdda vddd 0 vcm vrefp vrefn vqp vqn clk rst_n 0 cc5 0 0 0 0 0 0 0 0 0 vdda vdda
+ up dn code2 code1 code0 cal_done trim5 trim4 trim3 trim2 trim1 trim0 baker_bridge

.options method=gear reltol=1e-4
* Step limits of 10 and then 2 ns stopped the run at slow_cold 434 and 492 ns in, on VCM, as
* the controller's cells switch on the rising supply.
.tran 1n 2.5u 0 1n uic
.meas tran vp_at_release find v(xchannel.vp) at=2.45u
.meas tran vcm_at_release find v(vcm) at=2.45u
.meas tran vp_error_mv param='1000*abs(vp_at_release-vcm_at_release)'
.end
