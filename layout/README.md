# Drawn cells

Each drawn cell has a Magic Tcl script here that places the kit's devices and wires them by hand. `make layout` runs every script listed in the Makefile's `DRAWN` in Magic with the kit's technology and writes `build/layout/CELL.gds`, and draws both cells side by side to `doc/core_layout.png`. The GDS is a build product and is not committed. The configuration `signoff/baker_bridge_core.toml` checks the drawn cells with DRC and LVS and simulates them extracted.

| File | Contents |
|---|---|
| draw.tcl | painting, vias, pins, device placement, the geometry of the generated devices, and rows of devices with their wiring channels |
| bb_ccarray.tcl | the C_C array, its bit switches, the VP clamp, RBIAS and CDECCM |
| bb_tia.tcl | the TIA, its bias, R_F, C_F, the input coupling capacitors and the calibration switches |
| pcell.py | writes one of the kit's KLayout PCells as a GDS cell for Magic to read |
| plot.py | draws one or more GDS files side by side as a PNG in the kit's colours |

## Cell scripts

A cell script sources `draw.tcl`, names its top cell, and then draws in microns in this order: devices, the wiring of each group of devices, the nets between groups, the pins, and finally `gds write CELL.gds`. Coordinates are computed from a few placement variables at the top of each group, so that a group moves as a whole. Every port is labelled on metal in the top cell with `pin`, and no generated device carries labels of its own, since a label inside a device would name a net.

| Procedure | Use |
|---|---|
| `device NAME TYPE X Y PARAMS` | a Magic kit generator (`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`) with the cell's origin at X, Y |
| `pcell NAME DEVICE X Y KEY=VALUE` | a KLayout kit PCell (`rhigh`, `rppd`, ...) read with `gds readonly true` |
| `rect`, `wire`, `via`, `stack`, `pin` | boxes, wires, vias of 0.3 um or more, via stacks from Metal1 up, labelled pins |
| `stripes`, `drains`, `sources`, `gate_y`, `gate_x`, `ring` | where a generated MOS has its source and drain stripes, gate contacts and guard ring |
| `row`, `channel` | a row of MOS devices along a rail, and a wiring channel beside it |
| `mos NAME TYPE ROW W L NF D CH G CH S CH` | a generated MOS at the row's cursor, each terminal sent to a channel |
| `tap`, `drop`, `link`, `reach`, `port_label` | a rise from a device, a drop from a device above the channels, a link between channels, a point a track must reach, a port on a track |
| `channels` | assigns the tracks and draws every recorded wire |

A generated MOS takes `w` per finger and `nf` fingers. Its stripes lie `l + 0.38` um apart about the origin with drains on the even ones, their Metal2 reaches `w/2 - 0.135` um from the origin, the gate contacts sit `w/2 + 0.22` um away, and the guard ring's centre line is `nf (l + 0.38)/2 + 0.51` um out in x and `w/2 + 0.59` um in y. With `conn_gates 1` the gate contacts of all fingers share a Metal2 bar at top and bottom.

### Rows and channels

A larger cell places its MOS devices in rows, each device in its own guard ring, the rings standing on a Metal1 rail along their outer side. `mos` places a device at the row's cursor and records one wire for each terminal: a Metal4 rise from a Metal3 strap across the drains or the sources, or from the gate bar, to the net's Metal3 track in the channel named for that terminal. Drains rise from every fourth stripe, sources from the next and the gate from the one after, so that the rises of one device keep apart. A lone finger takes its gate beside the ring on a Metal2 arm when a rise on the same side would pass too close. Devices above the channels drop to them on Metal2, so their wires never meet the rises on Metal4.

`channels` then gives each net in each channel a track spanning all its rises, drops, links and ports, from the row outward, each net taking the first track that is free over its span. Tracks of one net in two channels meet on a Metal5 link placed at the free point nearest a given x, clear of every rise into either channel. Supply nets may be given their track, such as the first one beside a rail. The log lists the track of every net.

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

## TIA

The TIA stands in two rows of generated MOS devices with channels A, B1, B2 and C between them, and its capacitors and resistors in a band above channel C. The PMOS row stands on the VDDA rail under one NWell, the NMOS row hangs from the VSS rail, and no finger is wider than 8 um, so that both rows are 9.18 um tall. The fingers of a schematic device are regrouped freely, since LVS merges parallel devices.

| Place | Contents, left to right |
|---|---|
| PMOS row | MBP, MR, MRC; MM1 and MM2 in halves ABBA; MP1 and MP2 in halves ABBA between dummies; MC1 and MC2 in halves ABBA; the PMOS calibration switches and inverters |
| NMOS row | MB, MBN1, MBN2, MTF; MN1 and MN2 in halves ABBA between dummies; MTR, MRD, MSF; MS1 and MS2 in halves ABBA; MNR; the NMOS calibration switches and inverters |
| band | CNP, CNN, R_F, C_F and its copy CFC, RGP, RGN, RBT, RBB |

The NMOS drains of the amplifier go down to B2 and the PMOS drains up to B1, so the folding nodes, VCP, D1 and OUT meet in the channels between the rows. Gates of the NMOS input pair, the tails and the bias go up to C, where the coupling capacitors and the gate resistors drop. The calibration switches put their drains and sources in C and B1 and their gates in B2 and A, where CAL, CALB, CRST and CRSTB run. The reset switch comes first in each row, next to the input pair, R_F and C_F. INN, INP and OUT have their ports in the middle of their tracks in channel C, CAL and CRST in channel A along the bottom edge, and VDDA, VSS and IB at the left edge.

The reset switch across C_F couples its drain and source by about 0.2 fF for each micron of width. It is drawn lean, with three fingers and Metal1 stripes (see `mos`), and so is the switch of the C_F copy on INP, so that both sides keep the same parasitics.

| Figure, typical | schematic | extracted |
|---|---|---|
| transimpedance at 5 MHz (tia_noise) | 171 kOhm | 165 kOhm |
| input noise at 5 MHz (tia_noise) | 1.13 pA/rtHz | 1.17 pA/rtHz |
| phase margin at cc_code 0 and 63 (tia_loop) | 87.5, 81.9 deg | 83.2, 79.1 deg |
| phase margin with CAL high (tia_cal_loop) | 101.6 deg | 96.1 deg |
| wiring on INN, OUT, INP | | 51, 52, 84 fF |

R_F is the kit's rppd PCell with `b=11`, whose l is the length of each of its twelve stripes, as in the model. The gate resistors are rhigh PCells of 20 segments of 34 um in series, RBT two of 24 um and RBB two of 34.5 um, so that every one ends in two heads at its bottom. Each capacitor's top plate leaves on TopMetal2 to a TopMetal1 pad at least 1.64 um below its plate, and its bottom plate on a Metal5 tab.

## Traps met

- `magic::gencell` places a cell by its lower-left corner and clamps sizes to the generator's limits (30 um for cap_cmim), so `device` makes the cell with `gencell_makecell` and places it by its origin.
- Magic's own rhigh lacks EXTBlock and nSD, and its guard ring leaves too little room to add them. The kit's KLayout PCell is complete, but its serial segments at a 1 um pitch broke pSD, EXTBlock and SalBlock spacing, and at 1.4 um they pass.
- TopMetal1 may not pass within 0.6 um of a MIM that it does not cover (MIM.e), so the rows of top plates cannot be joined on TopMetal1.
- A via stack's intermediate pads must reach 0.144 um2 (Mn.d), so stacks use 0.4 um pads. A generator's lone gate contact leaves a Metal2 pad below that area, which `gate_pad` enlarges.
- Dropping the top gate contact (`topc 0`) breaks the generator's pSD spacing to the gate (pSD.i, pSD.j). Keep both contacts.
- On a 0.5 um finger the generator's stripe and gate-contact Metal2 are closer than 0.21 um. Such a device is drawn with `viasrc 0 viadrn 0` and routed on Metal1.
- Magic exits with status 0 after a script error, so the Makefile removes the GDS first and requires a new one.
- With every via on the stripes and `conn_gates 1`, a generated MOS brings its stripes' Metal2 within 0.105 um of the gate bar (M2.b). `mos` covers 80 % of each stripe with vias.
- The gate bar bulges at each gate contact, and a via pad between two contacts leaves a notch narrower than 0.21 um (M2.b). The pad spans both contacts.
- Metal1 rails wider than 0.3 um need more space to the gate bars than the rings have (M1.e), so the rails are 0.3 um wide and overlap the rings' outer half.
- The NWells of neighbouring PMOS rings come closer than NW.b allows, so one NWell covers the whole row.
- A TopMetal1 pad must keep 1.64 um from a top plate (TM1.b), which is more than the 0.6 um it keeps from the MIM.
- A Tcl procedure named `port` hides Magic's own command, which `pin` calls.
