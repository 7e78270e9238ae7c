# Tile loads

The 8x8 tiles carry dummy load so that each data RBL and the replica RBL see the load of the 16x16 tile of their variant, and the 16x4 tile carries load columns so that each RWL sees the load of `array_sl_16x16`. The replica's detector trip and the RWL's turn-off are set for the 16x16 loads, so the frozen RBL levels move when a load is missing or doubled (design review, second review cases 1 and 4). This page gives the total capacitance on every read line of the extracted tiles and compares the smaller tiles with their 16x16 tile.

## Running the report

`sizing/tile_caps.tcl` reads the flat extracted netlists that `signoff extract` writes. You run it as `tclsh sizing/tile_caps.tcl [NETLIST ...]`. Without arguments it reads `array_sl_16x16`, `array_plain_16x16`, `array_sl_8x8`, `array_plain_8x8` and `array_sl_16x4` from `build/extracted/`, so you first run `make gds` and then `signoff extract signoff/compute_array.toml` with those five tiles. The script stops with an error on a missing netlist, a line that it cannot read, a schematic in place of an extraction, a read line with no element in the netlist, or a smaller tile given without its 16x16 tile. It prints every line's wiring, device and total capacitance, and it rewrites the tables below. It does not run in CI.

## What the total holds

The total capacitance of a line is the sum of its wiring capacitance and the capacitance of the device terminals on it. It is the charge that the line takes per volt when the whole line moves and every other net stands still, so a load that is missing or doubled shows in full.

The wiring part adds every capacitor of the netlist that has one end on a piece of the line. Magic names the pieces of a net `NET__...`, and all pieces count as the net. A capacitor to any other net, ground included, counts in full. A capacitor between two pieces of the same line counts on neither, because no charge moves through it when the whole line moves.

The device part counts the devices on the line by kind. A kind is the model, the parameters as extracted (width, length, and the drain and source areas and perimeters), the terminals on the line and the levels of the other terminals, so a diode-connected device whose drain and gate are both on the line is one kind, and an MN6 with its source on the RBL is another kind than one with its drain there. One ngspice deck holds one device of each kind at the corner tt, with its terminals on the line tied to a source at VDD, the level of a precharged RBL and of a selected RWL. A terminal on an RBL or on VDD stands at VDD, one on VSS at 0 V, and one on any other net on the body rail of its device (VSS for an nfet, VDD for a pfet). An AC run at 1 MHz gives each kind's capacitance from the imaginary part of its source's current, and each line's device part is the sum of its counts times these capacitances. The script prints every kind with its capacitance.

On a data RBL the devices are the MN6 drains of the column's bitcells and edge dummies, the precharge's drain, the load capacitor's gate and the sense pair's input gates. On the replica RBL they are those of the eight replica columns and the detector's input gates. On an RWL they are the MN6 gates of the row and the RWL driver's output drains.

A data RBL's load hardly depends on the levels, because the load capacitors' gates in strong inversion make two thirds of it or more. The replica RBL's load capacitors are pfets on VDD, which are depleted with the RBL at VDD, where the deck holds it, so the figure of `rbl_rep` is its precharged load. Once the replica RBL is more than |Vtp| below VDD it carries about three times that. The MN6 gates on an RWL depend on the read state, since a cell storing a zero leaves its read node floating. The deck holds every MN6 source low, as in a cell storing a one, so the RWL figure compares devices of the same connections at one state. A dummy load drawn with other connections than a real MN6 therefore shows as a kind of its own in the printed list, and you compare its capacitance there.

A smaller tile is compared with the 16x16 tile of its variant. The reference is the mean of the 16x16 tile's data RBLs or RWLs, and the smaller tile's worst line is the one farthest from it. The replica RBL is compared with the 16x16 tile's replica RBL. A difference of at most 5% meets the bound.

## Hand check

The figures below come from `tclsh sizing/tile_caps.tcl build/extracted/array_sl_16x16.spice build/extracted/array_plain_16x16.spice` and `tclsh tests/tile_caps.test` on commit 42cf4ce with the script not yet committed.

The load capacitor of a data RBL is an nfet of 3.5/3.0 um with its gate on the RBL. The model `sg13g2_lv_nmos_psp` has an oxide of 2.2404 nm at tt with a permittivity of 3.9, so C_ox is 15.41 fF/um2 and C_ox W L is 161.84 fF. The deck gives 132.15 fF, 0.817 of it. That is 12.59 fF/um2, the capacitance of a 2.74 nm oxide, because the model adds the depletion of the poly gate and the depth of the inversion layer, about 0.5 nm, to the oxide in strong inversion. `tests/tile_caps.test` holds this ratio between 0.75 and 0.9.

Each RWL of a 16x16 tile carries 24 MN6 gates (16 data and 8 replica columns) of 0.8/0.13 um at 1.089 fF each, 26.14 fF, and the RWL driver's output, two nfet fingers of 4 um at 2.586 fF each and two pfet fingers of 2 um at 1.251 fF each, 7.67 fF. Their sum, 33.81 fF, is the device part that the script prints for every RWL. C_ox W L of one MN6 gate is 1.603 fF. The model gives 0.68 of it, because the channel is shorter than the drawn 0.13 um and, with the drain on the precharged RBL, pinched off at its drain end.

## Results

<!-- begin tile_caps -->
Written by `sizing/tile_caps.tcl` on commit b7f3bf6 with uncommitted changes, at tt, from `build/extracted/array_sl_16x16.spice`, `build/extracted/array_plain_16x16.spice`, `build/extracted/array_sl_8x8.spice`, `build/extracted/array_plain_8x8.spice`, `build/extracted/array_sl_16x4.spice`.

| Tile | Data RBL (fF) | `rbl_rep` (fF) | RWL (fF) |
|---|---|---|---|
| `array_sl_16x16` | 199.8 | 422.5 | 80.9 to 83.3 |
| `array_plain_16x16` | 199.2 | 415.9 | 77.3 to 79.6 |
| `array_sl_8x8` | 199.5 to 199.6 | 419.8 | 57.0 to 58.3 |
| `array_plain_8x8` | 199.3 | 416.9 | 55.2 to 55.7 |
| `array_sl_16x4` | 199.8 | 422.2 | 78.9 to 81.4 |

| Tile | Line | Load (fF) | 16x16 tile (fF) | Difference (%) | Against 5% |
|---|---|---|---|---|---|
| `array_sl_8x8` | worst of `rbl_*`, `rbl_5` | 199.5 | 199.8, mean of `rbl_*` of `array_sl_16x16` | -0.13 | met |
| `array_sl_8x8` | `rbl_rep` | 419.8 | 422.5, `rbl_rep` of `array_sl_16x16` | -0.65 | met |
| `array_plain_8x8` | worst of `rbl_*`, `rbl_5` | 199.3 | 199.2, mean of `rbl_*` of `array_plain_16x16` | +0.04 | met |
| `array_plain_8x8` | `rbl_rep` | 416.9 | 415.9, `rbl_rep` of `array_plain_16x16` | +0.25 | met |
| `array_sl_16x4` | worst of `rwl_*`, `rwl_8` | 78.9 | 82.9, mean of `rwl_*` of `array_sl_16x16` | -4.88 | met |
<!-- end tile_caps -->
