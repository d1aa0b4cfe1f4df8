# First integrator layout

The first integrator (INT1) is drawn by one Magic Tcl script, layout/int1.tcl, from the kit's device generators in $PDK_ROOT/sky130A/libs.tech/magic. It matches spice/int1.spice with its amplifier (spice/ota.spice) and transmission gates (spice/tgate.spice) flattened into one cell, `int1`.

![INT1 layout](../doc/int1_layout.png)

## Building

Run `make layout` from the project's root. The script writes build/layout/int1.gds and its Magic cells, and Magic's log goes to build/layout/int1.log. A run takes about 15 s on one core. `make layout-picture` redraws doc/int1_layout.png and doc/int1_array.png.

Check the drawn block with signoff:

    signoff run signoff/int1.toml --only lock,drc,lvs --out build/int1_check -j 2
    signoff extract signoff/int1.toml int1

The first command must report zero DRC errors (KLayout and Magic) and an LVS match. The second writes the flat extracted netlist build/extracted/int1.spice, with capacitance only.

## Floorplan

The block is a stack of device rows under the capacitor array. From the bottom, the rows hold the bottom-plate and DAC switches, the amplifier with its common-mode feedback, the amplifier's input pair, and the top-plate and clear switches. The top-plate channel lies between the last row and the array, so the summing nodes and top plates stay short. The p side's devices lie under the p half of the array and the n side's are mirrored beside them, and the shared devices are centred.

Every transistor is one generator cell with its own guard ring. A schematic device wider than 5 um, or one with a multiplier, is drawn as fingers of one cell, so the drawn total width equals the schematic's. A drain rises on metal 2 to the channel above its row, and the gate, source and body fall to the channel below. Each channel holds one metal 3 track a net, with the p side's nets, the shared nets and the n side's nets in that order, so no net runs beside its twin. Nets that reach the array join their tracks on metal 4 trunks beside the block, the p side's and vss on the left, the n side's on the right. Every other net gets its trunk among its own devices, on a line that crosses no capacitor.

## Capacitor array

Each side holds 51 units in 11 columns and 5 rows, with the n side mirrored beside the p side and a ring of shorted dummy units around both. Every group is point-symmetric about the centre of its side, so the 13 own-output units and the 8 integrating units share one centroid.

![Array assignment](../doc/int1_array.png)

| Code | Group | Units a side | Top plate | Bottom plate |
|---|---|---|---|---|
| R | own output | 13 | topp, topn | rp, rn |
| I | integrating (C_I) | 8 | suma, sumb | fbp, fbn |
| X | second state | 8 | topp, topn | xp, xn |
| U | input | 8 | topp, topn | up, un |
| 0 to 6 | DAC elements | 7 x 2 | topp, topn | d0p to d6n |
| - | dummy | 4 | shorted to its column | |

A column shares one top-plate net on metal 4. The bottom plates fall on metal 4 to metal 2 tracks between the rows. Where a top-plate column crosses those tracks, a vss shield on metal 3 lies between them, and a vss line on metal 4 separates every column from the next. Any capacitance from a sampling net's bottom plate to the top plates adds to that branch's weight, so the shields keep the capacitance from one branch's bottom plate to another branch's top plate under 0.5 fF in the extracted netlist. The columns step up to metal 5 to pass over the bottom ring.

## Changing the design

The assignment of every unit is the `array_map` table near the top of the capacitor section. Every amplifier size is one entry of the `ota_size` table at the top of the amplifier's section, as width, length and multiplier. A size change is a one-line edit there, followed by `make layout` and the checks above.

## Ports and labels

Every port of `int1` is labelled on its metal 4 trunk in the top cell. The summing nodes and two amplifier nodes are labelled as well, so a testbench can probe them in the extracted netlist as it does in the schematic.

| Label | Schematic net | Probe |
|---|---|---|
| suma, sumb | summing nodes | v(xint1.suma), v(xint1.sumb) |
| xota_ctrl | common-mode control node | v(xint1.xota.ctrl) |
| xota_tail | input pair tail | v(xint1.xota.tail) |

## Planted faults

tests/faults/int1_layout_unit_swap.patch types the centre own-output unit as an integrating unit, which LVS must catch. tests/faults/int1_twelve_units.patch turns the centre own-output unit into a dummy and drops one own-output unit a side from spice/int1.spice, so LVS still matches and the int1_own_gain row must catch a coefficient of 12/8.
