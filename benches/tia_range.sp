tia input range with vp away from vcm

* A balanced bridge moves vp and elem together, as the dac does at full scale.
* The swing comes through capacitors, so that ac-coupled input gates see it too.
.param cfb = 2p cc = 1.6p
.param drive = 0

vdda vdda 0 {vdd}
vcm vcm 0 {vdd/2}
vdrive drive_src 0 pwl(0 {vdd/2} 30n {vdd/2} 60n {vdd/2+drive})
rdrive drive_src drive 100
vlow low 0 0

* bridge arms
cfb_p drive vp {cfb}
cc vp 0 {cc}
rbias vp vcm 1meg
cfb_n drive elem {cfb}
cs elem 0 {cc}

xbias vdda 0 ib_tia ib_s2 vbn vbp bb_bias
* The schematic's copy keeps the device names that the margins are read from, which the
* extracted cell does not.
.include $ROOT/build/xschem/bb_tia_schematic.spice
xtia vdda 0 elem vp vt ib_tia low low bb_tia_schematic

* stage 2 at its highest gain as the load
xstage2 vdda 0 vt vcm v2 vdda vdda ib_s2 0 bb_stage2
cquantizer v2 0 0.15p
cw_vt vt 0 15f

.control
let worst = 1
foreach step -0.25 0.25

  * the first run finds the divider that the tia's own input adds to vp
  let drive = $step*(2 + 1.6)/2
  alterparam drive = $&drive
  reset
  save v(vp)
  tran 0.2n 120n
  let swing = v(vp)[length(v(vp))-1] - v(vp)[0]
  let drive = drive*$step/swing
  destroy all
  alterparam drive = $&drive
  reset
  save v(vp)
  tran 0.2n 120n
  let swing = v(vp)[length(v(vp))-1] - v(vp)[0]
  echo at $step vp moved $&swing
  foreach device mn1 mn2 mtf mtr
    let margin = @n.xtia.x{$device}.nsg13_lv_nmos[vds] - @n.xtia.x{$device}.nsg13_lv_nmos[vdss]
    echo at $step $device margin $&margin
    if margin < worst
      let worst = margin
    end
  end
  foreach device mp1 mp2
    let margin = @n.xtia.x{$device}.nsg13_lv_pmos[vds] - @n.xtia.x{$device}.nsg13_lv_pmos[vdss]
    echo at $step $device margin $&margin
    if margin < worst
      let worst = margin
    end
  end
  destroy all
end
let margin_mv = worst*1e3
echo margin_mv = $&margin_mv
.endc
.end
