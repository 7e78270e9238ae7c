# Split-SL 8T compute array

This block is an 8T SRAM compute array on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V). It evaluates NOR, NAND, OR and AND of two stored rows on one read bitline. The source of the read driver MN5 sits on a split source line (SL) that two mirrored rows share. The SL is pulled to ground only while one of its rows is read. It is held at VDD while its rows are idle, so MN5 sees no gate stress once its read node has recovered. After a read, at -40 C with slow nfets (sf_cold among the corners), the read node recovers only by subthreshold current, and the idle stress row fails there. A plain-8T twin with MN5 on VSS is drawn from the same procedures, so that you can run the two side by side.

Every cell is drawn by a Tcl procedure for Magic with the kit's Magic technology, and each has a hand-written SPICE subcircuit. The sign-off is the `signoff` command with the configuration `signoff/compute_array.toml`, which includes the locked specification `signoff/compute_array.limits.toml`.

## Tools

You need these on the machine:

| Tool | Used for |
|---|---|
| Magic with the kit's Magic technology | drawing the cells and writing GDS |
| KLayout | the kit's DRC deck, run by `signoff` |
| netgen | LVS, run by `signoff` |
| ngspice | the benches and the sizing runs |
| Icarus Verilog, Verilator and a C++ compiler | the row controller's testbench, and its `d_cosim` model in ngspice |
| tclsh with tcltest | the unit tests |
| KLayout's Python module in `$PYTHON_EXE` | the tiles' fill, and the unit tests that read GDS files |
| `signoff` | the project's sign-off |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, rules and the Magic technology |

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which holds every row of the specification that is not met or not built yet.

## Use

Two commands do everything:

```
make          # draws every cell and tile and writes its GDS, and the LEF of each row cell and tile, into build/gds
make test     # runs the unit tests, the row controller's tests and the tile rules beside signoff run signoff/compute_array.toml
```

`make` stops with a message that names a missing tool, a missing `PDK_ROOT` or a missing kit file. `.ci/run` installs the Debian packages that the build needs, runs both commands with an empty home folder, and prints the pending list.

## Cells

| Cell | Ports | Layout | Netlist |
|---|---|---|---|
| `bitcell_sl` | WBL WBLB WWL RBL RWL SL VDD VSS | `layout/cells/bitcell_sl.tcl` | `netlist/bitcell_sl.spice` |
| `bitcell_plain` | WBL WBLB WWL RBL RWL VDD VSS | `layout/cells/bitcell_plain.tcl` | `netlist/bitcell_plain.spice` |
| `edge_dummy` | WBL WBLB RBL VDD VSS | `layout/cells/edge_dummy.tcl` | `netlist/edge_dummy.spice` |
| `replica_sl` | RBL RWL SL VDD VSS | `layout/cells/replica_sl.tcl` | `netlist/replica_sl.spice` |
| `replica_sl_zero` | RBL RWL SL VDD VSS | `layout/cells/replica_sl_zero.tcl` | `netlist/replica_sl_zero.spice` |
| `replica_plain` | RBL RWL VDD VSS | `layout/cells/replica_plain.tcl` | `netlist/replica_plain.spice` |
| `replica_plain_zero` | RBL RWL VDD VSS | `layout/cells/replica_plain_zero.tcl` | `netlist/replica_plain_zero.spice` |
| `bitcell_sl_4x3` | WBL_c WBLB_c RBL_c (c = 0 to 2), WWL_r RWL_r (r = 0 to 3), SL_0 SL_1, VDD VSS | `layout/cells/bitcell_sl_4x3.tcl` | `netlist/bitcell_sl_4x3.spice` |
| `bitcell_plain_4x3` | as `bitcell_sl_4x3` without SL | `layout/cells/bitcell_plain_4x3.tcl` | `netlist/bitcell_plain_4x3.spice` |
| `precharge` | RBL PRE_N VDD | `layout/cells/precharge.tcl` | `netlist/precharge.spice` |
| `sl_driver` | SL_SEL SL VDD VSS | `layout/cells/sl_driver.tcl` | `netlist/sl_driver.spice` |
| `rwl_driver` | IN DONE_N RWL VDD VSS | `layout/cells/rwl_driver.tcl` | `netlist/rwl_driver.spice` |
| `sense_pair` | RBL OR NOR AND NAND VDD VSS | `layout/cells/sense_pair.tcl` | `netlist/sense_pair.spice` |
| `detector` | RBL DONE DONE_N VDD VSS | `layout/cells/detector.tcl` | `netlist/detector.spice` |
| `rbl_load` | RBL VSS | `layout/cells/rbl_load.tcl` | `netlist/rbl_load.spice` |
| `array_sl_16x16` | see Tiles | `layout/cells/array_sl_16x16.tcl` | `netlist/array_sl_16x16.spice` |
| `array_plain_16x16` | see Tiles | `layout/cells/array_plain_16x16.tcl` | `netlist/array_plain_16x16.spice` |
| `array_sl_8x8`, `array_plain_8x8` | see Tiles | `layout/cells/array_sl_8x8.tcl`, `layout/cells/array_plain_8x8.tcl` | `netlist/array_sl_8x8.spice`, `netlist/array_plain_8x8.spice` |
| `array_sl_16x4` | see Tiles | `layout/cells/array_sl_16x4.tcl` | `netlist/array_sl_16x4.spice` |

Both bitcells come from the procedure `bitcell::draw` in `layout/bitcell.tcl`, which takes a dict of device sizes in nanometres (`bitcell::defaults`), so the two variants share their outline and device sizes. The procedures draw in the column frame, with the bitlines along y as in the tiles, and the listed row cells are written turned so that the bitlines run along x. The inner nets Q, QB and RN (the read node between MN5 and MN6) are labelled on Metal1. The bitlines and the VDD and VSS rails run on Metal2 along the bitlines, the word lines and a VSS strap on Metal3, and the SL strap on Metal4 with Metal5 stacked on it. Rows mirror about both of their edges, columns mirror too, and the contacts and poly pads on the edges are drawn whole, so they overhang the pitch and coincide with the neighbour's in a block.

The replica cells are the bitcell's devices, drawn by the replica variants of `bitcell::draw` from their own cell files, so a size changed in `layout/cells/bitcell_sl.tcl` does not reach them. Q is strapped to VDD in `replica_sl` and `replica_plain` and to VSS in the two cells ending in `_zero`, with QB on the other rail, so each stores its value by construction. The WWL of the access devices is held at VSS inside the cell, and the pads of both write bitlines are tied to it, so a replica has no WBL, WBLB or WWL port and no write bitline along its column. Its diffusion, gates, RBL, RWL and SL strap are those of the bitcell of its variant, and the ones and zeros cells differ only in two Metal1 rectangles of the strap. In a tile the replica columns store ones and zeros in pairs on one replica RBL.

The bitcells and the replica cells carry no tie. They are row cells (`row = true`), each with a LEF in `lef/` fixed to the pitch on the site `sram8t` of `lef/sites.lef`. `signoff` checks each one between two copies of `edge_dummy`, the library's tap cell, which holds the bitcell's devices with both word lines at VSS (so that the access devices and MN6 are off), the column's NWell and substrate ties, and the bitlines and rails carried through. The unit piece of the tap row (`tap_row::piece` in `layout/cells/tap_row.tcl`) holds the same ties without devices and is checked inside the blocks. The blocks `bitcell_sl_4x3` and `bitcell_plain_4x3` place four rows and three columns as the tiles will, with a tap row between the two row pairs and edge dummies at both ends. The bitcell area record, *Bitcell area* in `doc/cell_area.md`, gives the box as a sum of the kit's rules and records each attempt at the area row.

The periphery cells are blocks with their own NWell and substrate ties, drawn with the transistor primitive in `layout/fet.tcl`. `fet::draw` takes a dict of sizes and options (`fet::defaults`: type, finger width and length, fingers, contact rows, the gate bar at the top, the bottom or both, and where the Metal1 straps of source and drain go) and a placement, draws one multi-finger device whose neighbour fingers share their source or drain, and returns the Metal1 of its terminals in the caller's frame. `fet::plan` gives the same shapes without drawing them, and `fet::tie` draws a substrate or NWell tie strip. Each periphery cell is drawn in the frame in which the tile places it, so the tile places it without a turn.

The boxes below are the pitch at which the tile places each cell, and the pins are where `make gds` draws them on commit 21d595b (the detector on commit 47c34a0). The RWL driver's drawn box overhangs its 1.18 um pitch by 0.46 um on each edge, where it meets its mirrored neighbours.

| Cell | Box (um) | Pins |
|---|---|---|
| `precharge` | 5.08 by 1.87, one column wide, in the column frame with y = 0 at its lower edge | RBL on Metal2 at x = 4.41 (the bitcell's RBL track) and VDD on Metal2 at x = 1.89 (its VDD track), both on the whole height, and PRE_N on Metal3 across the whole width at y = 1.055 to 1.255 |
| `sl_driver` | 11.355 by 2.36, one row pair tall, with the array to its right and the pair's SL edge at y = 1.18 | SL on Metal4 with Metal5 stacked across the whole width at y = 0.68 to 1.68, SL_SEL on Metal2 from the left edge at y = 0.2 to 0.4, VDD on the Metal1 of the NWell tie at the left edge, and VSS on a Metal2 rail on the whole height at x = 10.67 to 11.25 |
| `rwl_driver` | 15.145 by 1.18, one row tall, with the array to its right, y = 0 at the row pair's SL edge and mirrored rows flipped | IN on Metal1 from the left edge at y = 0.57 to 0.73, RWL on Metal3 to the right edge on the bitcell's RWL track (y = 0.72 to 0.92), DONE_N, VDD and VSS on Metal2 rails on the whole height at x = 0.24, 7.04 and 14.73, and VSS on Metal3 along the SL edge |
| `sense_pair` | 5.08 by 13.82, one column wide, in the column frame | RBL on Metal2 through the upper edge on the bitcell's RBL track (x = 4.41), NAND, AND, NOR and OR on Metal2 through the lower edge at x = 1.37, 2.39, 3.555 and 4.575, VSS on a Metal2 rail at x = 0.205 and Metal1 rails along both edges, VDD on a Metal1 rail at y = 5.24 to 5.54 |
| `detector` | 5.08 by 12.645, one column wide, in the column frame | RBL on Metal2 through the upper edge at x = 4.41, DONE and DONE_N on Metal2 through the lower edge at x = 2.9 and 1.725, VDD on a Metal1 rail at y = 4.415 to 4.715, VSS on a Metal2 line at x = 0.205 and Metal1 rails at y = 0.03 to 0.33 and 12.315 to 12.645 |
| `rbl_load` | 5.08 by 4.17, one column wide, in the column frame | RBL on Metal2 on the bitcell's RBL track (x = 4.31 to 4.51) on the whole height, VSS on Metal2 at x = 0.105 to 0.305 from the lower edge to y = 0.72 and on a Metal1 strap across the whole width at y = 0.15 to 0.36 |

The precharge has no nfet, so it needs no substrate tie. Its NWell, tie and PRE_N line span the column, so mirrored neighbours merge with it. The SL driver keeps Metal3 free except at its SL edge, so the word lines can pass through it, and its outer sources, VSS rail, ties and NWell meet those of the pairs above and below. `tests/fet.test` checks a row of mirrored precharges and a stack of three SL drivers in Magic's rules.

The RBL load `rbl_load` is the data RBL's load capacitor of the sizing study, an nfet of 3.5/3.0 um with its gate on RBL and its source, drain and body on VSS, drawn by `rbl_load::draw` with a dict of sizes (`rbl_load::defaults`). It sits between the sense pair below and the precharge above, and RBL passes through it on Metal2 on the bitcell's RBL track. Its gate lies under that track and reaches it through a line of poly contacts and one Via1. The precharge's VDD track (x = 1.89) carries no Metal2 in it, so VDD can pass through. Its substrate tie stands at the left edge. `tests/fet.test` checks three mirrored columns of a sense pair, the RBL load and a precharge stacked in Magic's rules, and `tests/rbl_load.test` compares the netlist's capacitance at tt with C_ox W L.

With the key `type` set to p, `rbl_load::draw` draws the replica column's load, a pfet with its gate on RBL and its source, drain and NWell on VDD, at the size that the tile gives (`replica_load_w` and `replica_load_l` of `tile::defaults`, 3.49/3.44 um). The cell is as tall as the data column's load and stands over the empty sense slot of a replica column. Its NWell merges with the mirrored neighbour's and with the precharge's, whose NWell tie ties it. A VDD strap on Metal1 above the VSS strap joins the source and the drain, and VDD runs on Metal2 on the VDD track up to the precharge's. The VSS strap and RBL pass through as in the data column's load. The pfet is inverted only while RBL is more than |Vtp| below VDD, so at tt it gives about 135 fF with RBL at 0.3 V and 28 fF at 1.2 V (`tests/rbl_load.test`, at 3.49/3.18 um). `tests/fet.test` checks a data column beside three mirrored replica columns in Magic's rules.

The sense pair of each data column and the detector of the replica RBL come from one procedure, `sense_pair::draw`, with the variant `sense` or `detector` and a dict of device sizes (`sense_pair::defaults`). Both are one column pitch wide and are drawn in the column frame, so the tile places them below their columns without a turn. RBL enters on Metal2 through the upper edge on the bitcell's RBL track, and the outputs leave on Metal2 through the lower edge. Each cell carries its own substrate and NWell ties, and its Metal1 supply rails and NWell reach both side edges, where they merge with those of the mirrored neighbour. The two cells have their rails at different heights, so a detector must not abut a sense pair side by side, or VDD and VSS would short.

The detector's inverter on RBL is nfet-heavy, a pfet of 3.0/0.13 um against six nfet fingers of 3.0/0.13 um as in the low-trip inverter, so its trip follows the nfet threshold as the low trip does (481 mV at tt in `tests/sense.test`). Its output `DET_Y` drives the DONE_N buffer (1.0/0.13 um against two fingers of 3.0/0.13 um), which turns the RWLs off. The DONE port is driven from DONE_N by an inverter of its own (2.0/0.13 um against 1.0/0.13 um), so the load on DONE stays outside the loop from the replica RBL to the RWLs. The cell holds the nfets of both buffers in a row along the lower edge, the NWell tie, a row of the three pfets, the six-finger nfet and a substrate tie along the upper edge.

The guard ring that surrounds every tile comes from `guard_ring::draw` in `layout/cells/guard_ring.tcl`. It draws a closed substrate tie (pSD over Activ) on VSS around the rectangle from (0, 0) to the inner width and height, in the current edit cell and the caller's frame, with Metal1 over the whole ring and a line of contacts along the middle of each side. Each corner holds a contact, and the contacts between the corners lie on the contact pitch, at least one pitch from the corners. The procedure takes a dict of sizes in nanometres (`guard_ring::defaults`) and returns the ring's outer and inner boxes and the Metal1 of its four sides. `guard_ring::plan` gives the same shapes without drawing them.

| Key | Default | Meaning |
|---|---|---|
| `inner_width`, `inner_height` | 6000, 4000 | size of the enclosed rectangle |
| `clearance` | 500 | space from the rectangle to the ring's inner edge |
| `ring_width` | 400 | width of the ring on Activ and Metal1 |
| `contact_pitch` | 400 | pitch of the contacts between the corners |
| `label` | 0 | 1 puts the VSS port on the Metal1 of the lower side |

A size off the 5 nm grid, an inner size that is not positive or a negative clearance is refused. So is a ring too narrow for one contact with its Activ and Metal1 enclosures (Cnt.a, Cnt.c, M1.c1), a pitch under the contact width plus space (Cnt.b), a hole that breaks the pSD space or enclosed area (pSD.b, pSD.l), and a ring that leaves tie diffusion more than 6 um from a contact (LU.d1). The message names the rule. The ring has no device, so it is not a listed cell and is checked inside the tiles. `tests/guard_ring.test` draws it alone through the test procedure `guard_ring_sample` and checks it in Magic's rules and in its GDS.

After a change to a row cell, run `make lef-views` to copy its new LEF into `lef/`. The `rebuilt` check of `signoff` fails while a committed LEF differs from the build. `make area-read500` draws every cell with 0.5 um read devices, instead of the drawn 0.8 um, into `build/gds_read500` and runs the kit's DRC and the area rows of `signoff` on them.

## Tiles

A tile of R rows by C data columns of either variant comes from `tile::draw` in `layout/tile.tcl`, with a dict of placement values in nanometres (`tile::defaults`). `tile::placement` works out every offset before anything is drawn, asking each periphery cell's own procedure for its size in a scratch cell, and the cell procedures then draw the tile's parts in the tile's frame. The listed tiles are `array_sl_16x16` and `array_plain_16x16`, the 8x8 tiles of both variants, and `array_sl_16x4`, which carries the mismatch bench.

A tile smaller than 16x16 carries load so that its lines see the 16x16 tile's (`tile::loads`). A tile with fewer than 16 rows carries dummy rows up to 16 rows, the bitcell's devices with both word lines at VSS, in every data and replica column, so each 8x8 tile has 8 dummy rows above its data rows. A tile with 16 rows and fewer data columns carries load columns between its data columns and the replica, replica cells storing zeros on every RWL and SL with their RBL at VDD, so `array_sl_16x4` has 12 load columns. *Tile loads* in `doc/tile_loads.md` compares the capacitance on the extracted tiles' RBLs and RWLs (`sizing/tile_caps.tcl`, outside CI).

From the bottom up, each column holds its sense pair, its load capacitor and its precharge, then an edge dummy row, the bitcell rows in mirrored pairs with a tap row after every eight rows, and an edge dummy row. Eight replica columns stand right of the data columns. Replica columns 0, 2, 4 and 6 store ones and the others zeros, all on the replica RBL, which is joined on Metal3 across their load capacitors. Each replica column carries a precharge of 2.0/0.13 um, so that the replica RBL has the sizing study's 16.0 um pfet, and a pfet load capacitor of 3.49/3.44 um (12.0 um2) on VDD. The pfet capacitor is small while the replica RBL is within |Vtp| of VDD and large below. The replica therefore runs ahead at slow, cold corners, where the pfets of the loop to the RWLs are slow, and behind at fast, hot ones, so the frozen read levels follow the sense trips over the corners. The detector stands under the last replica column. The edge dummies of the replica columns have their write bitlines tied to VSS. The RWL drivers stand left of the rows. In the split-SL tile an SL driver stands at each end of every row pair, with the SL strap bridged to it on Metal4 and Metal5. A guard ring on VSS surrounds the whole tile.

| Tile port | Meaning |
|---|---|
| `WBL_c`, `WBLB_c` | write bitlines, on Metal2 at the upper edge of each data column |
| `WWL_r` | write word lines, on Metal3 at the left end of each row |
| `RWL_IN_r` | RWL driver inputs, on Metal3 at the left end of each row |
| `SL_SEL_p` | SL driver inputs of each row pair (split-SL only), high pulls the pair's SL to ground |
| `PRE_N` | precharge, active low |
| `OR_c`, `NOR_c`, `AND_c`, `NAND_c` | sense outputs, on Metal2 at the lower edge |
| `DONE` | replica detector output, driven from DONE_N outside the loop that turns the RWLs off |
| `VDD`, `VSS` | supplies, VSS on the guard ring |

The rows of the specification hold for these loads on the outputs, and the compute benches load every output with exactly them:

| Output | Load |
|---|---|
| `OR_c`, `NOR_c`, `AND_c`, `NAND_c` | one standard-cell input (that of `sg13g2_inv_1`) and 5 fF of wire, a register placed below the column |
| `DONE` | one standard-cell input (that of `sg13g2_inv_1`) and 20 fF of wire, about 100 um of route to the controller's synchroniser |

The specification's rows are held for the two-row operation. A one-row read turns on half of the replica's stacks, so its outputs settle after 2.0 ns at ss_hot, and a stored one ends close to the low trip at fast, hot corners.

The top cell also labels, without making them ports, every data RBL (`RBL_c`), the replica RBL (`RBL_REP`), every SL (`SL_p`), every RWL (`RWL_r`), `DONE_N`, the outputs of the two sensing inverters of every sense pair (`xs3_high_y` and `xs3_low_y` for column 3), the output of the detector inverter (`xdet_det_y`), and Q, QB and the read node of every data bitcell with their flattened schematic names (`xb14_3_q`, `xb14_3_qb` and `xb14_3_rn` for row 14, column 3), so that a bench finds them even when a planted fault breaks LVS. The read node is the only net of a replica or load cell that is its own, because Q and QB are strapped to the rails, so it is labelled too, with `xr` for the replica columns and `xl` for the load columns, each counted from the first column of its kind (`xr14_3_rn` for row 14 of replica column 3).

The supplies meet in a grid. Each column carries VDD and VSS on Metal2, and the edge dummy rows and tap rows carry a VDD and a VSS line on Metal3 across the whole tile. The RWL drivers' rails are bridged over the tap rows and carried down to the periphery, where the rails of the sense pairs and load capacitors reach them. The SL drivers' NWell ties and VSS rails are joined into columns that meet the Metal3 lines. `DONE_N` runs from the detector along the lower edge on Metal3 and up the RWL drivers' column.

Magic draws each tile without fill into `build/gds/raw/`, and the fill procedure `layout/fill.py` then adds Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 filler on the kit's filler layers inside the tile's box. It takes the filler rules from the kit's rule files, with the smaller Activ and metal filler spaces and metal filler width of the SG13G2 Layout Rules laid over them. It prints each layer's density before and after the fill and stops when a layer misses the kit's range. Each tile takes about a minute. The tiles are listed with `density = true`, so the kit's deck checks their density rules.

`make tile-rules` runs the project's own tile rules, `checks/tile_rules.py` with KLayout's Python, on the filled GDS of every tile, and `make test` runs it. These are rules of the tile's structure that the kit's deck does not make. The check finds every column, data, load and replica alike, and the tile's rows from the read-node labels (`xbR_C_rn`, `xlR_K_rn` and `xrR_K_rn`). Neighbour columns are mirrored, so the edge that two columns share lies midway between their read-node labels, and the outer edges of the first and last column lie one column pitch further out. The check cannot decide, and fails with a message, when a tile has no data or no replica label, when a column lacks the label of one of the tile's rows, when a row stands at different heights in different columns, or when the labels do not repeat at one column pitch. For each tile it prints the columns and rows that it found, then one line per rule, and it fails when a rule fails or cannot be decided, or when a file is missing or unreadable.

| Rule | Passes when |
|---|---|
| `guard_ring` | one merged pSD and Activ polygon has a hole that holds every gate of the tile and every read-node label, Metal1 covers the whole ring, and each of its four sides holds a contact |
| `tap_rows` | in each column, no run of more than eight bitcell, replica or dummy rows goes without an NWell tie and a substrate tie between two of its rows |
| `edge_dummies` | in each column, the two pitches past the lowest and past the highest labelled row, beyond any dummy rows, are a pitch with a gate on VSS and then a pitch with an NWell tie and a substrate tie |

`tests/tile_rules.test` draws a plain tile of ten rows by one data column, with its 15 load and 8 replica columns, through the test procedure `tile_sample` in Magic. It checks that tile as drawn, without its tap row, with its ring cut, and without the ties of the tap piece of replica column 3. It also builds reduced cases of two data, one load and two replica columns with `tests/tile_case.py`, among them a replica or load column without its tap piece, a load column without its upper edge dummy, a replica column without its lower one, and columns whose rows or band cannot be found. The planted faults `guard_ring_deleted` and `tap_row_deleted` remove the ring and the tap rows from a copy of `layout/tile.tcl`, and `make tile-rules` must report them.

Magic writes each tile's LEF view with its metal as obstruction except the pins, and `make lef-views` copies it into `lef/`, where `signoff` holds it to the build.

The tile netlists are written by `netlist/tile.tcl` from the same variant, rows and columns, and each says so on its first line. `make netlists` writes them again, and `tests/tile_netlist.test` fails when a committed netlist differs from a fresh one.

*Tile budget* in `doc/budget.md` gives how fast ngspice runs the tiles (`benches/rate.tcl`), what the planned benches would cost in CI, the compute benches with their comparison against the sizing study and the measured CI times, and the SL difference between the data columns and the replica in the extracted split-SL tile (`sizing/tile_sl.tcl`, 9.76 mV at most at ff_cold against the architecture's 10 mV). Neither script runs in CI. The extracted tile with wire resistance runs about 21 times slower than its schematic, so the planned whole-tile benches do not fit CI on that extraction, and the page names what must change.

With the guard ring, the split-SL tile measures 166.34 by 49.045 um and the plain twin 143.025 by 49.045 um. The goal `array_area_overhead_pct` is 16.3%, against the 14% of the reference paper (see Status for the run). The SL drivers at both ends of the pairs add their 11.355 um each, with the gap and spacer beside them, to the width of the split-SL tile.

## Sizing study

The sizing study, *Bitcell and read path sizing* in `doc/sizing.md`, covers the read path: the read stack's current and the RBL load, the read scheme with its sense pair, detector and RWL driver sizes, mismatch, MN5 at minimum width and the precharge. It also covers the idle stress of MN5 with its remedies, and the SL drivers, strap and placement. Its scripts in `sizing/` write ngspice decks from the kit's models at every corner of the locked specification, run them in batch mode, one thread each, and rewrite the study's tables between their markers. The study reads the extracted `bitcell_sl` that `signoff extract` writes. It is not part of CI.

```
make sizing      # extracts bitcell_sl, then runs every script of the study (35 minutes with SIZING_JOBS=4 on 8 cores shared with other work, the tree of commit f0037cd)
make sizing-mc   # 400 mismatch samples at tt (41 minutes on 6 cores, clean clone of 3142d78)
```

`SIZING_JOBS` sets how many ngspice runs go at once (four unless set). Each script keeps its decks and logs in its own folder under `build/sizing/`.

## Benches

The benches of the specification run through `signoff` on the extracted netlists, once for each corner. The hold SNM bench `snm` is a Tcl command, `benches/snm.tcl`, with its procedures in `benches/lib/snm.tcl`. It finds the two cross-coupled inverters of `bitcell_sl` by their connections, gives each inverter its own input, and sweeps both inputs from 0 V to VDD in DC with the cell in hold (WWL at 0 V, and WBL, WBLB, RBL, RWL and SL at VDD). It prints `hold_mv`, the side of the largest square that fits in the smaller lobe of the butterfly, and leaves these files in the run folder of each corner:

| File | Contents |
|---|---|
| `bitcell_sl_open.spice` | the extracted cell with its loop broken |
| `snm.sp`, `snm.log` | the ngspice deck and its log |
| `inverter1.txt`, `inverter2.txt` | input and output of each inverter in V |
| `lobes.txt` | lower-left corner and side of the largest square in each lobe |
| `hold.txt` | the printed figure |

The compute benches `compute` and `compute_cross` are one Tcl command, `benches/compute.tcl compute` or `benches/compute.tcl cross`, with their procedures in `benches/lib/compute.tcl` and their reducers in `benches/lib/reduce.tcl`. Each runs one operation on the extracted `array_sl_16x16`, which is extracted with coupling capacitance only for them, and prints the four figures of the specification's compute rows. Every output port carries the load of the port table, one `sg13g2_inv_1` from the kit's standard-cell netlists and a capacitor for the wire (`compute::loads`).

| Bench | Rows read | Stored cases | Held by |
|---|---|---|---|
| `compute` | 14 and 15, one SL pair | 00, 01 and 10 in columns 0 to 2, 11 in the others | `output_delay`, `output_errors`, `sense_margin`, `sl_settle` |
| `compute_cross` | 13 and 14, one row in each of two SL pairs | ones in columns 0 to 14 of row 13 and in column 15 of row 14 | the project's rows `cross_output_delay`, `cross_output_errors`, `cross_sense_margin`, `cross_sl_settle`, with the same limits |

The sources step through the controller's phases on a 1 ns clock, from the precharged idle state that the operating point gives. In idle, for 0.2 clocks, precharge is on, every `SL_SEL` is low and every `RWL_IN` high. In SL low, for one clock, `SL_SEL` of the selected pairs is high and every `RWL_IN` low. In evaluate precharge is released and `RWL_IN` of the two rows is high, until the transient ends 2.5 ns after the evaluate edge. `DONE` then turns the RWLs off in the drivers. The stored data are held on the labelled Q and QB by bench switches to the rails, closed through the operating point and opened within the first 20 ps of idle. They set what `.ic` would set, without the cost of `.ic` in ngspice's operating point (*Tile budget*, section CI time).

| Figure | Meaning |
|---|---|
| `delay_ns` | the latest time, over every column and output, at which an output enters the band of 10% of VDD around its correct rail and stays there, from the earlier RWL's 50% rise. An output that is never correct is given the transient's end, at least 2.2 ns after the RWL rise |
| `errors` | outputs on the wrong side of VDD/2 at the transient's end |
| `margin_mv` | the worst signed distance of a column's RBL at the transient's end from the trip of its own high-trip or low-trip inverter, positive on the correct side. The trips come from a DC sweep of the RBLs from 10% to 90% of VDD in 10 mV steps through bench switches after the transient, at the same corner, and a trip that the sweep never crosses gives -1000 mV |
| `sl_mv` | the highest SL at the RWL rise, at the SL terminal of MN5 of every cell of the two rows, both ends of each strap among them |

A run fails when ngspice fails, when its log shows an error or a warning, or when the transient or the trip sweep stops short of its end. The one warning passed over is a singular matrix at a cell's node, which ngspice can report at the start of an operating point of the whole tile, where 256 bistable cells start undecided, before gmin stepping recovers it. Each run leaves `compute.sp` and `compute.log`, the waveforms `transient.txt` and `sweep.txt`, and `columns.txt` with every column's RBL level, trips and settling times in its run folder. Three planted faults guard these benches, each a patch under `tests/faults/` that `signoff` applies to a copy. `mn5_min_width` draws and lists MN5 of the split-SL data cells at 0.15 um, with the replica as drawn, and must fail `output_delay`. `rbl_open` cuts the RBL of data column 9 of `array_sl_16x16` between its bitcells and its sense pair, and its two entries must fail `lvs` of that tile and `output_errors`.

`tests/compute_levels.test` runs the controller's Icarus trace testbench for both operations and checks that the levels which the benches apply in idle, SL low and evaluate are the controller's. `make bench-check` runs the sizing study's operation at tt and compares its case 01 and case 11 levels, trips and latest output with those of a `compute` run at tt (`BENCH_RUN`, by default the run folder of `make test`), and writes the comparison into *Tile budget*. It is not part of CI.

`make crossings` runs the `snm`, `compute` and `compute_cross` benches with the tt, ss and ff models at -40 C and 125 C with 1.08 V and 1.32 V, the crossings of the locked corners' ranges, into `build/crossings/`, and fails if a row is missed there. It is not part of CI, and *Tile budget*, section Crossings, gives its figures.

While you work on a cell, `signoff sim signoff/compute_array.toml snm --corner tt` runs a bench at one corner. After `signoff run signoff/compute_array.toml --only spec`, `make plots` draws the butterfly of every corner with gnuplot into `build/plots/`. CI does not run it.

## Row controller

The row controller `rtl/row_controller.v` steps a tile through the phases of a compute operation on its clock. It is synthesizable Verilog, parameterised by the tile's rows and columns (`ROWS`, `COLS`) and by the variant (`SPLIT_SL`, 1 for the split-SL tile and 0 for the plain twin).

| Port | Width | Direction | Meaning |
|---|---|---|---|
| `clk` | 1 | in | controller clock, 1 ns at tt |
| `rst_n` | 1 | in | asynchronous reset, active low |
| `start` | 1 | in | starts an operation when sampled high in idle |
| `a`, `b` | log2 of `ROWS` | in | the two rows to read (equal for a one-row read) |
| `done` | 1 | in | the tile's `DONE`, asynchronous to `clk` |
| `sense_or`, `sense_nor`, `sense_and`, `sense_nand` | `COLS` each | in | the tile's sense outputs |
| `PRE_N` | 1 | out | the tile's precharge, active low |
| `SL_SEL` | `ROWS`/2 | out | high pulls the pair's SL to ground |
| `RWL_IN` | `ROWS` | out | the RWL drivers' inputs |
| `result_or`, `result_nor`, `result_and`, `result_nand` | `COLS` each | out | the registered results, held until the next start |
| `valid` | 1 | out | high from the sample until the next start |
| `busy` | 1 | out | high from start until the controller is back in idle |
| `timeout` | 1 | out | high when `done` did not come, until the next start |

In idle the controller applies precharge, holds every `SL_SEL` low, and drives every `RWL_IN` high in the split-SL variant and low in the plain twin. The high level is the idle remedy of the sizing study, which ties each read node to its precharged RBL. The edge that takes `start` raises `SL_SEL` of the pairs of `a` and `b` and drops every `RWL_IN`. One clock later precharge is released and `RWL_IN` of rows `a` and `b` rise. `done` passes two flip-flops, so the results are registered on the third edge after `DONE` rises at the earliest. A `done` that was high before the RWLs rose is not taken. If `done` has not risen four clocks after the RWL rise, the sixth edge sets `timeout` without `valid`. Either edge drops `RWL_IN` and `SL_SEL` and applies precharge, and one clock later the controller is back in idle.

Three commands test the controller, and `make test` runs all of them:

```
make rtl-test   # the self-checking Icarus testbench rtl/row_controller_tb.v
make trace      # one stimulus in Icarus and through d_cosim, traces compared cycle by cycle
make cosim      # the d_cosim controller on the schematic array_sl_16x16 at tt
```

The testbench runs the split-SL and plain 16x16 controllers and a split-SL 8x8 one against a model of the replica and the sense pairs. It checks every output in every cycle of each phase, one-row reads, rows in one pair and in two pairs, `done` from 400 ps down to 2 ps before a clock edge and 1 ps after it, a `done` that never comes or is stuck high, reset during an operation, and operations back to back. It prints its count of errors and ends with a non-zero status on any error. `tests/rtl_tb.test` runs it on copies of the controller with a planted bug (a synchroniser flip-flop removed, the timeout not lengthened, `SL_SEL` high in idle) and expects each to fail.

`make controller` builds the `d_cosim` model of each variant with ngspice's `vlnggen` script and Verilator into `build/controller/sl/` and `build/controller/plain/`. It stops with a message that names a missing tool. `d_cosim` lists the ports in the order of the generated `inputs.h` and `outputs.h`, with each vector's most significant bit first, and the benches build the instance line from those files. Note that `d_cosim` and `adc_bridge` delay their outputs by 1 ns unless told otherwise, which is a whole clock, so the decks set short delays.

`make trace` writes the stimulus `tests/cases/trace/controller.stim` (reset, an operation with `done` in the middle of a cycle, a timeout, and operations back to back) for both simulators with `rtl/stimulus.tcl`. It samples `PRE_N`, `SL_SEL`, `RWL_IN` and `valid` 250 ps after each rising edge, and `rtl/trace_compare.tcl` fails on any difference, a missing or garbled trace, or traces of different lengths.

`make cosim` runs `benches/cosim.tcl`. The `d_cosim` controller drives the schematic `array_sl_16x16` at tt through bridges for one operation on rows 14 and 15, whose 16 columns mix cases 00, 01, 10 and 11. One operation gives all four outputs (NOR, NAND, OR and AND) of every column, and the bench prints `errors`, the number of result bits that differ from the words expected from the stored rows, with an error when `valid` does not rise or `timeout` does.

## Status

The figures below come from `make test` as `.ci/run` runs it on a clean clone of commit 9eb19c4, where the whole `.ci/run` took 1451 s of wall time and 91.1 CPU minutes on 8 cores and ended with status 0. *Tile budget*, section CI time, gives the times of earlier runs, on two cores among them; the run on two cores was not repeated on the machine of this run. CI runs the same commands on every submission. The last line of `signoff run` was `SIGNOFF OPEN compute_array (not signed off): 8 passed; open: spec`, so the block is not signed off: only a last line `SIGNOFF PASS` signs it off. The open spec items are the three benches of the pending list that are not written yet, and the tile already fails two of their rows, the idle stress after a read at -40 C with slow nfets and the sense margin over mismatch samples at ss_cold_1v2.

| Item | Result |
|---|---|
| DRC, LVS and extraction of every listed cell (bitcells, edge dummy, replica cells, 4x3 blocks, precharge, SL driver, RWL driver, sense pair, detector, RBL load, and the five tiles) | pass, with the density rules on the five tiles after fill |
| LEF views of the row cells and the five tiles, held to the build | pass |
| `cell_area`, the drawn box of `bitcell_sl` | 7.955 um2, within the 8.0 um2 row |
| `plain_cell_area`, the drawn box of `bitcell_plain` | 7.955 um2 |
| `area_ratio` | 1.00 |
| `cell_area_stretch` | 7.955 um2, missing the 6.0 um2 stretch row |
| `array_area_overhead_pct`, `array_sl_16x16` against `array_plain_16x16` | 16.30%, beside the reference paper's 14% |
| `hold_snm` on the extracted `bitcell_sl` | 408.91 mV at fs_hot, the least of the nine corners (540.92 mV at most, at sf_cold), within the 250 mV row |
| `output_delay`, `compute` on the extracted `array_sl_16x16` | 1.8188 ns at ss_hot, the latest of the nine corners (tt 1.1490, ff_cold 0.7962, sf_hot 1.4988, sf_cold 0.9130, fs_hot 1.4987, fs_cold 0.9203, ss_cold_1v2 1.5488, ff_hot_1v32 0.9278 ns), within the 2.0 ns row |
| `output_errors`, `compute` | 0 at every corner |
| `sense_margin`, `compute` | 102.10 mV at ss_cold_1v2, the least of the nine corners (tt 176.25, ss_hot 150.78, ff_cold 204.62, sf_hot 162.75, sf_cold 173.78, fs_hot 158.46, fs_cold 185.48, ff_hot_1v32 178.57 mV), within the 80 mV row |
| `sl_settle`, `compute` | 15.80 mV at ff_hot_1v32, the highest of the nine corners (tt 5.57, ss_hot 4.19, ff_cold 8.88, sf_hot 5.38, sf_cold 5.20, fs_hot 7.81, fs_cold 7.00, ss_cold_1v2 2.49 mV), within the 120 mV row |
| `cross_output_delay`, `compute_cross` | 1.6996 ns at ss_hot, the latest of the nine corners, within 2.0 ns |
| `cross_output_errors`, `compute_cross` | 0 at every corner |
| `cross_sense_margin`, `compute_cross` | 93.40 mV at ss_cold_1v2, the least of the nine corners (tt 153.34, ss_hot 130.50, ff_cold 179.81, sf_hot 143.68, sf_cold 149.77, fs_hot 162.91, fs_cold 170.95, ff_hot_1v32 192.07 mV), within 80 mV |
| `cross_sl_settle`, `compute_cross` | 8.22 mV at ff_hot_1v32, the highest of the nine corners, within 120 mV |
| planted fault `mn5_min_width` | caught by `output_delay`, 2.2904 to 2.4027 ns over the nine corners |
| planted fault `rbl_open`, two entries | caught by `lvs` of `array_sl_16x16` (the cut `rbl_9`) and by `output_errors`, 4 at every corner |
| planted fault `poly_diff_spacing` | caught by `drc` |
| planted faults `guard_ring_deleted` and `tap_row_deleted` | caught by `make tile-rules` |
| `make tile-rules` on the five tiles | guard ring, tap rows and edge dummies pass over every data, load and replica column (24 columns in each 16-row tile and 16 in each 8x8 tile) |
| `make rtl-test`, the controller's Icarus testbench | 9123 checks, 0 errors |
| `make trace`, Icarus against `d_cosim` | 36 cycles compared, 0 differ |
| `make cosim`, the `d_cosim` controller on the schematic `array_sl_16x16` at tt | `errors = 0`, in 157.1 s of ngspice on one thread, beside `signoff` |
| the project's own tests (`make unit`) | 969 passed, 0 failed, 0 skipped |

With 0.5 um read devices the box is 7.511 um2 (`make area-read500` on commit 66f7c04). The compute rows are measured on the tile's extraction with coupling capacitance only, which the architecture's runs found early against the full resistance extraction, and the runs on that extraction are not made yet. Everything else of the specification is on the pending list. The sizing study gives the sizes of the read path and the read scheme, the bitcell area record the area attempts, and *Design review* in `doc/design_review.rst` the state of each design review finding.
