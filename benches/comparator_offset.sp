comparator input offset by a bang-bang search

.param period=5n edge=50p
.param first_step=40m ratio=0.75

* supplies and the reference input at VCM
vdda vdda 0 {vdd}
vref ref_src 0 {vdd/2}
rref ref_src ref 1k
cref ref 0 300f

* clock with rising edges at 2.5 ns + n period
vclk clk_src 0 pulse(0 {vdd} 2.5n {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200

xcomp vdda 0 clk in ref outp outn bb_strongarm
cout_p outp 0 5f
cout_n outn 0 5f

* The level moves towards the threshold 1 ns before each rising edge by a
* step that shrinks by the ratio every cycle, so 24 decisions end within 0.1 mV.
vmove move 0 pulse(0 1 {2.5n+3.2n} 20p 20p 0.6n {period})
cacc acc 0 1p
* a DC path lets the operating point converge without the transient fallback
racc acc 0 1e12
bsearch 0 acc i={1.6m*first_step}*exp({ln(ratio)/period}*(time-5n))*v(move)*(v(outp) > {vdd/2} ? -1 : 1)
bin input 0 v=v(ref_src)+v(acc)
rin input in 1k
cin in 0 300f

.control
set num_threads=1
save v(acc)
tran 50p 125.5n
meas tran offset find v(acc) at=125n
let offset_mv = 1000*offset
echo "offset_mv = $&offset_mv"
.endc

.end
