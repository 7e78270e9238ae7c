# Tile budget

This page gives the figures of the 16x16 tiles that the CI budget and the SL strap depend on: how fast ngspice runs a tile, what the planned benches would cost in CI on this machine, the compute benches with their comparison against the sizing study and the CI times they measured, and the SL difference between the data columns and the replica in the extracted split-SL tile. The tile netlists come from `netlist/tile.tcl`, and `make netlists` writes the committed `netlist/array_sl_16x16.spice` and `netlist/array_plain_16x16.spice` again.

## Simulation rate

`benches/rate.tcl` runs one compute operation on a tile at one corner and prints the simulated time (`sim_ns`), the time that ngspice spent (`cpu_s`) and their ratio (`s_per_ns`). You run it as `tclsh benches/rate.tcl [NETLIST] [CORNER] [STEP_PS]`. Without arguments it takes the extracted `build/extracted/array_sl_16x16.spice` at tt with a step of 2 ps. Each run has its own folder under `build/rate/`, with a `.spiceinit` that holds ngspice to one thread, and every deck solves with KLU.

The operation steps through the phases of a compute operation on a 1 ns clock. Precharge is applied from the start, SL_SEL of the last pair rises at 1 ns, precharge is released and the RWL_IN of the last two rows rise at 2 ns, and `DONE` ends the read in the RWL drivers. RWL_IN, SL_SEL and PRE_N fall at 4 ns, and the transient ends at 5 ns. In the split-SL tile every RWL_IN is high in idle, falls at 1 ns and rises again at 4.5 ns, as the idle remedy of *Bitcell and read path sizing* asks. In the plain twin every RWL_IN is low in idle. The two rows read hold cases 00, 01 and 10 in columns 0 to 2 and 11 in the other columns, and every other row holds zeros, all set by `.ic` on Q and QB of each cell.

The transient step bounds ngspice's largest internal step, so it sets much of the cost. The ngspice on this machine is built without `getrusage`, so the time is the run's elapsed time. The runs below shared the machine with up to five other single-threaded runs.

| Netlist | Step (ps) | cpu_s | s_per_ns |
|---|---|---|---|
| `array_sl_16x16`, schematic | 10 | 49.08 | 9.82 |
| `array_sl_16x16`, schematic | 2 | 150.89 | 30.18 |
| `array_plain_16x16`, schematic | 10 | 39.71 | 7.94 |
| `array_sl_16x16`, extracted with coupling capacitance only | 10 | 66.74 | 13.35 |
| `array_sl_16x16`, extracted with resistance and capacitance | 10 | 1045.86 | 209.17 |
| `array_plain_16x16`, extracted with resistance and capacitance | 10 | 420.50 | 84.10 |

Every row is one 5 ns operation at tt from `tclsh benches/rate.tcl NETLIST tt STEP_PS` on commit 81d6e53. The extracted netlists are those of `signoff extract signoff/compute_array.toml array_sl_16x16 array_plain_16x16` on that commit, as listed with `parasitics = "rc"`. The row with coupling capacitance only comes from the same command on a copy of the configuration that lists `array_sl_16x16` with `parasitics = "c"`. On the first drawing of the tiles (commit 27ecad0 with the tiles not yet committed) the extracted tiles took 821.10 s/ns (split-SL) and 378.48 s/ns (plain) at a step of 2 ps, so the step of 2 ps costs about four times as much as 10 ps on the extracted tile too.

The extracted split-SL tile with wire resistance runs 21 times slower than its schematic and 16 times slower than its extraction with capacitance only. Its netlist holds 23105 resistors and 51008 capacitors for 4070 devices. The design review's schematic rate of 6.5 s/ns holds only for the schematic at a coarse step.

## CI budget of the planned runs

This section is the plan that was made before the compute benches were built, and the section CI time below gives the measured times. The table gives the CPU time of every planned run at a step of 10 ps, which resolves the RBL's fall of several hundred ps well. Each run's simulated time is the architecture's: one operation takes five clocks of 1 ns, so `compute` with its cross-pair operation in the same transient takes 10 ns, and the `pattern` segments take 15 to 30 ns, about 100 ns for the four segments of one tile. An operating point (`idle`) costs about 1 ns of transient, as the SL run below did (about 4 minutes at ff_cold). The 8x8 and 16x4 tiles' rates were not measured, so they are the split-SL 16x16 tile's, scaled by the count of devices, resistors and capacitors in their extracted netlists on commit 332ebb4 (0.5 for the 8x8 tiles, which carry 8 dummy rows, and 0.66 for `array_sl_16x4`, which carries 12 load columns). The `d_cosim` deck drives the schematic tile. Each fault entry re-runs the bench that it must fail at every corner.

| Run | Corners or samples | Runs | Simulated ns each | CPU minutes, resistance and capacitance | CPU minutes, capacitance only |
|---|---|---|---|---|---|
| `compute`, `array_sl_16x16` | 7 corners | 7 | 10 | 244 | 16 |
| `compute`, `array_plain_16x16` | 7 corners | 7 | 10 | 98 | 6 |
| `compute`, `array_sl_8x8` and `array_plain_8x8` | 7 corners each | 14 | 10 | 244 | 16 |
| `idle`, `array_sl_16x16` | 7 corners | 7 | 1 | 24 | 2 |
| `pattern`, four segments on both 16x16 tiles | tt | 2 | 100 | 489 | 44 |
| `compute_mc`, `array_sl_16x4` | 40 samples at tt | 40 | 5 | 460 | 29 |
| `aged`, `array_sl_16x4`, 50 and 100 mV | 7 corners | 14 | 5 | 161 | 10 |
| `energy`, both 16x16 tiles | tt | 2 | 5 | 24 | 2 |
| `d_cosim` deck, schematic `array_sl_16x16` | tt | 1 | 28 | 5 | 5 |
| fault `mn5_min_width`, `compute` on `array_sl_16x16` | 7 corners | 7 | 10 | 244 | 16 |
| fault `rbl_open`, `compute` on `array_sl_16x16` | 7 corners | 7 | 10 | 244 | 16 |
| fault `sl_short`, `idle` on `array_sl_16x16` | 7 corners | 7 | 1 | 24 | 2 |
| Total of the simulations | | | | 2261 | 164 |

Around the simulations, CI draws and fills every cell and tile, runs the unit tests and the kit's DRC, LVS and extraction of every cell, and rebuilds the layout once for each of the six layout faults. With the two 16x16 tiles this took 3 minutes 22 seconds for `signoff run signoff/compute_array.toml` (one fault entry, commit 81d6e53) and about 2.5 minutes for `make gds`, of which the fill takes about one minute for each tile. With five tiles and six fault rebuilds it will take about 45 CPU minutes.

This machine has 8 cores, and CI must end within 60 minutes. With the wire resistance of the tiles the plan needs about 2300 CPU minutes, 290 minutes on 8 cores even if every core were busy all the time, and one `pattern` segment of 25 ns alone takes about 87 minutes. The plan does not fit. With capacitance only it needs about 210 CPU minutes, 26 minutes on 8 cores if the runs pack well, and its longest run (a `pattern` segment of 30 ns) takes about 7 minutes. It does not fit the 45 minutes on two cores that the architecture plans for, which would take about 105 minutes.

The following must therefore change before the benches are written:

- The whole-tile transients cannot run on the tiles' extraction with wire resistance. The benches of the 16x16, 8x8 and 16x4 tiles must run on an extraction with capacitance only, or on a netlist whose resistor network is reduced to the straps and lines that matter (the SL straps, the RBLs, the RWLs and the supply lines), whose rate is then measured again.
- Where the wire resistance moves a figure, it must be measured outside CI on the full extraction. The SL difference below is one such run. `compute` at ff_cold and ss_hot on the extraction with resistance (about 35 CPU minutes each) would show how far the margin and the delay move.
- The CI time must be planned on this machine's 8 cores, not on two.

## Compute benches

The `compute` and `compute_cross` benches (`benches/compute.tcl`) run one operation on the extracted `array_sl_16x16` at every corner, on its extraction with coupling capacitance only. The sources step through the controller's phases on a 1 ns clock: idle (precharge on, every RWL_IN high, SL_SEL low), SL low (SL_SEL of the selected pairs high, every RWL_IN low) for one clock, and evaluate (precharge released, RWL_IN of rows a and b high) until the transient ends 2.5 ns after the evaluate edge. Both start from the precharged idle state that the operating point gives, so the idle phase lasts only 0.2 clocks. `compute` reads rows 14 and 15, with cases 00, 01 and 10 in columns 0 to 2 and 11 in the others. `compute_cross` reads rows 13 and 14, one row in each of the last two pairs, with ones in columns 0 to 14 of row 13 and in column 15 of row 14. `tests/compute_levels.test` compares the levels of both benches in each phase with the controller's outputs in its Icarus trace.

Each bench prints four figures. `delay_ns` is the latest time, over every column and output, at which an output enters the band of 10% of VDD around its correct rail and stays there, from the earlier of the two RWLs' 50% rise. An output that is never correct is given the transient's end, at least 2.2 ns after the RWL rise, so it fails the 2.0 ns row. `errors` counts the outputs on the wrong side of VDD/2 at the transient's end. `margin_mv` is the worst signed distance of each column's RBL at the transient's end from the trip of its own high-trip and low-trip inverters, found by a DC sweep of the RBLs from 10% to 90% of VDD in 10 mV steps through bench switches after the transient, at the same corner. `sl_mv` is the highest SL at the RWL rise, probed at the SL terminal of MN5 of every cell of the selected rows, which includes both ends of each strap. Each run also writes `columns.txt` with every column's level, trips and settling times.

Every output port carries the load of the tile's port table: one `sg13g2_inv_1` input and 20 fF on `DONE`, and one input and 5 fF on each sense output.

### Attempts at the sense margin at ss_cold_1v2 and ff_hot_1v32

The corners ss_cold_1v2 (ss, 1.2 V, -40 C) and ff_hot_1v32 (ff, 1.32 V, 125 C) were added to the locked corners after the tile missed the sense margin there: case 01 froze within 80 mV of the low trip at ss_cold_1v2, and case 11 at ff_hot_1v32. The frozen levels sat at the detector's trip less the overshoot of the loop from the replica to the RWLs. With slow nfets at -40 C the low trip rose while the detector's trip and the overshoot did not, and at ff, 125 C, 1.32 V the loop was short and the low trip low. A load on `DONE`, which drove the DONE_N buffer inside the loop, lengthened the loop at every corner. Each attempt below is the worst margin of both benches at the corner, from `signoff run signoff/compute_array.toml --only spec` on the commit named, with the loads of the port table.

| Attempt | Change | ss_cold_1v2, compute and cross-pair (mV) | ff_hot_1v32, compute and cross-pair (mV) | Worst of the other seven corners (mV) | Commit |
|---|---|---|---|---|---|
| 0 | the tile as before, with the loads | 7.57 and -3.19 | 118.60 and 262.52 | 59.03 (ss_hot, cross-pair) | 33ab558 |
| 1 | DONE driven from DONE_N outside the loop, an nfet-heavy detector (3.0/0.13 against 18/0.13 um), and pfet capacitors of 3.49/3.18 um on the replica RBL in place of nfets of 3.385/3.0 um | 76.96 and 70.06, against the high trip | 149.82 and 230.32 | 138.34 (fs_hot, compute) | 47c34a0 |
| 2 | the pfet capacitors 3.49/3.44 um, 8% more | 102.12 and 93.42, against the high trip | 178.48 and 192.12 | 130.59 (ss_hot, cross-pair) | d0ec4f8 |

Before attempt 1 was drawn, the same benches ran on edits of the extracted netlist of commit 5375d0c (not committed). Driving DONE outside the loop alone left 68.0 mV at ss_cold_1v2 and 61.4 mV at ff_hot_1v32. The nfet-heavy detector with nfet capacitors traded one corner against the other as the capacitors changed, and reached 93.4 and 94.4 mV in `compute` at 2.35 um, but 73.6 mV in `compute_cross` at ss_cold_1v2. Wider SL drivers, a wider NAND pfet or DONE_N nfet, a wider detector or a smaller low-trip inverter moved that balance by 12 mV at most. The pfet capacitors moved both corners the right way at once.

At ss_cold_1v2 the sense pair's window is 228 mV (low trip 466 mV, high trip 694 mV). In the cross-pair operation the lone one of column 15, on the lightly loaded SL, freezes about 36 mV below the fourteen ones on the busy SL, so no placement of the levels leaves more than about 96 mV on both sides there.

### Crossings

`make crossings`, outside CI, runs the `snm`, `compute` and `compute_cross` benches with the tt, ss and ff models at -40 C and 125 C with 1.08 V and 1.32 V, into `build/crossings/`, and fails if a row is missed there. The table gives the runs on commit d0ec4f8, made with the target's commands before the target was committed. Three of the twelve conditions are locked corners (ss_hot, ff_cold and ff_hot_1v32).

| Model | Temperature (C) | VDD (V) | compute margin (mV) | Cross-pair margin (mV) | Latest output of both (ns) | Errors of both |
|---|---|---|---|---|---|---|
| tt | -40 | 1.08 | 87.87 | 80.25 | 1.7064 | 0 |
| tt | -40 | 1.32 | 187.80 | 162.72 | 0.9180 | 0 |
| tt | 125 | 1.08 | 175.64 | 156.04 | 1.4933 | 0 |
| tt | 125 | 1.32 | 204.85 | 183.85 | 1.0430 | 0 |
| ss | -40 | 1.08 | 68.67, missed | 60.23, missed | 2.3119, missed | 2 and 30, missed |
| ss | -40 | 1.32 | 150.38 | 131.04 | 1.1073 | 0 |
| ss | 125 | 1.08 | 150.87 | 130.59 | 1.8188 | 0 |
| ss | 125 | 1.32 | 190.26 | 170.24 | 1.2068 | 0 |
| ff | -40 | 1.08 | 132.39 | 122.69 | 1.2220 | 0 |
| ff | -40 | 1.32 | 204.70 | 179.89 | 0.7962 | 0 |
| ff | 125 | 1.08 | 160.95 | 165.36 | 1.2585 | 0 |
| ff | 125 | 1.32 | 178.48 | 192.12 | 0.9278 | 0 |

At ss, 1.08 V, -40 C the sense pair's trips are 594 mV and 438 mV, a window of 156 mV, under twice 80 mV. Case 01 freezes at 525 mV in `compute`, and the fourteen ones of `compute_cross` at 534 mV, within 69 and 60 mV of the high trip, and their OR and NOR outputs do not settle within the window, which gives the errors. The crossing stays a listed miss. The SL stays at most 15.80 mV at the RWL rise over the twelve conditions, and `hold_snm` is at least 394.65 mV (ff, 1.08 V, 125 C).

### The benches against the sizing study

`make bench-check` runs the sizing study's operation at tt (the read path with extracted read stacks, a schematic periphery and the drawn SL drivers and strap) and compares its case 01 and case 11 levels, trips and latest output with the `compute` bench's run at tt. `sizing/bench_check.tcl` stops if a level differs by more than 40 mV, a trip by more than 15 mV or the latest output by more than 15%, which a factor of two, swapped trips or a swapped output would pass.

<!-- begin bench_check -->
Written by `sizing/bench_check.tcl` on commit a7ecb3e, from the compute bench's run at tt in `build/chk/spec/compute/tt`.

| Figure | Sizing study (read path) | compute bench (extracted tile) | Difference | Bound |
|---|---|---|---|---|
| Case 01 level (mV) | 580.0 | 574.3 | -5.7 | 40 mV |
| Case 11 level (mV) | 183.5 | 153.4 | -30.1 | 40 mV |
| High trip (mV) | 787.7 | 787.7 | +0.0 | 15 mV |
| Low trip (mV) | 394.4 | 394.4 | +0.0 | 15 mV |
| Latest output (ns) | 1.195 (AND) | 1.149 (AND) | -3.8% | 15% |
<!-- end bench_check -->

The bench's run at tt is `signoff sim signoff/compute_array.toml compute --corner tt --out build/chk` on commit a7ecb3e, and `make bench-check BENCH_RUN=build/chk/spec/compute/tt` ran the study on the same commit. Both load `DONE` with one `sg13g2_inv_1` input and 20 fF and every sense output with one input and 5 fF. The two trips agree to 0.1 mV. A trip is a DC figure of the inverter alone, and the extraction with capacitance only gives the sense pair's devices at their drawn sizes and no wire resistance, so both runs solve the same circuit there. The case 01 level is 5.7 mV lower on the tile. Case 11 freezes 30.1 mV lower on the tile, and the latest output (AND of case 11 in both runs) comes 3.8% earlier. The study's SL model carries the strap's resistance and bounces by 52.4 mV at tt (*Bitcell and read path sizing*, Driver width), while the tile's extraction with capacitance only holds no resistance in the strap or the supply grid, so the 26 stacks of the case 11 columns of a pair run at a lower source voltage and discharge further in the same RWL on-time. That explanation has not been checked by a run yet. The runs on the tile's full resistance extraction, outside CI, will show whether the bench's case 11 level moves towards the study's. A factor of two in the RBL load, swapped trips or a swapped output would move these figures by far more than the bounds.

### CI time

`.ci/run` prints its wall time and its CPU minutes (user and system time of the job and its children) at its end. The limits are 30 minutes of wall time on this machine's 8 cores, 60 minutes on two cores, and 120 CPU minutes in all.

| Clean-clone run | Commit | Cores | Wall time | CPU minutes | Verdict |
|---|---|---|---|---|---|
| before the compute benches | 4b5338f | 8 | 537 s | 26.8 | SIGNOFF OPEN |
| compute benches with one idle clock and a trip sweep from 0 V to VDD in 2 mV steps | 6753736 | 8 | 1537 s | 87.6 | SIGNOFF OPEN |
| compute benches at seven corners, outputs unloaded | c49228d | 8 | 1424 s | 81.5 | SIGNOFF OPEN |
| compute benches at seven corners, outputs unloaded, under `taskset -c 0,1` | c49228d | 2 | 2459 s | 73.8 | SIGNOFF OPEN |
| compute benches at nine corners, outputs loaded as the port table states | f0037cd | 8 | 1453 s | 80.9 | SIGNOFF OPEN |
| the same benches | f057f78 | 8 | 1320 s | 71.6 | SIGNOFF OPEN |
| the same benches, under `taskset -c 0,1` | f057f78 | 2 | 2484 s | 76.1 | SIGNOFF OPEN |
| the same benches, on the slower machine of the runs below | aa6cff0 | 8 | 2707 s | 148.7 | SIGNOFF OPEN |
| stored data held by bench switches, trip sweep in 10 mV steps | c2c751f | 8 | 2109 s | 119.8 | SIGNOFF OPEN |
| and the fill measuring the drawn density once per layer | 86a3add | 8 | 1829 s | 95.3 | SIGNOFF OPEN |
| and the tests beside `signoff` in `make test` | 9eb19c4 | 8 | 1451 s | 91.1 | SIGNOFF OPEN |

The runs on two cores took 41 minutes on commit c49228d and 41.4 minutes on commit f057f78, within the 60 minutes. On commit f057f78 the run on two cores counted 76.1 CPU minutes against 71.6 on 8 cores, and on commit c49228d 73.8 against 81.5; these differences were not looked into. On two cores `signoff` took 808 s for the spec check and 1352 s for the fault entries on commit f057f78. On commit f0037cd with 8 cores `signoff` took 266 s for the compute, cross-pair and SNM benches at the nine corners and 869 s for its six fault entries. On commit c49228d with 8 cores `signoff` took 226 s for the compute, cross-pair and SNM benches at the seven corners and 787 s for its six fault entries. The two fault entries that fail a compute row (`mn5_min_width` and `rbl_open_errors`) run side by side, and `signoff` runs the seven corners of each one after the other, 646 and 650 s. They are the longest part of CI. In the spec check of that run, one `compute` run at tt, ss_hot and ff_cold took 86 to 110 s of ngspice, of which the trip sweep took 23 to 27 s. On commit 6753736, with the longer idle phase and the finer sweep from 0 V, the same runs took 105 to 136 s, of which the sweep took 37 to 73 s.

The last four runs were made on another machine (an Intel Xeon at 2.0 GHz, 8 cores), where the same benches ran slower: on commit aa6cff0 `signoff` took 447 s for the spec check and 1684 s for the fault entries, against 266 and 869 s on commit f0037cd, and one `compute` run in the spec check took 142 to 178 s of ngspice at the nine corners. Run alone at tt on the extracted `array_sl_16x16`, the transient of a `compute` run took 107 s and the trip sweep 29 s. Of the transient, its operating point took about 75 s: a transient to 20 ps took 78.5 s, and `rusage all` gave 66 s of matrix load over its 299 iterations, against 5.8 s over 162 iterations for a plain `.op` of the same deck without `.ic`. ngspice applies each `.ic` at every iteration of that operating point by looking up its row against each node of the circuit, 512 `.ic` nodes against about 14,000 equations. The benches now hold the stored values by bench switches to the rails (`tile_deck::hold`), closed through the operating point and opened within 20 ps, and sweep the trips in 10 mV steps; with these every delay, error count, SL and SNM figure of the nine corners is the same as on commit aa6cff0, and each margin is within 0.14 mV (`signoff run --only spec` on the build of aa6cff0, and the clean-clone CI of commit c2c751f). On the schematic tile of `make cosim`, the same change shortened the operating point from 25.8 to 5.2 s of the run's analysis (both decks run side by side outside CI). `layout/fill.py` spent 128 of its 158 s on `array_sl_16x16` merging the drawn layers again for every trial's density (cProfile on the raw tile of commit c2c751f); it now measures them once per layer, and on the five raw tiles the filled tiles keep the same shapes on every layer (`tests/same_shapes.py`) with 14.7 to 28.5 s of fill against 32.3 to 125.3 s. A larger transient step was tried and left: with a largest step of 25, 50 and 100 ps in place of 10 ps, the run at tt took 31.4, 27.4 and 33.2 s of transient against 54.2 s, but the case 11 level of column 3 moved by 0.2, 3.2 and 9.4 mV and the worst margin by 0.3, 1.2 and 13.8 mV. On commit 9eb19c4 `signoff` took 377 s for the spec check and 1011 s for the fault entries. The run on two cores was not repeated on this machine.

## SL difference along the strap

The selected pair's SL carries the read current of every column to the SL drivers at both ends of the pair. The replica columns sit at the right end, so the replica must see the SL of the data columns within 10 mV, or it runs at another rate than case 01 (design review, finding 12). `sizing/tile_sl.tcl` runs a DC operating point of an extracted split-SL tile at ff_cold in the worst pattern and reads the SL at every column. You run it as `tclsh sizing/tile_sl.tcl [NETLIST]`, by default on `build/extracted/array_sl_16x16.spice`.

In an extracted tile the strap is a network of resistors, and only one of its nodes carries the net's name (`sl_7`). The others are pieces named `sl_7__...` by Magic. The script therefore finds the MN5 of every cell of row 15 by its connections and probes its SL terminal. In a data cell MN5 is the nmos with its gate on the cell's Q (`xb15_c_q`) and a terminal on a piece of `sl_7`. The replica cells' nets carry no label, so a replica cell is found by its MN6, the nmos with its gate on `rwl_15` and a terminal on `rbl_rep`. Its MN5 is the nmos from MN6's other terminal, the read node, to a piece of `sl_7`, with its gate on VDD in a cell storing a one and on VSS in a cell storing a zero. The replica's SL is the mean over its cells storing ones, because only those draw current. In the schematic tile every column's SL is the one net `SL_7`, so the difference there is zero.

The stored values are set by `.ic` on Q and QB of every data cell, and the operating point is the initial solution of a transient of 1 ns, read at its end. An `.op` with `.nodeset` does not hold them, because the tile's operating point needs gmin stepping, which drops every `.nodeset` and leaves each cell at its metastable point. Both scripts solve with KLU and start the operating point with gmin stepping. With the kit's default solver, Sparse 1.3, ngspice had not finished the initial solution of the extracted tile after 21 minutes.

<!-- begin tile_sl -->
Written by `sizing/tile_sl.tcl` on commit 81d6e53, at ff_cold, from `build/nets/array_sl_16x16_rc.spice` (extracted).

The operating point selects pair 7, with SL_SEL_7, RWL_IN_14 and RWL_IN_15 high and precharge applied, and every data cell of rows 14 and 15 stores a one. The SL of a column is the SL terminal of MN5 in row 15.

| Figure | SL (mV) | Against 10 mV |
|---|---|---|
| Data column 0, the farthest from the replica | 122.91 |  |
| Replica, mean of its 4 cells storing ones | 114.31 |  |
| Difference, sl_difference_mv | 8.60 | met |
| Largest difference, at data column 8 | 9.76 | met |
<!-- end tile_sl -->

The SL at the data columns is about 123 mV, against 84 mV at most in the SL study's model of the strap (*Bitcell and read path sizing*, section on the source line), because this operating point holds every RBL at VDD through the precharge while 40 stacks conduct. The same condition draws their 6.6 mA from VDD through the precharge pfets, and the supply grid then leaves Q of the cells storing ones at 1219 to 1226 mV against the 1320 mV supply. In an operation the precharge is off while the stacks conduct, so neither figure is that of a read, but the VDD pin on one Metal2 trunk and the 0.2 um Metal3 supply lines are weak for the precharge's restore current, and `compute` should probe the local supply.

### Attempts at the 10 mV

Each attempt is a run of `tclsh sizing/tile_sl.tcl` on the extracted tile of the commit named.

| Attempt | Change | Column 0 (mV) | Largest, at column 8 (mV) | Commit |
|---|---|---|---|---|
| 1 | first drawing, 1 um of Metal4 and of Metal5 on the strap | 9.06 | 10.93, missed | 27ecad0 with the tiles not yet committed |
| 2 | Metal5 over the whole pair but 0.21 um, on the cells and over the drivers | 8.59 | 9.74, met | not committed, because its Metal5 broke the wide-metal space M5.e |
| 3 | Metal5 over the whole pair but the wide-metal space of 0.24 um (2.12 um wide) | 8.60 | 9.76, met | 81d6e53 |

The wider Metal5 lowers the strap's resistance, and the difference falls by about 1.2 mV. Most of what remains comes from the placement: the data columns in the middle sit farthest from both drivers, while the replica sits 1.4 um from the right one. The SL of the replica cells storing zeros is 4 to 7 mV below that of their neighbours storing ones, which is the drop of each cell's own stack current in its vias down to MN5.

