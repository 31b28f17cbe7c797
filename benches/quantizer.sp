* quantizer thresholds, decision time and supply current

.param dvq=0.80
.param step=1.15*72m
.param period=5n edge=50p
.param seglen=90n first=7.5n
.param first_step=32m ratio=0.6

.include netlist/bb_quantizer.spice

* a 1 Tohm shunt on every node lets the operating point converge at typical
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

* Six searches of 18 cycles, each starting on a rising edge: upper and lower
* threshold of codes 0, 3 and 7. The code changes 1.3 ns after a rising edge,
* as the controller's does. Calibration read mode stays off.
vy2 y2_src 0 pwl(0 0 {first+4*seglen-3.7n} 0 {first+4*seglen-3.65n} {vdd})
vy1 y1_src 0 pwl(0 0 {first+2*seglen-3.7n} 0 {first+2*seglen-3.65n} {vdd})
vy0 y0_src 0 pwl(0 0 {first+2*seglen-3.7n} 0 {first+2*seglen-3.65n} {vdd})
ry2 y2_src y2 500
ry1 y1_src y1 500
ry0 y0_src y0 500
vcal cal 0 0
vhold hold 0 0

* time since the start of the search
vage age 0 pwl(0 0 {first} 0
+ {first+seglen-1p} {seglen-1p} {first+seglen} 0
+ {first+2*seglen-1p} {seglen-1p} {first+2*seglen} 0
+ {first+3*seglen-1p} {seglen-1p} {first+3*seglen} 0
+ {first+4*seglen-1p} {seglen-1p} {first+4*seglen} 0
+ {first+5*seglen-1p} {seglen-1p} {first+5*seglen} 0
+ {first+6*seglen-1p} {seglen-1p})

* 1 while the upper threshold is searched
vupper upper 0 pwl(0 1 {first+seglen-1p} 1 {first+seglen} 0
+ {first+2*seglen-1p} 0 {first+2*seglen} 1
+ {first+3*seglen-1p} 1 {first+3*seglen} 0
+ {first+4*seglen-1p} 0 {first+4*seglen} 1
+ {first+5*seglen-1p} 1 {first+5*seglen} 0)

* expected threshold, set 2 ns after the first edge of each search
vguess guess 0 pwl(0 {-3.5*step+36m}
+ {first+seglen+2n} {-3.5*step+36m} {first+seglen+2.05n} {-3.5*step-36m}
+ {first+2*seglen+2n} {-3.5*step-36m} {first+2*seglen+2.05n} {-0.5*step+36m}
+ {first+3*seglen+2n} {-0.5*step+36m} {first+3*seglen+2.05n} {-0.5*step-36m}
+ {first+4*seglen+2n} {-0.5*step-36m} {first+4*seglen+2.05n} {3.5*step+36m}
+ {first+5*seglen+2n} {3.5*step+36m} {first+5*seglen+2.05n} {3.5*step-36m})

* Bang-bang search: 2.8 to 3.6 ns after each edge the level moves towards the
* threshold by a step that shrinks by the ratio every cycle, so 14 decisions
* cover +/- 80 mV and end within 0.05 mV. The first cycle clears the level.
vmove move 0 pulse(0 1 {2.5n+2.8n} 20p 20p 0.8n {period})
cacc acc 0 1p
bclear 0 acc i=-10m*v(acc)*(v(age) < 5n ? 1 : 0)
bsearch 0 acc i={1.25m*first_step}*exp({ln(ratio)/period}*(v(age)-7.8n))*v(move)
+ *(v(age) > 7.5n && v(age) < 74.5n ? 1 : 0)
+ *(v(upper) > 0.5 ? (v(hi) > {vdd/2} ? -1 : 1) : (v(lo) > {vdd/2} ? 1 : -1))

* then 5 mV on the far side, the near side and the far side again
bover over 0 v=(v(age) < 73n ? 0 : v(age) < 78n ? -5m : v(age) < 83n ? 5m : -5m)*(v(upper) > 0.5 ? 1 : -1)

* stage 2 output through its output resistance and load
bstage2 stage2 0 v=v(vcm_src)+v(guess)+v(acc)+v(over)
rstage2 stage2 in 1k
cstage2 in 0 300f

xq vdda vddd 0 in vcm vqp vqn clk rst cal hold y2 y1 y0 hi lo bb_quantizer

* A third comparator on its own supply, with both inputs driven, gives the
* decision time against a known overdrive. Groups of ten cycles at VCM - 0.32,
* VCM and VCM + 0.32 V each take 5, 1, 0.3 and 0.1 mV both ways after a
* decision the other way. The levels move 0.5 ns after each falling edge.
vdda_probe vdda_probe 0 {vdd}
bcycle cycle 0 v=floor((time-0.5n)/{period})
bgroup group 0 v=floor((v(cycle)-1)/10)
bplace place 0 v=v(cycle)-1-10*v(group)
bprobe_ref probe_ref_src 0 v=v(vcm_src)+(v(group) < 0.5 ? -0.32 : v(group) < 1.5 ? 0 : v(group) < 2.5 ? 0.32 : 0)
bprobe_in probe_in_src 0 v=v(probe_ref_src)+(v(place) < 0.5 ? -5m : v(place) < 1.5 ? 5m : v(place) < 2.5 ? -5m
+ : v(place) < 3.5 ? 1m : v(place) < 4.5 ? -1m : v(place) < 5.5 ? 0.3m : v(place) < 6.5 ? -0.3m
+ : v(place) < 7.5 ? 0.1m : v(place) < 8.5 ? -0.1m : 5m)
rprobe_ref probe_ref_src probe_ref 1k
cprobe_ref probe_ref 0 300f
rprobe_in probe_in_src probe_in 1k
cprobe_in probe_in 0 300f
xprobe vdda_probe 0 clk probe_in probe_ref probe_up probe_down bb_strongarm
cprobe_up probe_up 0 5f
cprobe_down probe_down 0 5f

.control
set num_threads=1
save v(guess) v(acc) v(in) v(stage2) v(vcm) v(vdda) v(clk) v(hi) v(lo) v(xq.high_spare) v(xq.low_spare) v(probe_up) v(probe_down) v(xq.threshold_high) v(xq.threshold_low) i(vdda) i(vddd) i(vqp_src) i(vqn_src)
tran 50p 547.5n

* thresholds as the search left them
let start = 7.5n
let seglen = 90n
let found = start + 74.4n
meas tran g0 find v(guess) at=$&found
meas tran a0 find v(acc) at=$&found
let found = found + seglen
meas tran g1 find v(guess) at=$&found
meas tran a1 find v(acc) at=$&found
let found = found + seglen
meas tran g2 find v(guess) at=$&found
meas tran a2 find v(acc) at=$&found
let found = found + seglen
meas tran g3 find v(guess) at=$&found
meas tran a3 find v(acc) at=$&found
let found = found + seglen
meas tran g4 find v(guess) at=$&found
meas tran a4 find v(acc) at=$&found
let found = found + seglen
meas tran g5 find v(guess) at=$&found
meas tran a5 find v(acc) at=$&found
let th_hi_y0_mv = 1000*(g0 + a0)
let th_lo_y0_mv = 1000*(g1 + a1)
let th_hi_y3_mv = 1000*(g2 + a2)
let th_lo_y3_mv = 1000*(g3 + a3)
let th_hi_y7_mv = 1000*(g4 + a4)
let th_lo_y7_mv = 1000*(g5 + a5)
let step_mv = (th_hi_y7_mv - th_hi_y0_mv + th_lo_y7_mv - th_lo_y0_mv)/14
let window_mv = (th_hi_y0_mv - th_lo_y0_mv + th_hi_y3_mv - th_lo_y3_mv + th_hi_y7_mv - th_lo_y7_mv)/3
echo "th_hi_y0_mv = $&th_hi_y0_mv"
echo "th_lo_y0_mv = $&th_lo_y0_mv"
echo "th_hi_y3_mv = $&th_hi_y3_mv"
echo "th_lo_y3_mv = $&th_lo_y3_mv"
echo "th_hi_y7_mv = $&th_hi_y7_mv"
echo "th_lo_y7_mv = $&th_lo_y7_mv"
echo "step_mv = $&step_mv"
let target_step = 1.15*72
let error_hi_y0 = abs(th_hi_y0_mv - (-3.5*target_step + 36))
let error_lo_y0 = abs(th_lo_y0_mv - (-3.5*target_step - 36))
let error_hi_y3 = abs(th_hi_y3_mv - (-0.5*target_step + 36))
let error_lo_y3 = abs(th_lo_y3_mv - (-0.5*target_step - 36))
let error_hi_y7 = abs(th_hi_y7_mv - (3.5*target_step + 36))
let error_lo_y7 = abs(th_lo_y7_mv - (3.5*target_step - 36))
let threshold_error_mv = max(max(max(error_hi_y0, error_lo_y0), max(error_hi_y3, error_lo_y3)), max(error_hi_y7, error_lo_y7))
echo "threshold_error_mv = $&threshold_error_mv"

* plate voltages 20 ps before the last search edge, comparators in precharge
let plate_high = v(xq.threshold_high) - v(vcm)
let plate_low = v(xq.threshold_low) - v(vcm)
let before = start + 70n - 20p
meas tran plate_hi_y0 find plate_high at=$&before
let before = before + seglen
meas tran plate_lo_y0 find plate_low at=$&before
let before = before + seglen
meas tran plate_hi_y3 find plate_high at=$&before
let before = before + seglen
meas tran plate_lo_y3 find plate_low at=$&before
let before = before + seglen
meas tran plate_hi_y7 find plate_high at=$&before
let before = before + seglen
meas tran plate_lo_y7 find plate_low at=$&before
let plate_step_mv = 1000*(plate_hi_y7 - plate_hi_y0 + plate_lo_y7 - plate_lo_y0)/14
let offset_hi_y0_mv = th_hi_y0_mv - 1000*plate_hi_y0
let offset_lo_y0_mv = th_lo_y0_mv - 1000*plate_lo_y0
let offset_hi_y3_mv = th_hi_y3_mv - 1000*plate_hi_y3
let offset_lo_y3_mv = th_lo_y3_mv - 1000*plate_lo_y3
let offset_hi_y7_mv = th_hi_y7_mv - 1000*plate_hi_y7
let offset_lo_y7_mv = th_lo_y7_mv - 1000*plate_lo_y7
echo "plate_step_mv = $&plate_step_mv"
echo "offset_hi_y0_mv = $&offset_hi_y0_mv"
echo "offset_lo_y0_mv = $&offset_lo_y0_mv"
echo "offset_hi_y3_mv = $&offset_hi_y3_mv"
echo "offset_lo_y3_mv = $&offset_lo_y3_mv"
echo "offset_hi_y7_mv = $&offset_hi_y7_mv"
echo "offset_lo_y7_mv = $&offset_lo_y7_mv"
echo "window_mv = $&window_mv"

* decision time from the clock to the rising output
let half = 0.5*v(vdda)[0]

* 5 mV both ways on the threshold plates
let tdec_plate_5mv_ps = 0
let edge = start + 80n
let upper = 1
let k = 0
while k < 6
  let n = 0
  while n < 2
    let from = edge - 0.5n
    meas tran tclk when v(clk)=$&half rise=1 td=$&from
    if upper = 1
      if n = 0
        meas tran tout when v(hi)=$&half rise=1 td=$&from
      else
        meas tran tout when v(xq.high_spare)=$&half rise=1 td=$&from
      end
    else
      if n = 0
        meas tran tout when v(lo)=$&half rise=1 td=$&from
      else
        meas tran tout when v(xq.low_spare)=$&half rise=1 td=$&from
      end
    end
    let tdec_plate_5mv_ps = max(tdec_plate_5mv_ps, 1e12*(tout - tclk))
    let edge = edge + 5n
    let n = n + 1
  end
  let edge = edge + seglen - 10n
  let upper = 1 - upper
  let k = k + 1
end
echo "tdec_plate_5mv_ps = $&tdec_plate_5mv_ps"

* Driven comparator over overdrive and common mode. A decision that has not
* come within the clock period reads as one period.
let tdec_5mv_ps = 0
let tdec_1mv_ps = 0
let tdec_300uv_ps = 0
let tdec_100uv_ps = 0
let g = 0
while g < 3
  let m = 1
  while m < 9
    let edge = 2.5n + 5n*(1 + 10*g + m)
    let from = edge - 0.5n
    meas tran tclk when v(clk)=$&half rise=1 td=$&from
    if m - 2*floor(m/2) = 1
      meas tran tout when v(probe_up)=$&half rise=1 td=$&from
    else
      meas tran tout when v(probe_down)=$&half rise=1 td=$&from
    end
    let tdec = min(1e12*(tout - tclk), 5000)
    if m < 3
      let tdec_5mv_ps = max(tdec_5mv_ps, tdec)
    else
      if m < 5
        let tdec_1mv_ps = max(tdec_1mv_ps, tdec)
      else
        if m < 7
          let tdec_300uv_ps = max(tdec_300uv_ps, tdec)
        else
          let tdec_100uv_ps = max(tdec_100uv_ps, tdec)
        end
      end
    end
    let m = m + 1
  end
  let g = g + 1
end
echo "tdec_5mv_ps = $&tdec_5mv_ps"
echo "tdec_1mv_ps = $&tdec_1mv_ps"
echo "tdec_300uv_ps = $&tdec_300uv_ps"
echo "tdec_100uv_ps = $&tdec_100uv_ps"

* stage 2 output disturbed by both comparators, code 3
let from = start + 2*seglen + 65n
let to = from + 5n
let v2_error = v(in) - v(stage2)
meas tran kick_max max v2_error from=$&from to=$&to
meas tran kick_min min v2_error from=$&from to=$&to
let kick_mv = 1000*kick_max
if -kick_min > kick_max
  let kick_mv = -1000*kick_min
end
let before = start + 2*seglen + 69.98n
meas tran kick_left find v2_error at=$&before
let kick_left_mv = 1000*kick_left
echo "kick_mv = $&kick_mv"
echo "kick_left_mv = $&kick_left_mv"

* supply current while the upper threshold of code 3 is searched
let from = start + 2*seglen + 5n
let to = start + 2*seglen + 70n
meas tran ia avg i(vdda) from=$&from to=$&to
meas tran id avg i(vddd) from=$&from to=$&to
meas tran iqp avg i(vqp_src) from=$&from to=$&to
let iq_ua = -1e6*(ia + id + iqp)
let ia_ua = -1e6*ia
let id_ua = -1e6*id
let iqp_ua = -1e6*iqp
echo "iq_ua = $&iq_ua"
echo "ia_ua = $&ia_ua"
echo "id_ua = $&id_ua"
echo "iqp_ua = $&iqp_ua"
.endc

.end
