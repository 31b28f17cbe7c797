quantizer calibration read: sample, hold and a 2 mV step either way

.param dvq=0.80
.param period=5n edge=50p

.include netlist/bb_quantizer.spice

.option rshunt=1e12

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 1k
ccm vcm 0 10p
vqp_src vqp_src 0 {vdd/2+dvq/2}
rqp vqp_src vqp 100
cqp vqp 0 10p
vqn_src vqn_src 0 {vdd/2-dvq/2}
rqn vqn_src vqn 100
cqn vqn 0 10p

* clock with rising edges at 2.5 ns + n period, reset released at 5 ns
vclk clk_src 0 pulse(0 {vdd} 2.5n {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rrst rst_src rst 500

* code 5 on the pins shows that the bits stay neutral
vy2 y2_src 0 {vdd}
ry2 y2_src y2 500
vy1 y1_src 0 0
ry1 y1_src y1 500
vy0 y0_src 0 {vdd}
ry0 y0_src y0 500

* CAL from 6 ns, HOLD from 33.5 ns, both moving while the clock is high
vcal cal_src 0 pwl(0 0 6n 0 6.05n {vdd})
rcal cal_src cal 500
vhold hold_src 0 pwl(0 0 33.5n 0 33.55n {vdd})
rhold hold_src hold 500

* V2 rests 15 mV above VCM, then steps +2 mV for the edge at 42.5 ns,
* back for 47.5 ns, -2 mV for 52.5 ns and back for 57.5 ns
vin in_src 0 pwl(0 {vdd/2+15m} 40n {vdd/2+15m} 40.05n {vdd/2+17m} 45n {vdd/2+17m} 45.05n {vdd/2+15m}
+ 50n {vdd/2+15m} 50.05n {vdd/2+13m} 55n {vdd/2+13m} 55.05n {vdd/2+15m})
rin in_src in 1k
cin in 0 300f

xq vdda vddd 0 in vcm vqp vqn clk rst cal hold y2 y1 y0 hi lo bb_quantizer

.control
set num_threads=1
save v(in) v(vcm) v(hi) v(lo) v(vdda) v(xq.threshold_high) v(xq.threshold_low)
tran 20p 80n

* outputs 2 ns after each edge, 1 when above half the supply
let half = 0.5*v(vdda)[0]
meas tran hi_up find v(hi) at=44.5n
meas tran lo_up find v(lo) at=44.5n
meas tran hi_rest find v(hi) at=49.5n
meas tran lo_rest find v(lo) at=49.5n
meas tran hi_down find v(hi) at=54.5n
meas tran lo_down find v(lo) at=54.5n
let errors = (hi_up lt half) + (lo_up gt half) + (hi_down gt half) + (lo_down lt half)
echo "cal_read_errors = $&errors"

* held plates against the resting V2, 20 ps before the edges at 37.5 and 77.5 ns
let plate_high = v(xq.threshold_high) - v(in)
let plate_low = v(xq.threshold_low) - v(in)
meas tran high_start find plate_high at=37.48n
meas tran low_start find plate_low at=37.48n
meas tran high_end find plate_high at=77.48n
meas tran low_end find plate_low at=77.48n
let sample_high_mv = 1000*high_start
let sample_low_mv = 1000*low_start
echo "sample_high_mv = $&sample_high_mv"
echo "sample_low_mv = $&sample_low_mv"

* drift of the held plates over 10 ns, from the edge at 62.5 ns to 72.5 ns
let high_plate = v(xq.threshold_high)
let low_plate = v(xq.threshold_low)
meas tran high_a find high_plate at=62.48n
meas tran high_b find high_plate at=72.48n
meas tran low_a find low_plate at=62.48n
meas tran low_b find low_plate at=72.48n
let droop_mv = 1000*max(abs(high_b - high_a), abs(low_b - low_a))
echo "droop_mv = $&droop_mv"
.endc

.end
