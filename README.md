# Split-SL 8T compute array

This block is an 8T SRAM compute array on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V). It evaluates NOR, NAND, OR and AND of two stored rows on one read bitline. The source of the read driver MN5 sits on a split source line (SL) that two mirrored rows share. The SL is held at VDD while its rows are idle, so MN5 sees no gate stress while it stores a one, and it is pulled to ground only while one of its rows is read. A plain-8T twin with MN5 on VSS is drawn from the same procedures, so that you can run the two side by side.

Every cell is drawn by a Tcl procedure for Magic with the kit's Magic technology, and each has a hand-written SPICE subcircuit. The sign-off is the `signoff` command with the configuration `signoff/compute_array.toml`, which includes the locked specification `signoff/compute_array.limits.toml`.

## Tools

You need these on the machine:

| Tool | Used for |
|---|---|
| Magic with the kit's Magic technology | drawing the cells and writing GDS |
| KLayout | the kit's DRC deck, run by `signoff` |
| netgen | LVS, run by `signoff` |
| ngspice | the benches and the sizing runs |
| Verilator and Icarus | the row controller, once it is written |
| tclsh with tcltest | the unit tests |
| `signoff` | the project's sign-off |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, rules and the Magic technology |

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which holds every row of the specification that is not met or not built yet.

## Use

Two commands do everything:

```
make          # draws every cell and writes its GDS into build/gds
make test     # runs the unit tests, then signoff run signoff/compute_array.toml
```

`make` stops with a message that names a missing tool, a missing `PDK_ROOT` or a missing kit file. `.ci/run` installs the Debian packages that the build needs, runs both commands with an empty home folder, and prints the pending list.

## Cells

| Cell | Ports | Layout | Netlist |
|---|---|---|---|
| `bitcell_sl` | WBL WBLB WWL RBL RWL SL VDD VSS | `layout/cells/bitcell_sl.tcl` | `netlist/bitcell_sl.spice` |
| `bitcell_plain` | WBL WBLB WWL RBL RWL VDD VSS | `layout/cells/bitcell_plain.tcl` | `netlist/bitcell_plain.spice` |

Both bitcells come from the procedure `bitcell::draw` in `layout/bitcell.tcl`, which takes a dict of device sizes in nanometres (`bitcell::defaults`), so the two variants share their outline and device sizes. The inner nets Q, QB and RN (the read node between MN5 and MN6) are labelled on Metal1. The bitlines and VDD run on Metal2, the word lines and the VSS rail on Metal3, and the SL strap on Metal4. Rows mirror about both horizontal edges, and the contacts and poly pads on the edges are drawn whole, so they overhang the pitch and coincide with the neighbour's in a tile.

Each bitcell carries a substrate tie on its left edge and an NWell tie above its pull-up strip, so it passes the kit's deck alone, latch-up rules included. The ties are separate and not butted. A tie butted to a source contact on the shared edge failed pSD.c1 and the minimum pSD area in a lone cell.

## Status

The figures below come from `signoff run signoff/compute_array.toml` as `make test` runs it in CI.

| Item | Result |
|---|---|
| DRC, LVS and extraction of `bitcell_sl` and `bitcell_plain` | pass |
| `bitcell_sl.area_um2` | 8.55 um2, over the 8.0 um2 row, listed as pending |
| `area_ratio` | 1.00 |
| planted fault `poly_diff_spacing` | caught by `drc` |

Everything else of the specification is on the pending list. `doc/sizing.md` gives the first device sizes and `doc/design_review.rst` the state of each design review finding.
