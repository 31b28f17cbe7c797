c_c steps of the drawn array, seen from vp at 5 mhz with cb held

vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vp vp 0 dc {vdd/2} ac 1
vcb cb 0 0
vrst rst 0 0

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

xcc vdda 0 vcm vp cb cc5 cc4 cc3 cc2 cc1 cc0 rst bb_ccarray

.control
let cap = vector(64)
let code = 0
while code < 64
  alter vsel5 dc = floor(code/32) - 2*floor(code/64)
  alter vsel4 dc = floor(code/16) - 2*floor(code/32)
  alter vsel3 dc = floor(code/8) - 2*floor(code/16)
  alter vsel2 dc = floor(code/4) - 2*floor(code/8)
  alter vsel1 dc = floor(code/2) - 2*floor(code/4)
  alter vsel0 dc = code - 2*floor(code/2)
  ac lin 1 5meg 5meg
  let cap[code] = -imag(i(vp))/(2*pi*5e6)
  destroy all
  let code = code + 1
end

let lsb = (cap[63] - cap[0])/63
let dnl = (cap[1,63] - cap[0,62])/lsb - 1
let inl = (cap - cap[0])/lsb - vector(64)
let dnl_worst = vecmax(abs(dnl))
let inl_worst = vecmax(abs(inl))
let c0 = cap[0]*1e15
let lsb_ff = lsb*1e15
echo dnl_lsb = $&dnl_worst
echo inl_lsb = $&inl_worst
echo c0_ff = $&c0
echo lsb_ff = $&lsb_ff
.endc
.end
