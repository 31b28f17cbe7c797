# Drawn cells

Each drawn cell has a Magic Tcl script here that places the kit's devices and wires them by hand. `make layout` runs every script listed in the Makefile's `DRAWN` in Magic with the kit's technology and writes `build/layout/CELL.gds`, and draws the C_C array to `doc/core_layout.png`. The GDS is a build product and is not committed. The configuration `signoff/baker_bridge_core.toml` checks the drawn cells with DRC and LVS and simulates them extracted.

| File | Contents |
|---|---|
| draw.tcl | painting, vias, pins, device placement and the geometry of the generated devices |
| bb_ccarray.tcl | the C_C array, its bit switches, the VP clamp, RBIAS and CDECCM |
| pcell.py | writes one of the kit's KLayout PCells as a GDS cell for Magic to read |
| plot.py | draws a GDS as a PNG in the kit's colours |

## Cell scripts

A cell script sources `draw.tcl`, names its top cell, and then draws in microns in this order: devices, the wiring of each group of devices, the nets between groups, the pins, and finally `gds write CELL.gds`. Coordinates are computed from a few placement variables at the top of each group, so that a group moves as a whole. Every port is labelled on metal in the top cell with `pin`, and no generated device carries labels of its own, since a label inside a device would name a net.

| Procedure | Use |
|---|---|
| `device NAME TYPE X Y PARAMS` | a Magic kit generator (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`) with the cell's origin at X, Y |
| `pcell NAME DEVICE X Y KEY=VALUE` | a KLayout kit PCell (`rhigh`, `rppd`, ...) read with `gds readonly true` |
| `rect`, `wire`, `via`, `stack`, `pin` | boxes, wires, vias of 0.3 um or more, via stacks from Metal1 up, labelled pins |
| `stripes`, `drains`, `sources`, `gate_y`, `gate_x`, `ring` | where a generated MOS has its source and drain stripes, gate contacts and guard ring |

A generated MOS takes `w` per finger and `nf` fingers. Its stripes lie `l + 0.38` um apart about the origin with drains on the even ones, their Metal2 reaches `w/2 - 0.135` um from the origin, the gate contacts sit `w/2 + 0.22` um away, and the guard ring's centre line is `nf (l + 0.38)/2 + 0.51` um out in x and `w/2 + 0.59` um in y. With `conn_gates 1` the gate contacts of all fingers share a Metal2 bar at top and bottom.

## C_C array

The 64 units and 36 dummies sit on a 10 um grid, ten by ten, with the dummies as the outer ring. Bits 5 and 4 fill whole columns placed symmetrically about the middle, bit 3 one middle column and bits 2, 1, 0 and the always-on unit the other. Each bit line runs on Metal2 under its own column, reaches each unit's bottom plate through a via stack at the plate's lower edge, and joins a Metal3 bus below the array that leads to the bit's switch. The top plates are joined on TopMetal1 along each row and on TopMetal2 up the middle, and VP leaves on TopMetal2 to the clamp and RBIAS.

A bit that is off leaves its bottom plates floating, so its line's capacitance to ground and to the other lines adds to C_C and bends its steps. The placement keeps each line under its own units and away from the others, and puts the small switches beside their column.

| C_C from VP at 5 MHz, typical | schematic | extracted |
|---|---|---|
| code 0 | 113 fF | 278 fF |
| code 63 | 3218 fF | 3305 fF |
| step (LSB) | 49.2 fF | 48.0 fF |
| worst DNL | 0.07 LSB | 0.19 LSB at 15 to 16 |
| INL | 0.04 LSB | -0.04 to 0.19 LSB |

The same array drawn as a checkerboard common centroid, with every column carrying all bit lines, had 0.44 LSB of DNL and 1.3 LSB of INL. The centroid of bit 3 is now half a column off the middle, which costs far less than those couplings.

RBIAS is the section marked "bias resistor" in `bb_ccarray.tcl`. It draws the kit's rhigh PCell in ten 34 um segments in series and ends in two Metal2 drops, the VP end onto the VP line and the VCM end onto the VCM line. Another device in its place needs only those two drops.

## Traps met

- `magic::gencell` places a cell by its lower-left corner and clamps sizes to the generator's limits (30 um for cap_cmim), so `device` makes the cell with `gencell_makecell` and places it by its origin.
- Magic's own rhigh lacks EXTBlock and nSD, and its guard ring leaves too little room to add them. The kit's KLayout PCell is complete, but its serial segments at a 1 um pitch broke pSD, EXTBlock and SalBlock spacing, and at 1.4 um they pass.
- TopMetal1 may not pass within 0.6 um of a MIM that it does not cover (MIM.e), so the rows of top plates cannot be joined on TopMetal1.
- A via stack's intermediate pads must reach 0.144 um2 (Mn.d), so stacks use 0.4 um pads. A generator's lone gate contact leaves a Metal2 pad below that area, which `gate_pad` enlarges.
- Dropping the top gate contact (`topc 0`) breaks the generator's pSD spacing to the gate (pSD.i, pSD.j). Keep both contacts.
- On a 0.5 um finger the generator's stripe and gate-contact Metal2 are closer than 0.21 um. Such a device is drawn with `viasrc 0 viadrn 0` and routed on Metal1.
- Magic exits with status 0 after a script error, so the Makefile removes the GDS first and requires a new one.

## Drawing the TIA

The TIA script follows the same plan, and its cell is added to `DRAWN` in the Makefile and given `layout = "build/layout/bb_tia.gds"` in both configurations. Its MOS devices with l of 0.5 to 2 um come from `device`, whose stripe and ring helpers hold for every l. R_F is a bent rppd (`b=11`), which must come from the KLayout PCell through `pcell`, with the schematic's l equal to the PCell's. C_F and the calibration capacitor are cap_cmim from `device`. The input pair and its current mirrors need common-centroid placement, and INN should stay short and away from OUT except through C_F.
