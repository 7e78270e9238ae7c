# Bitcell area

The cell-area row of the specification holds the drawn box of `bitcell_sl` to at most 8.0 um2, and a stretch row asks for 6.0 um2. `signoff` takes the row from the bounding box of every shape that the cell draws, wells, implants and the whole contacts on its edges included. The tiling pitch is smaller than that box, because the shared shapes on the cell's edges are drawn whole and overhang it (design review, finding 8). This page gives the box as a sum of the kit's rules, names the shapes that set each of its edges, and records every attempt at the row.

## Result

The bitcells are tapless row cells. They carry no tie, and the edge dummy at each end of a column and the tap rows inside the array tie the column's NWell and the substrate. Both twins draw MN5 and MN6 at 0.8 um, the width that the read scheme study chose (Sizing study, section "Stack current and RBL load"). The figures of the drawn cells come from `signoff run signoff/compute_array.toml`, run by `make test` on commit faa0041. The 0.5 um column comes from `make area-read500` on commit 66f7c04, whose cells are drawn as on faa0041. That target draws every cell with 0.5 um read devices and runs the kit's DRC and the area rows of `signoff` on them, and its DRC passed.

| Figure | 0.8 um read devices, drawn | 0.5 um read devices | Limit |
|---|---|---|---|
| Pitch (along the bitlines by across them) | 1.18 x 5.08 um | 1.18 x 4.78 um | |
| Drawn box of `bitcell_sl` | 1.48 x 5.375 um | 1.48 x 5.075 um | |
| `cell_area`, the box of `bitcell_sl` | 7.955 um2 | 7.511 um2 | at most 8.0 um2 |
| `plain_cell_area`, the box of `bitcell_plain` | 7.955 um2 | 7.511 um2 | printed |
| `area_ratio` | 1.00 | 1.00 | at most 1.05 |
| `cell_area_stretch` | 7.955 um2, missed | 7.511 um2, missed | 6.0 um2 (stretch) |
| Box of `bitcell_sl_4x3` | 15.535 x 10.62 um (164.98 um2) | 14.635 x 10.62 um (155.42 um2) | |
| That box divided by twelve | 13.75 um2 | 12.95 um2 | |

A row cell's own area figure in `signoff` (`bitcell_sl.area_um2`, 5.9944 um2) is its LEF outline, which is the pitch. Call that figure the pitch. The rows above read the drawn box. The 4x3 block holds nine pitches along each column for four data rows (two edge dummies of two pitches each and one tap row), so its box divided by twelve says more about the blocks' end cells than about the bitcell. The 0.5 um column of the 4x3 box comes from the Magic build of `make area-read500` (its `bbox` line).

Both twins have the same box. The unit test `box-common` checks that, and that every edge of the box is set by shapes that both variants draw (the box of the shapes they share, layer by layer, equals each box).

## The box as a sum of rules

The cell is drawn in the column frame, with x across the column and y along the bitlines, and it is written turned so that the bitlines run along x, as a row cell. Rules are cited from the SG13G2 Layout Rules by section.

Along the bitlines the pitch is 1.18 um. Each edge carries whole diffusion contacts shared with the mirrored row, so the box adds 0.15 um on each side, half a contact (0.08 um, Section 5.14 Cnt.a) and the Activ enclosure of the contact (0.07 um, Section 5.14 Cnt.c). The box is 1.48 um. Inside the pitch, two gate rows of 0.13 um sit 0.11 um (Cnt.f) from the edge contacts, and the 0.54 um between them hold the pull-up strip (0.07 um from gate row 1 by Gat.d, 0.30 um wide) and the QB poly contact above it, whose Metal1 keeps one M1.b space (0.18 um) from the strip's VDD pad.

Across the column the pitch is 5.08 um with 0.8 um read devices (4.78 um with 0.5 um ones), from the VSS rail on one edge to the RWL poly contact on the other.

| From | To | Adds (um) | Rule |
|---|---|---|---|
| VSS rail centre (edge) | WBL line centre | 0.41 | half rail 0.10, M2.b 0.21, half line 0.10 (Section 5.17) |
| WBL line | column A centre | 0.05 | WBL pad clears the WWL contact's Metal1 |
| column A centre | column A right | 0.15 | half of the 0.30 um core device |
| column A | NWell | 0.31 | NW.d (Section 5.1) |
| NWell | strip | 0.31 | NW.c (Section 5.1) |
| strip, Q to QB contacts | | 1.32 | three contacts, two gates of 0.13 um at Cnt.f 0.11 um (Sections 5.8 and 5.14) |
| strip | NWell | 0.31 | NW.c |
| NWell | column C | 0.31 | NW.d |
| column C | | 0.30 | core device |
| column C | read column D | 0.54 | the endcap of PG2's gate, one poly space and the endcap of MN6's gate (Gat.c 0.18, Gat.b 0.18, Gat.c 0.18, Section 5.8) |
| read column D | | 0.80 | read device (0.50 um in `make area-read500`) |
| read column D | RWL contact centre (edge) | 0.27 | the endcap of gate row 1 (Gat.c 0.18) and half a poly space (Gat.b) to the mirrored column's |

The box adds 0.145 um below the VSS rail (the Metal3 pad of the rail's Via2 and the VSS Metal3 strap) and 0.15 um beyond the RWL contact (its 0.30 um poly pad and the Metal1 and Metal2 pads on it), so it is 5.375 um (5.075 um with 0.5 um read devices). The NWell with its two enclosures and two spaces takes 1.24 um of the 5.08 um, and the read column, its endcaps and the RWL contact take 1.61 um.

| Edge of the box (row frame) | Set by |
|---|---|
| left, the SL edge | the whole diffusion contacts of the PD1, PD2 and MN5 sources |
| right, the bitline edge | the whole diffusion contacts of the PG1, PG2 and MN6 drains |
| bottom, the VSS rail | the VSS Metal3 strap and the Metal3 pad of the rail's Via2 |
| top, the RWL edge | the RWL poly contact's pad and the Metal1 and Metal2 pads on it |

## How the tapless cell is checked

`signoff` checks a row cell (`row = true`) between two copies of the library's tap cell, `edge_dummy`, and takes its bodies to the supplies that the dummies give. The `placed.gds` of its drc folder shows the placing: the left dummy unturned and the right one mirrored, so that the cell sees the dummy's ties on both sides, and its SL edge and bitline edge both meet a tie region. The dummy keeps its tie Activ 0.39 um and its pSD 0.36 um inside its own edge, so both edges of the bitcell are clean against it.

Each row cell has a LEF written by Magic with `FIXED_BBOX` at the pitch, on the site `sram8t` of `lef/sites.lef` (1.18 by 5.08 um), with the VSS rail along the lower edge and the VDD rail over the strip, both across the whole width. The tests `lef-pitch-500`, `lef-pitch-800` and `lef-dummy-height` check that each LEF is the pitch and that the dummy is as tall as the bitcell at both read widths (design review, finding 17). `make lef-views` copies the built LEF views into `lef/`, where the `rebuilt` check of `signoff` holds them to the build.

The blocks `bitcell_sl_4x3` and `bitcell_plain_4x3` place the cells as the tiles will: four rows in two mirrored pairs, three columns with the middle one mirrored, a tap row between the pairs and edge dummies at both ends. Both row edges and both column edges occur, and the rows above the tap row reach the block's bitline ports only through the tap piece's feed-throughs, so LVS of the blocks checks them. Two data rows that share a bitline edge, as rows 1 and 2 of a tile will, do not occur in the blocks. There the bitline edge of a bitcell meets only the edge dummy's device set, which draws the bitcell's own bitline-edge shapes. The unit test `block-bitline-edge` draws the block without its tap row and finds it clean in Magic's own rules, which are a quick look and not the kit's deck.

The lone bitcells are extracted with coupling capacitance only (`parasitics = "c"`). Magic's resistance extraction sees the lone cell's NWell unconnected and stops, and the blocks and tiles, which carry their ties, are extracted with resistance.

## Attempts

The first drawing reached 8.55 um2 in two steps, which are history and are not counted here: pulling the height from 1.26 to 1.18 um (9.19 to 8.73 um2) and taking the substrate tie off the lower edge (8.73 to 8.55 um2).

### Attempt 1: NWell tie butted to the pull-up's VDD source

What changed: in the tied cell of the first drawing, the separate NWell tie and its space went. An n+ tie now continues a 0.30 um wide pdiff stem that rises 0.18 um from the strip's VDD source between the two pull-up gates, so the silicide joins tie and source. The strip stands as high as the tie allows, the VDD and QB contacts sit one Metal1 space above the Q wire, and gate row 1 steps down under the strip. The substrate tie on the left edge stayed. Commit 347f46a, which main keeps in its history through a merge that does not take its tree.

Figure: `cell_area` 7.9476 um2 (box 5.37 x 1.48 um, pitch 1.18 x 5.04 um) in `signoff run signoff/compute_array.toml --only drc,lvs,spec` on that commit, where `drc` and `lvs` pass for both twins. The shapes tried on the way, each measured by the same command, were these.

| Try | Area (um2) | Result in the kit's deck |
|---|---|---|
| tie straight under the strip, gate gap widened by 60 nm | 7.9032 | fails pSD.c and Cnt.g2 |
| 0.24 um stem, tie widening over PU2 | 8.2368 | fails pSD.b |
| 0.25 um stem, tie widening higher up | 8.2524 | clean |
| as above, strip 30 nm lower | 8.0937 | clean |
| VDD and QB contacts raised flush with the strip top | 7.8292 | fails Cnt.c and M1.b |
| strip at its highest, contacts 20 nm below its top | 7.8292 | fails Cnt.c |
| 0.30 um stem, QB contact 30 nm right | 7.9476 | clean, committed |

What stops further gain: above the strip the tie fills the height exactly, pSD.c 0.18 and pSD.f 0.30 (Section 5.10) and NW.e 0.24 (Section 5.1), and the strip cannot sit lower because of M1.b 0.18 (Section 5.16) between the Q wire and the VDD and QB contacts. Across the cell, Cnt.c at the contact corners (Section 5.14) needs the stem 0.30 um wide, and Gat.d (Section 5.8) keeps the stem clear of the pull-up gates.

Why it was not kept: 0.8 um read devices add 0.30 um across the cell and would bring the box to about 8.39 um2, over the row. Two rows mirrored about their bitline edge put their NWell ties 0.18 um apart, under the 0.21 um Activ space (Act.b), in a KLayout probe of that commit's GDS (two rows placed by hand, Activ spaces measured), so the cell would not tile as drawn. The first drawing's separate tie sat at the same height. Magic's own rules also flag the tie (pSD.i), while the kit's deck does not.

### Attempt 2: tapless cells between edge dummies

What changed: both ties left the bitcell. The VSS rail moved onto the column edge on Metal2, shared with the mirrored column, and column A moved to one Metal2 space beyond it. The NWell tie and its space went, so the strip sits one NW.c enclosure inside the NWell. The edge dummy and the tap piece carry the ties, and the cells became row cells with LEF views. Commit 5aa5eb4.

Figure: `cell_area` 7.511 um2 (box 1.48 x 5.075 um, pitch 1.18 x 4.78 um) in the `signoff run` of `make test` on that commit, and 7.955 um2 with 0.8 um read devices in the `make area-read800` target of that commit. The row is met in both cases. Since commit faa0041 the cells are drawn with 0.8 um read devices, and `make area-read500` measures the 0.5 um case.

What stops further gain: along the bitlines, the whole edge contacts (Cnt.a, Cnt.c) and the gate rows at Cnt.f from them, with the strip, fix 1.48 um. Across the column, the NWell spaces and enclosures (NW.c and NW.d, 1.24 um together) and the read column with the poly endcaps and space around it are the largest terms. The 6.0 um2 stretch row would need a box of about 4.05 um across, 1.3 um less than the drawn 5.375 um, which no single rule above gives.
