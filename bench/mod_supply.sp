mod_supply: modulator's current from the store in each tx state, no carrier
.param pav_dbm = -8
.param vhold = {vdd}
.param vreg = 1.4
.param tx_high = 0

.include bench/antenna.inc

xmod rfp rfn tx vrec 0 modulator
venvelope env 0 0
vsupply vrec 0 {vhold}
vtx tx_drive 0 {tx_high*vreg}
rtx tx_drive tx 5k

* The varactor model overflows if a Newton step swings its terminals far, so its bias nodes are
* seeded at their tx-low levels.
.nodeset v(xmod.mid)={vhold/2} v(xmod.g1)={vhold/2} v(xmod.g2)={vhold/2} v(xmod.g3)={vhold/2}
.nodeset v(xmod.w1)={vhold} v(xmod.w2)={vhold} v(xmod.drive)={vhold}

.control
* TX LOW
op
let drive = v(xmod.drive)
let supply = -i(vsupply)*1e9
let level = v(vrec)
set drive_low = $&drive
set supply_low = $&supply
set supply_level = $&level

* TX HIGH, tx at vreg
alterparam tx_high = 1
reset
op
let drive = v(xmod.drive)
let supply = -i(vsupply)*1e9
set drive_high = $&drive
set supply_high = $&supply

if ($drive_low lt $supply_level - 0.05) or ($drive_high gt 0.05)
  echo "error: the driver's output is $drive_low V with tx low and $drive_high V with tx high, so it did not switch"
else
  echo "mod_supply_tx_low_na = $supply_low"
  echo "mod_supply_tx_high_na = $supply_high"
end
.endc
.end
