# Bitcell and read path sizing

The bitcell is a 6T core with a read stack of two nfets. MN5 takes Q on its gate and SL on its source, and MN6 takes RWL on its gate and drives RBL from its drain. The read path ends each operation with a replica column, as the architecture describes: the replica RBL falls faster than case 01, its detector pulls `DONE_N` low, and the RWL drivers turn the RWLs off, which freezes every RBL between the sense pair's two trips. `DONE` follows `DONE_N` through a driver of its own, outside that loop. This page gives the sizes and the simulations that chose them. Every table between the markers `begin` and `end` is written by the Tcl script that it names, and `make sizing` reruns them all.

| Device | Model | W/L (um) | Gate | Drain and source |
|---|---|---|---|---|
| PD1, PD2 | sg13_lv_nmos | 0.30/0.13 | QB, Q | Q or QB to VSS |
| PG1, PG2 | sg13_lv_nmos | 0.30/0.13 | WWL | Q to WBL, QB to WBLB |
| PU1, PU2 | sg13_lv_pmos | 0.30/0.13 | QB, Q | VDD to Q or QB |
| MN5 | sg13_lv_nmos | 0.80/0.13 | Q | read node to SL |
| MN6 | sg13_lv_nmos | 0.80/0.13 | RWL | RBL to read node |

## Results against the specification

Each figure below comes from the part of this page that the last column names, where the script and the run's commit are given. Every figure comes from `make sizing` on commit d0ec4f8 with the study changes not yet committed, except the 400 mismatch samples, which are from commit 3142d78 and predate the present detector and replica load. The study runs the read path of one 16-row tile with extracted read stacks and a schematic periphery, and it chooses sizes. The rows of the specification are signed off on the extracted tiles by the `compute` and `compute_cross` benches, and the `compute_mc` and `idle` benches are not written yet.

| Question | Figure | Against | Verdict | Part |
|---|---|---|---|---|
| Worst margin over the nine corners, with the SL drivers and strap | 97 mV at ss_cold_1v2 (case 10 in column 2, high trip) | 80 mV | met | Driver width |
| Latest correct output over the nine corners, with the SL drivers and strap | 1.887 ns at ss_hot (case 11 in column 11, AND) | 2.0 ns | met | Driver width |
| SL at the RWL 50% rise over the nine corners | 17.4 mV at ff_hot_1v32 | 120 mV | met | Driver width |
| SL difference between a data column and the replica, worst pattern at ff_cold | 4.8 mV (data column 10) | 10 mV | met | Strap and placement |
| Idle vgs_mv over the nine corners, RWL held at VDD in idle | 11.57 mV at ss_hot | 50 mV | met | Idle stress |
| Idle vgs_mv over the nine corners, RWL low in idle | 198.68 mV at ss_cold_1v2 | 50 mV | missed, so RWL is held high | Idle stress |
| Worst margin of the replica-timed scheme over the nine corners, SL at ground | 109 mV at ss_cold_1v2 (case 01, low trip) | 80 mV | met | Replica-timed scheme |
| Latest correct output over the nine corners, SL at ground | 1.708 ns at ss_hot (case 11, AND) | 2.0 ns | met | Timing |
| Worst margin of 40 mismatch samples at tt | 118 mV (seed 33, case 10, low trip) | 80 mV | met | Mismatch |
| Worst margin of 400 mismatch samples at tt (`make sizing-mc`, outside CI) | 97 mV (seed 197, case 10, low trip) on commit 3142d78, not rerun with the present detector and replica load | 80 mV | met on commit 3142d78 | Mismatch |
| Worst margin at the ss cold crossing (ss, 1.08 V, -40 C) | 76 mV (case 01, low trip) with the SL at ground, 62 mV (case 10 in column 2, high trip) with the SL drivers | 80 mV | missed | Crossings, Crossings with the drawn SL |
| Latest correct output at the ss cold crossing | 2.166 ns (case 01, OR) with the SL at ground, 2.631 ns (case 10 in column 2, OR) with the SL drivers | 2.0 ns | missed | Crossings, Crossings with the drawn SL |
| Worst margin at the ff hot crossing at low supply (ff, 1.08 V, 125 C) | 165 mV (case 11, low trip) with the SL at ground, 140 mV (case 11 in column 11, low trip) with the SL drivers | 80 mV | met | Crossings, Crossings with the drawn SL |
| MN5 at 0.15 um in the data cells at ss_hot | latest output 2.715 ns, worst margin -275 mV | 2.0 ns and 80 mV | both rows fail, so the fault is catchable | MN5 at minimum width |
| Precharge restore to 99% of VDD | 1731 ps at ss_hot (data RBL) | two clocks, 2.0 ns | met | Precharge |
| Case 01 fall at tt, hand against simulation | 731 ps against 760 ps, ratio 0.96 | 0.8 to 1.25 | agrees | Stack current and RBL load |
| Data RBL restore to 90% at tt, from the pfet's DC currents against the transient | 703 ps against 694 ps, ratio 1.01 | 0.8 to 1.25 | agrees | Precharge |
| Strap drop at ff_cold, hand against simulation | 42.76 mV against 41.79 mV, ratio 1.02 | 0.8 to 1.25 | agrees | Hand calculation of the strap drop |
| Read-node sag at tt, one cell against the probe column | 68.02 mV against 68.02 mV | 10% or 5 mV | agrees | Idle stress |
| RWL rise energy at tt, supply charge against C_RWL VDD^2 | 112.9 fJ against 111.1 fJ, ratio 1.02 | 0.8 to 1.25 | agrees | Idle stress |

The nine corners are the locked corners of the specification, with ss_cold_1v2 (ss, 1.2 V, -40 C) and ff_hot_1v32 (ff, 1.32 V, 125 C) among them. The ss cold crossing at 1.08 V is missed, on the margin by 4 mV and on the latest output, and it is a `miss:` row of the pending list. Three trials at it are recorded under Crossings. The replica-timed scheme is chosen, because the fixed-time and ratioed schemes miss the margin at several corners (Scheme comparison). The SL drivers lower the worst margin from 109 to 97 mV, both at ss_cold_1v2, where the worst case moves from case 01 against the low trip to case 10 against the high trip, and they delay the latest output at ss_hot from 1.708 to 1.887 ns, because the SL's bounce slows every stack (Source line). Every inverter of the study is modelled with the fingers that its periphery cell draws, and so is the detector inverter's nfet of six fingers of 3 um. The low-trip inverter's nfet is drawn as 8 fingers of 3 um, whose narrow width raises the low trip at tt from 360 mV with one 24 um device (read scheme table on commit 23a9402) to 394 mV (the same table on commit 3142d78), and the tables of this page from commit 3142d78 on include it.

## How the study runs

The scripts live in `sizing/`, with their procedures in `sizing/lib/`. Each script writes its ngspice decks into its own run folder under `build/sizing/`, runs ngspice in batch mode with one thread for each run, reads the printed figures, and stops with a message on an ngspice error, a failed measure, a warning or a missing figure. The models are the kit's cornerMOSlv at the nine locked corners of the specification, and the crossings ss cold (ss, 1.08 V, -40 C) and ff hot at low supply (ff, 1.08 V, 125 C) are run beside them. A mismatch sample takes its seed as `.option seed` in its deck, which fixes the kit's mismatch draw, so a seed gives the same sample in every run (unit test `mismatch-seed-repeats`). A seed set only as `rndseed` in `.spiceinit` did not, and the first two 40-sample runs of this study, on commits 7d2e654 and 9519c72, gave 159 and 138 mV for the same seeds before the seed moved into the deck.

Every bitcell in the study is the read stack of the drawn `bitcell_sl`, as `signoff extract signoff/compute_array.toml bitcell_sl` writes it into `build/extracted/`. The study keeps MN5 and MN6 with their extracted sizes, the shared drain of MN6 and source of MN5 at half their extracted area, and every wiring capacitor on RBL, RWL and the read node. Each table names the commit that it was run on. The periphery (precharge, capacitor, sense pair, detector, DONE driver, RWL drivers and SL drivers) is a schematic at the sizes of `column::defaults` in `sizing/lib/column.tcl`. The replica's load capacitors take their type and size from the tile's placement (`tile::defaults` in `layout/tile.tcl`). `DONE` and every sense output carry the port loads of the compute benches (`compute::defaults` in `benches/lib/compute.tcl`), one input of `sg13g2_inv_1` from the kit's standard-cell netlists and 20 fF of wire on `DONE` or 5 fF on a sense output. The read scheme, mismatch, MN5 and crossing trial parts hold the selected pair's SL at ground by an ideal source, so that they compare schemes and sizes on the read path alone. The Source line part replaces that source with the SL drivers and the strap, and gives the margin and timing of the chosen drivers at every corner.

## Stack current and RBL load

MN5 and MN6 are 0.8 um wide in both twins. Their sigma(Vt) scales with one over the square root of the gate area, so at 0.8 um it is sqrt(0.5/0.8) = 0.79 of its value at 0.5 um, which buys slack for the 40-sample row (design review, findings 7 and 13), and the cell still fits the 8.0 um2 area row (7.955 um2, Bitcell area, section "Result"). The tables below are at the drawn 0.8 um.

<!-- begin stack -->
The DC current of one extracted read stack with RWL and Q at VDD, RBL at VDD and SL at ground, and the level of its read node.

Written by sizing/stack.tcl on commit d0ec4f8 with uncommitted changes.

| Corner | VDD (V) | Temp (C) | Stack (uA) | Read node (mV) |
|---|---|---|---|---|
| tt | 1.2 | 27 | 167.1 | 192 |
| ss_hot | 1.08 | 125 | 90.9 | 164 |
| ff_cold | 1.32 | -40 | 268.8 | 235 |
| sf_hot | 1.08 | 125 | 101.0 | 172 |
| sf_cold | 1.32 | -40 | 212.8 | 200 |
| fs_hot | 1.08 | 125 | 122.7 | 191 |
| fs_cold | 1.32 | -40 | 249.6 | 222 |
| ss_cold_1v2 | 1.2 | -40 | 141.8 | 163 |
| ff_hot_1v32 | 1.32 | 125 | 226.7 | 271 |
<!-- end stack -->

<!-- begin rbl_cap -->
The RBL capacitance of 16 rows at tt, from the AC current at 1 MHz at three RBL levels, with every row idle (RWL low, Q and SL at VDD). The wiring is from the extracted bitcell (`build/extracted/bitcell_sl.spice`) at commit d0ec4f8 with uncommitted changes, and it is part of the stacks' row, not added again. The total is one RBL with every part on it at once.

Written by sizing/stack.tcl on commit d0ec4f8 with uncommitted changes.

| Corner | Part | RBL 1.2 V (fF) | RBL 0.9 V (fF) | RBL 0.6 V (fF) |
|---|---|---|---|---|
| tt | 16 read stacks (devices and wiring) | 13.19 | 13.47 | 13.79 |
| tt | of which wiring (16 x extracted RBL) | 5.79 | 5.79 | 5.79 |
| tt | Load capacitor 3.5/3.0 um | 133.99 | 130.80 | 123.70 |
| tt | Sense pair input | 56.46 | 57.76 | 53.74 |
| tt | Precharge pfet drain, off | 1.71 | 1.58 | 1.47 |
| tt | Total | 205.35 | 203.60 | 192.70 |
<!-- end rbl_cap -->

<!-- begin hand_fall -->
Case 01 at tt falls from VDD to VDD/2. By hand, t = C dV / I with C the total RBL capacitance at 0.9 V and I the stack current at tt. The simulation is the same column, one stack on with SL at ground, the other rows idle, the load capacitor, the precharge pfet off and the sense pair, started from the precharged level. The script stops if the ratio leaves 0.8 to 1.25.

Written by sizing/stack.tcl on commit d0ec4f8 with uncommitted changes.

| Corner | C at 0.9 V (fF) | Stack (uA) | Swing (V) | Hand (ps) | Simulated (ps) | Hand / simulated |
|---|---|---|---|---|---|---|
| tt | 203.60 | 167.1 | 0.60 | 731 | 760 | 0.96 |
<!-- end hand_fall -->

## Read scheme

The study's operation reads the last row pair of a 16-row tile, whose SL is held at ground while the other pairs' SLs stay at VDD. Four data columns hold cases 00, 01, 10 and 11 in rows a and b, and the selected RWLs also drive the read stacks of the 12 other data columns. Each data RBL carries its precharge pfet, its load capacitor and the sense pair. The replica RBL joins four columns storing ones and four storing zeros in the selected rows, so it carries one stack that is on for each of its columns, as case 01 does. Each replica column loads it with a pfet capacitor on VDD instead of the data column's nmos capacitor and sense pair. The pfet's gate capacitance is small while the RBL is within |Vtp| of VDD and large below. It is chosen so that the replica runs further ahead where the pfets are slow and the loop is long than at fast, hot corners, and the frozen levels move the way the sense trips move. The study has not separated that effect from the detector's. The detector inverter is nfet-heavy, so its trip follows the nfet threshold, as the low trip does. Over the nine corners case 01 freezes between 463 mV (fs_hot) and 648 mV (sf_cold), at least 109 mV from either trip (ss_cold_1v2), and the detector's trip lies between 378 and 565 mV (Replica-timed scheme).

The load capacitor answers design review finding 10. Without it case 01 fell from VDD to 0.6 V in 61 ps at tt, faster than the loop from the detector to the RWLs off. With it the fall takes 760 ps (Stack current and RBL load) against a loop of 339 ps at tt, so the overshoot past the detector's trip is a fraction of the swing, and the frozen levels track the replica at every corner.

The sense pair's two inverters are skewed to their trips with ratios of more than 40 in W/L (finding 7): the high-trip inverter has a wide pfet against two long nfets in series, and the low-trip inverter a wide nfet against a narrow pfet. The low side drives NAND through a low-trip stage, because the low-trip inverter's weak pfet pulls its output up slowly. The detector inverter, the DONE_N buffer, the NAND and the RWL inverter are each skewed towards the edge that ends the read. The DONE driver takes `DONE` from `DONE_N`, so the port's load of one `sg13g2_inv_1` input and 20 fF loads `DONE_N` only with the driver's gates and does not delay the RWLs' fall.


<!-- begin sizes -->
Written by `sizing/read_scheme.tcl` on commit d0ec4f8 with uncommitted changes.

| Stage | Role | pfet W/L (um) | nfet W/L (um) |
|---|---|---|---|
| high | high-trip inverter, RBL to NOR's driver | 4.0/0.13 in 2 fingers | 0.15/1.0 x 2 in series |
| out | output inverters of OR, NOR and AND | 1.0/0.13 | 0.5/0.13 |
| low | low-trip inverter, RBL to the fast stage | 0.5/0.13 | 24.0/0.13 in 8 fingers |
| fast | low-trip stage after the low-trip inverter, driving NAND | 0.3/0.13 | 2.0/0.13 |
| detector | detector inverter on the replica RBL, driving the DONE_N buffer | 3.0/0.13 | 18.0/0.13 in 6 fingers |
| done | DONE_N buffer to the 16 RWL drivers and the DONE driver | 1.0/0.13 | 6.0/0.13 in 2 fingers |
| done_driver | DONE driver from DONE_N to the DONE port, outside the loop | 2.0/0.13 | 1.0/0.13 |
| rwl | RWL inverter of each RWL driver | 4.0/0.13 in 2 fingers | 8.0/0.13 in 2 fingers |
| nand | NAND of RWL_IN and DONE_N in each RWL driver | 3.0/0.13 x 2 in parallel | 2.0/0.13 x 2 in series |

Each data RBL carries a precharge pfet of 2.0/0.13 um and a load capacitor, an sg13_lv_nmos of 3.5/3.0 um with its gate on the RBL and its drain, source and body on VSS. The replica RBL joins 4 replica columns storing ones and 4 storing zeros, with a precharge pfet of 16.0/0.13 um. Each replica column loads it with a capacitor of its own, an sg13_lv_pmos of 3.49/3.44 um with its gate on the replica RBL and its drain, source and body on VDD, at the size of the tile's placement. DONE drives one input of sg13g2_inv_1 and 20 fF of wire, and each sense output one input and 5 fF, the loads of the compute benches.
<!-- end sizes -->

### Replica-timed scheme

<!-- begin scheme_replica -->
Written by `sizing/read_scheme.tcl` on commit d0ec4f8 with uncommitted changes.

| Corner | High trip (mV) | Low trip (mV) | Detector trip (mV) | Case 00 (mV) | Case 01 (mV) | Case 11 (mV) | Replica overshoot (mV) | Loop delay (ps) | Worst margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 788 | 394 | 478 | 1203 | 563 | 155 | 248 | 339 | 168 (01, low) |
| ss_hot | 716 | 351 | 431 | 1082 | 496 | 128 | 237 | 560 | 145 (01, low) |
| ff_cold | 893 | 416 | 513 | 1324 | 616 | 172 | 234 | 214 | 200 (01, low) |
| sf_hot | 807 | 350 | 443 | 1083 | 511 | 124 | 193 | 414 | 161 (01, low) |
| sf_cold | 882 | 482 | 565 | 1324 | 648 | 163 | 266 | 272 | 166 (01, low) |
| fs_hot | 728 | 283 | 378 | 1082 | 463 | 123 | 200 | 412 | 160 (11, low) |
| fs_cold | 810 | 421 | 505 | 1323 | 609 | 183 | 279 | 271 | 188 (01, low) |
| ss_cold_1v2 | 694 | 466 | 522 | 1204 | 575 | 152 | 324 | 486 | 109 (01, low) |
| ff_hot_1v32 | 1035 | 316 | 449 | 1321 | 537 | 130 | 183 | 219 | 186 (11, low) |

The levels are the RBLs 10 ps before the end of the 3.2 ns transient, long after the RWLs are off. Each trip is the switching threshold of the column's own inverter, from a DC sweep of its RBL through a switch after the transient. The overshoot is the replica RBL's fall past the detector's trip, and the loop delay runs from the replica's crossing of that trip to the RWL's 50% fall. The worst signed margin over the 9 locked corners is 109 mV at ss_cold_1v2 (case 01, low trip), which met the 80 mV of the sense-margin row in this study.
<!-- end scheme_replica -->

### Timing

A time of 0.000 ns is an output that is correct from the RWL's rise on, such as OR of case 00.

<!-- begin scheme_timing -->
Written by `sizing/read_scheme.tcl` on commit d0ec4f8 with uncommitted changes.

| Corner | RWL 50% to RWL off (ns) | Latest correct output (ns) | Against 2.0 ns |
|---|---|---|---|
| tt | 0.887 | 1.075 (11, AND) | met |
| ss_hot | 1.406 | 1.708 (11, AND) | met |
| ff_cold | 0.639 | 0.739 (11, AND) | met |
| sf_hot | 1.243 | 1.398 (11, AND) | met |
| sf_cold | 0.731 | 0.857 (11, AND) | met |
| fs_hot | 1.164 | 1.395 (11, AND) | met |
| fs_cold | 0.690 | 0.861 (11, AND) | met |
| ss_cold_1v2 | 1.004 | 1.358 (01, OR) | met |
| ff_hot_1v32 | 0.822 | 0.853 (11, AND) | met |

At ss_hot each output settles, within 10% of VDD of its correct level, this long after the RWL's 50% rise:

| Case | OR (ns) | NOR (ns) | AND (ns) | NAND (ns) |
|---|---|---|---|---|
| 00 | 0.000 | 0.000 | 0.000 | 0.000 |
| 01 | 1.613 | 1.521 | 0.000 | 0.000 |
| 10 | 1.613 | 1.521 | 0.000 | 0.000 |
| 11 | 1.042 | 0.948 | 1.708 | 1.608 |
<!-- end scheme_timing -->

### Scheme comparison

The fixed-time scheme is centred at tt and misses the margin at every other corner but ff_hot_1v32, because the read current moves with the corner while its time does not (finding 1). Case 11 ends above the low trip at ss_hot (-81 mV), and case 01 ends close to it at ff_cold (5 mV). The ratioed scheme keeps static levels, but the pfet and the stacks move apart over the corners, and its margin falls to 28 mV at ff_hot_1v32, 31 mV at fs_cold and 64 mV at sf_hot. Its outputs at ss_hot, sf_hot and ss_cold_1v2 are not correct by the end of the transient. The replica-timed scheme keeps at least 109 mV at every corner.

<!-- begin scheme_compare -->
Written by `sizing/read_scheme.tcl` on commit d0ec4f8 with uncommitted changes.

| Corner | Replica margin (mV) | Replica latest (ns) | Fixed margin (mV) | Fixed latest (ns) | Ratioed margin (mV) | Ratioed latest (ns) |
|---|---|---|---|---|---|---|
| tt | 168 (01, low) | 1.075 | 194 (01, high) | 1.058 | 192 (01, low) | 1.837 |
| ss_hot | 145 (01, low) | 1.708 | -81 (11, low) | 2.743 | 68 (01, high) | 2.743 |
| ff_cold | 200 (01, low) | 0.739 | 5 (01, low) | 2.852 | 185 (11, low) | 1.231 |
| sf_hot | 161 (01, low) | 1.398 | -19 (11, low) | 2.781 | 64 (01, high) | 2.781 |
| sf_cold | 166 (01, low) | 0.857 | 47 (01, low) | 0.847 | 106 (01, high) | 1.951 |
| fs_hot | 160 (11, low) | 1.395 | -0 (11, low) | 1.945 | 130 (11, low) | 1.984 |
| fs_cold | 188 (01, low) | 0.861 | 26 (01, low) | 0.850 | 31 (01, low) | 1.320 |
| ss_cold_1v2 | 109 (01, low) | 1.358 | 16 (01, high) | 2.795 | 66 (01, high) | 2.795 |
| ff_hot_1v32 | 186 (11, low) | 0.853 | 198 (01, low) | 0.844 | 28 (11, low) | 1.770 |

The fixed-time scheme holds the RWLs on for 0.8645 ns, and the ratioed scheme keeps a precharge pfet of 0.7932/0.13 um on through the read with the RWLs on. Each was centred by seven bisection steps so that case 01 lies midway between the trips at tt, and then run at every corner with the same sizes. An output that never became correct is given the time from the RWL's 50% rise to the end of the transient, about 2.8 ns.
<!-- end scheme_compare -->

### Crossings

The crossings combine the slow or fast process with the low supply at the other temperature. At ss cold the sense pair's window between its trips is only 156 mV (594 mV against 438 mV). The high trip sits near VDD less the pfet's threshold and the low trip near the nfet's threshold, both thresholds rise at -40 C, and 1.08 V leaves little between them, so more skew moves the trips only a little. The low-trip nfet's narrow fingers raise the low trip further. Case 01 placed midway in that window would have 78 mV to each trip, short of 80 mV even there. The replica leaves it at 515 mV, 76 mV above the low trip and 79 mV below the high trip, within 2 mV of the middle, so the margin row is missed by 4 mV. The latest output at ss cold is OR of case 01, 2.166 ns after the RWL's rise, so the delay row is missed there as well. Case 01 freezes only 79 mV below the high trip, so the high-trip inverter and the loaded output inverters behind it switch slowly at 1.08 V and -40 C. That explanation has not been checked by a run. With the SL drivers and strap the ss cold crossing gives 62 mV and 2.631 ns (Crossings with the drawn SL). The row stays as a `miss:` row of the pending list until a sense scheme with more window (a reference-based sense amplifier, say) is studied. The ff hot crossing at low supply is met (165 mV, and 140 mV with the SL drivers), and so are the nine locked corners.

<!-- begin crossings -->
Written by `sizing/read_scheme.tcl` on commit d0ec4f8 with uncommitted changes.

| Crossing | Condition | High trip (mV) | Low trip (mV) | Case 01 (mV) | Worst margin (mV) | Against 80 mV | Latest output (ns) | Against 2.0 ns |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -40 C | 594 | 438 | 515 | 76 (01, low) | missed | 2.166 (01, OR) | missed |
| ff_hot_low | ff, 1.08 V, 125 C | 820 | 284 | 470 | 165 (11, low) | met | 1.161 (11, AND) | met |
<!-- end crossings -->

Three trials at the crossings, each run at the nine locked corners and both crossings:

<!-- begin crossing_trials -->
Written by `sizing/crossing_trials.tcl` on commit d0ec4f8 with uncommitted changes.

| Trial | Change | Worst over the 9 locked corners (mV) | ss_cold (mV) | ss_cold latest output (ns) | ff_hot_low (mV) | ff_hot_low latest output (ns) |
|---|---|---|---|---|---|---|
| narrow_low_pfet | low-trip inverter's pfet 0.5 to 0.3 um, to lower the low trip | 120 (ss_cold_1v2, 01, high) | 80 (01, high) | 2.156 (01, OR) | 126 (11, low) | 1.307 (11, AND) |
| faster_replica | replica load capacitors 3.49/3.44 to 3.49/3.18 um, to freeze case 01 higher | 96 (ss_cold_1v2, 01, high) | 59 (01, high) | 2.512 (10, OR) | 141 (11, low) | 1.160 (11, AND) |
| both | both changes above | 96 (ss_cold_1v2, 01, high) | 60 (01, high) | 2.496 (10, OR) | 108 (11, low) | 1.308 (11, AND) |
<!-- end crossing_trials -->

A narrower low-trip pfet lowers the low trip at every corner, and a faster replica freezes case 01 higher, and case 11 with it. The narrower pfet widens the ss cold window to 169 mV (594 mV against 425 mV) and leaves case 01 at 80.1 mV from the high trip there, with the ff hot crossing at 126 mV and the locked corners' worst at 120 mV (ss_cold_1v2). That meets the margin row at ss cold by 0.1 mV with the SL at ground only, and its latest output there, 2.156 ns, still misses the delay row. The faster replica, with the capacitors at 3.18 um, moves case 01 towards the high trip where it is already closest. It gives 59 mV at ss cold and 96 mV at ss_cold_1v2, and both changes together give 60 mV at ss cold. None of the three meets both rows at ss cold, and the drawn sizes are kept. The narrower pfet raises the worst margin of the locked corners from 109 to 120 mV in this study, at the cost of 39 mV at the ff hot crossing, and it has not been drawn or run on the extracted tile. With the drawn sense pair the ss cold window of 156 mV leaves less than 80 mV on each side of any placement of case 01. A further attempt would need a sense scheme whose trips track the corners.

## Mismatch

The kit's mismatch models (the `_mismatch` variants of cornerMOSlv) give each device its own threshold with a fixed seed per sample, so a rerun gives the same samples. The margin is taken against each column's own trips, which move with the sample. The samples hold the selected pair's SL at ground. The `compute_mc` bench holds the 16x4 tile, whose SL carries at most 12 stacks (four data columns and the replica's ones) against the 36 of the 16x16 tile's compute pattern, so its bounce is much smaller than that of Source line.


<!-- begin mismatch -->
Written by `sizing/mismatch.tcl` on commit d0ec4f8 with uncommitted changes, 40 samples at tt with seeds 1 to 40.

The worst signed margin of the 40 samples is 118 mV (seed 33, case 10, low trip), which met the 80 mV of the row, and the median is 158 mV. Case 01 freezes at 560 mV with a standard deviation of 19.6 mV. The latest correct output of all samples comes 1.130 ns after the RWL's 50% rise (seed 18, case 11, AND), which met the 2.0 ns row. The five worst samples:

| Seed | Case 01 (mV) | High trip (mV) | Low trip (mV) | Detector trip (mV) | Worst margin (mV) |
|---|---|---|---|---|---|
| 33 | 561 | 782 | 394 | 478 | 118 (10, low) |
| 26 | 548 | 789 | 395 | 472 | 124 (10, low) |
| 13 | 524 | 795 | 397 | 476 | 127 (01, low) |
| 27 | 522 | 783 | 391 | 476 | 130 (01, low) |
| 14 | 558 | 785 | 398 | 475 | 131 (10, low) |
<!-- end mismatch -->

`make sizing-mc` runs 400 samples with seeds 1 to 400, outside CI. The table below is from commit 3142d78, with the earlier detector (pfet 6.0/0.2 um, nfet 1.2/0.2 um) and one nmos capacitor on the replica RBL, and it has not been rerun on the present read path.

<!-- begin mismatch_400 -->
Written by `sizing/mismatch.tcl` on commit 3142d78, 400 samples at tt with seeds 1 to 400.

The worst signed margin of the 400 samples is 97 mV (seed 197, case 10, low trip), which met the 80 mV of the row, and the median is 149 mV. Case 01 freezes at 553 mV with a standard deviation of 17.8 mV. The latest correct output of all samples comes 1.000 ns after the RWL's 50% rise (seed 2, case 11, NAND), which met the 2.0 ns row. The five worst samples:

| Seed | Case 01 (mV) | High trip (mV) | Low trip (mV) | Detector trip (mV) | Worst margin (mV) |
|---|---|---|---|---|---|
| 197 | 547 | 792 | 399 | 615 | 97 (10, low) |
| 185 | 497 | 788 | 394 | 614 | 103 (01, low) |
| 379 | 555 | 784 | 397 | 614 | 110 (10, low) |
| 299 | 579 | 786 | 393 | 619 | 114 (10, low) |
| 69 | 511 | 791 | 394 | 612 | 117 (01, low) |
<!-- end mismatch_400 -->

## MN5 at minimum width

The fault `mn5_min_width` narrows MN5 in the data bitcell to 0.15 um and leaves the replica cells, which have their own procedure, as drawn (finding 6). The replica then ends the read at its usual time, and case 01 is left well above the high trip, so the outputs of case 01 and 10 are never correct and the delay row fails with them (finding 11).


<!-- begin mn5_min -->
Written by `sizing/mn5_min.tcl` on commit d0ec4f8 with uncommitted changes.

| Corner | MN5 W (um) | Case 01 (mV) | High trip (mV) | Never-correct outputs | Latest output (ns) | Worst margin (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 0.80 (drawn) | 496 | 716 | none | 1.708 | 145 (01, low) |
| ss_hot | 0.15 | 850 | 716 | OR of 01, NOR of 01, OR of 10, NOR of 10, AND of 11, NAND of 11 | 2.715 | -275 (11, low) |
| tt | 0.80 (drawn) | 563 | 788 | none | 1.075 | 168 (01, low) |
| tt | 0.15 | 945 | 788 | OR of 01, NOR of 01, OR of 10, NOR of 10, AND of 11, NAND of 11 | 2.797 | -303 (11, low) |

With MN5 at 0.15 um in the data cells only, the replica freezes the RBLs at its own time. At ss_hot the latest output then comes 2.715 ns after the RWL's 50% rise, so `output_delay` fails, and the worst margin is -275 mV, so `sense_margin` fails. The fault is catchable on both rows.
<!-- end mn5_min -->

## Precharge

The restore phase is one clock of the row controller, 1 ns at tt, and precharge stays applied through the SL-low phase of the next operation, so each RBL has two clocks to come back from 0 V (case 11) before the next evaluation. A 2.0/0.13 um pfet per data RBL, and eight times that on the replica, meets the two clocks at every corner. At ss_hot 1.0 um would not, and 3.0 um would restore faster at 1.5 times the pfet's area and drain capacitance on every RBL, which the two clocks do not need. The replica RBL's restore hardly moves beyond 2.0 um (to 90% in 741, 737 and 737 ps at 2.0, 3.0 and 4.0 um in the table below), so something other than its pfet sets it. This study has not found what, and the precharge cell's own run should look again.


<!-- begin precharge -->
Written by sizing/precharge.tcl on commit d0ec4f8 with uncommitted changes.

Each time runs from the 50% fall of PRE_N to the RBL's 90% and 99% of VDD, from 0 V as after case 11, with every RWL low. The data RBL carries 16 idle stacks, the 3.5/3.0 um capacitor and the sense pair behind a 2.0/0.13 um pfet. The replica RBL carries 8 columns of idle stacks, each with its 3.49/3.44 um sg13_lv_pmos capacitor, and the detector behind a 16.0/0.13 um pfet.

| Corner | Data RBL to 90% (ps) | Data RBL to 99% (ps) | Replica RBL to 90% (ps) | Replica RBL to 99% (ps) |
|---|---|---|---|---|
| tt | 694 | 1217 | 496 | 621 |
| ss_hot | 1013 | 1731 | 741 | 928 |
| ff_cold | 476 | 852 | 346 | 429 |
| sf_hot | 731 | 1270 | 568 | 711 |
| sf_cold | 499 | 888 | 373 | 465 |
| fs_hot | 968 | 1662 | 677 | 849 |
| fs_cold | 629 | 1125 | 426 | 534 |
| ss_cold_1v2 | 745 | 1300 | 522 | 653 |
| ff_hot_1v32 | 547 | 970 | 419 | 527 |

The precharge is applied through the restore phase and the SL-low phase of the next operation, two clocks of 1.0 ns. The slowest restore to 99% of VDD is the data RBL at ss_hot, 1731 ps, which met the two clocks. At ss_hot, other pfet widths give:

| Data pfet W (um), replica 8 x W | Data RBL to 90% (ps) | Data RBL to 99% (ps) | Replica RBL to 90% (ps) | Replica RBL to 99% (ps) |
|---|---|---|---|---|
| 1.0 | 1962 | 3427 | 1382 | 1733 |
| 2.0 (chosen) | 1013 | 1731 | 741 | 928 |
| 3.0 | 691 | 1165 | 737 | 903 |
| 4.0 | 528 | 883 | 737 | 892 |

A second calculation of the data RBL's restore to 90% at tt: the RBL held by a source with PRE_N low, a DC sweep of the pfet's net current at 19 points from 0 V to 90% of VDD, and t as the sum of C dV / I over the steps, with C from an AC run at VDD/2. The script stops if the ratio leaves 0.8 to 1.25.

| Corner | C at VDD/2 with the pfet on (fF) | Pfet current at 0 V (uA) | Pfet current at 90% (uA) | From the DC currents (ps) | Transient (ps) | Ratio |
|---|---|---|---|---|---|---|
| tt | 192.98 | 418 | 111.9 | 703 | 694 | 1.01 |
<!-- end precharge -->

## Idle stress

In idle every SL is at VDD, so MN5 in a cell that stores a one has its gate and its SL terminal at the same level. Its source is the lower of SL and the read node, though, and the read node is held only by leakage. With RWL low, MN6's gate leakage draws current out of the read node, and the node falls until MN5, whose gate is at VDD, carries the same current in subthreshold. The idle row of the specification asks for vgs_mv, V(Q) minus the lower of V(SL) and V(rn), of at most 50 mV at every corner with Q = 1 and SL at VDD (design review, finding 3).

The study's idle model is a DC operating point, at each of the nine corners, of a probe column of 16 rows of the full extracted `bitcell_sl`, every cell storing a one. It holds:

- the probe column's RBL on its precharge pfet, with PRE_N low as in idle,
- each pair's SL on its SL driver, with SL_SEL low,
- each RWL on its RWL driver (the NAND of RWL_IN and DONE_N, then the RWL inverter), with DONE_N high and RWL_IN low,
- on the last pair's SL, the cells of that pair in the tile's 23 other columns (15 data and 8 replica), 46 more full cells storing a one with their RBLs at VDD,
- WBL and WBLB at VDD and every WWL at 0 V.

The supplies, the tile's ports and the other columns' RBLs are ideal sources, and the drivers are the schematic periphery at the sizes of `column::defaults`. The ones are set by `.nodeset` on Q and QB of every cell, and the script stops if any cell ends with Q below 90% of VDD. vgs_mv is the largest over the probe column's 16 cells. The operating points run with tighter tolerances than the ngspice defaults (abstol 1e-14, reltol 1e-6), because the read node is held by currents of picoamperes, and with the defaults its level moved by up to 1 mV with the starting point. The study runs no mismatch and no extracted tile. The `idle` bench of sign-off, which holds `array_sl_16x16`, is not built yet.

You can rerun this section alone with `tclsh sizing/idle.tcl` from any folder. It writes each deck into its own folder under `build/sizing/idle/`, runs them `SIZING_JOBS` at a time, draws the cell of each geometry with Magic into `build/sizing/idle/area_NAME/`, and rewrites the four parts below.

Today's cell misses the row at tt and at the four cold corners. The gate leakage that pulls the read node down changes little with temperature, while MN5's subthreshold current falls steeply in the cold, so the read node must sag further before MN5 carries the leakage.

<!-- begin idle_sag -->
Written by sizing/idle.tcl on commit d0ec4f8 with uncommitted changes.

Each row gives the cell of the probe column with the largest vgs_mv and the read-node sag VDD - V(rn). The 16 cells of the probe column differ by less than 0.001 mV in every run, so the row of the worst cell is not given. At tt the probe column draws 41.52 nA in all, of which the RWL and SL drivers draw 38.27 nA.

| Corner | VDD (V) | Temp (C) | V(Q) (mV) | V(SL) (mV) | V(rn) (mV) | Sag (mV) | vgs_mv (mV) | Against 50 mV |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 1200.00 | 1200.00 | 1131.98 | 68.02 | 68.02 | missed |
| ss_hot | 1.08 | 125 | 1080.00 | 1079.98 | 1055.75 | 24.25 | 24.24 | met |
| ff_cold | 1.32 | -40 | 1320.00 | 1320.00 | 1179.61 | 140.39 | 140.39 | missed |
| sf_hot | 1.08 | 125 | 1080.00 | 1079.96 | 1068.48 | 11.52 | 11.52 | met |
| sf_cold | 1.32 | -40 | 1320.00 | 1320.00 | 1129.27 | 190.73 | 190.73 | missed |
| fs_hot | 1.08 | 125 | 1079.99 | 1079.77 | 1075.74 | 4.26 | 4.25 | met |
| fs_cold | 1.32 | -40 | 1320.00 | 1320.00 | 1166.85 | 153.15 | 153.15 | missed |
| ss_cold_1v2 | 1.2 | -40 | 1200.00 | 1200.00 | 1001.32 | 198.68 | 198.68 | missed |
| ff_hot_1v32 | 1.32 | 125 | 1319.99 | 1319.70 | 1309.98 | 10.02 | 10.01 | met |
<!-- end idle_sag -->

Four remedies were run through the same model. Each stays within the cell's ports and leaves both bitcell variants alike.

| Remedy | Change | Effect on the read node |
|---|---|---|
| (a) | MN5 1.2 um wide | MN5 carries the leakage at a lower gate voltage over its source |
| (b) | MN6 0.5 um wide | less gate area leaks out of the read node |
| (c) | both (a) and (b) | both effects |
| (d) | every RWL held at VDD in idle, through RWL_IN | MN6's gate leakage flows into the read node, and MN6 ties it to the precharged RBL |

The geometry remedies edit the extracted netlist (`idle::resize` in `sizing/lib/idle.tcl`). MN5 and MN6 are found by their connections, take the new width, scale their drain and source areas by the width ratio and add twice the width change to their perimeters. The wiring capacitors stay as extracted, and a DC operating point does not use them. The geometry takes about 10 to 23 mV off where today's cell misses, far less than ss_cold_1v2 and sf_cold need. With RWL high, only leakage to the substrate still pulls the read node down, and it grows with temperature, so the figure of (d) is largest at ss_hot.

<!-- begin idle_remedies -->
Written by sizing/idle.tcl on commit d0ec4f8 with uncommitted changes.

The largest vgs_mv of the probe column at each corner, for today's cell and each remedy:

| Variant | tt (mV) | ss_hot (mV) | ff_cold (mV) | sf_hot (mV) | sf_cold (mV) | fs_hot (mV) | fs_cold (mV) | ss_cold_1v2 (mV) | ff_hot_1v32 (mV) | Worst (mV) | Against 50 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Today's cell (MN5 and MN6 0.8 um, RWL low) | 68.02 | 24.24 | 140.39 | 11.52 | 190.73 | 4.25 | 153.15 | 198.68 | 10.01 | 198.68 (ss_cold_1v2) | missed |
| (a) MN5 1.2 um | 54.97 | 18.28 | 128.48 | 8.26 | 177.44 | 2.94 | 140.71 | 185.28 | 6.77 | 185.28 (ss_cold_1v2) | missed |
| (b) MN6 0.5 um | 57.15 | 19.91 | 130.08 | 8.91 | 181.13 | 3.05 | 142.99 | 189.47 | 6.97 | 189.47 (ss_cold_1v2) | missed |
| (c) MN5 1.2 um and MN6 0.5 um | 44.78 | 15.40 | 118.21 | 6.61 | 167.87 | 2.19 | 130.59 | 176.11 | 4.75 | 176.11 (ss_cold_1v2) | missed |
| (d) RWL at VDD in idle | 0.46 | 11.57 | 0.01 | 4.16 | 0.27 | 0.82 | 0.02 | 0.49 | 0.84 | 11.57 (ss_hot) | met |
<!-- end idle_remedies -->

The cost of each remedy is given below. The cell is drawn by `layout/build.tcl` with the remedy's widths, as the Makefile's `area-read500` target does. The stack current comes from a DC run like that of `sizing/stack.tcl`, through `column::read_stack` with the new widths. C_RWL comes from an AC run at 1 MHz at tt on one RWL, loaded by its driver's output and by the read stacks of 24 columns (16 data and 8 replica), at seven RWL levels from 0 V to VDD with the driver pulling up.

<!-- begin idle_cost -->
Written by sizing/idle.tcl on commit d0ec4f8 with uncommitted changes.

The area is the drawn box of bitcell_sl as layout/build.tcl prints it. The leakage is the current drawn from every source at VDD in the idle column, divided by its 62 cells, and the drivers' share is that of the 16 RWL drivers and 8 SL drivers over the same cells. In a tile each driver serves all the columns, so the drivers' share per cell is smaller there. The stack current is one read stack with RWL, Q and RBL at VDD and SL at ground. The RWL capacitance at tt is 77.15 fF, the mean over RWL levels from 0 V to VDD, so each RWL swing costs C_RWL x VDD^2 = 111.1 fJ.

| Variant | Cell area (um2) | Against 8.0 um2 | Leakage per cell at tt (nA) | Drivers' share at tt (nA) | Largest leakage per cell (nA) | Stack at tt (uA) | Stack at ss_hot (uA) | Extra RWL energy per operation at tt (fJ) |
|---|---|---|---|---|---|---|---|---|
| Today's cell (MN5 and MN6 0.8 um, RWL low) | 7.955 | met | 0.670 | 0.617 | 130.92 (ff_hot_1v32) | 167.1 | 90.9 | 0 |
| (a) MN5 1.2 um | 8.547 | missed | 0.670 | 0.617 | 130.92 (ff_hot_1v32) | 205.2 | 111.9 | 0 |
| (b) MN6 0.5 um | 7.955 | met | 0.669 | 0.617 | 130.91 (ff_hot_1v32) | 126.8 | 68.3 | 0 |
| (c) MN5 1.2 um and MN6 0.5 um | 8.547 | missed | 0.669 | 0.617 | 130.91 (ff_hot_1v32) | 145.7 | 78.5 | 0 |
| (d) RWL at VDD in idle | 7.955 | met | 0.704 | 0.634 | 152.32 (ff_hot_1v32) | 167.1 | 90.9 | 1778 |

The chosen remedy is (d) RWL at VDD in idle. It meets 50 mV at every corner, with the largest figure 11.57 mV at ss_hot, and it costs the least of the remedies that meet the row, taking the cell area first and the extra energy second.

The remedy changes no device, and it asks this of the rest of the design:

- The row controller must drive every RWL_IN high in idle and drop them all at the edge that starts the SL-low phase, so that no RWL of the selected pair is high while its SL falls.
- In the restore phase the controller raises every RWL_IN again, and the RWLs come back high only after DONE falls, because each RWL driver gates RWL_IN with DONE_N. The selected pair's SL should be back at VDD by then, or the cells of that pair that store a one draw current against the precharge until it is.
- Each operation swings all 16 RWLs once more than today. The 14 rows that are not read fall and rise once, and the two selected rows now fall at the SL-low edge and rise again after the read, so the extra energy at tt is 16 x C_RWL x VDD^2 = 1778 fJ. The NAND output of each driver swings with its RWL, so a full cycle takes 161.0 fJ from the driver's supply against the 111.1 fJ of C_RWL x VDD^2.
- Each RWL driver with its output high leaks 82.2 nA more than with its output low at ff_hot_1v32, the corner of the largest leakage.
- The plain twin must keep its RWLs low in idle. Its MN5 sources are on VSS, so an RWL held high would discharge every RBL through its cells that store a one, against the precharge.
- The idle bench must drive every RWL_IN high, which is the controller's idle level, with DONE_N high.

With the remedy vgs_mv is a few mV or less (down to 0.01 mV at ff_cold), and leakage sets its sign. Note that sign-off fails a figure that meets a lone maximum only by being negative, unless the bench lists it in its as_printed. The idle bench must therefore list vgs_mv in its as_printed, or a negative figure at some corner will fail the row even though it meets 50 mV.
<!-- end idle_cost -->

Two figures have a second calculation, because sign-off will not simulate them again now. The sag at tt of one extracted cell with ideal sources (RBL, WBL, WBLB and SL at VDD, RWL and WWL at 0 V) must agree with the probe column within 10% or 5 mV, whichever is larger. The supply charge x VDD of one RWL rising in a short transient, with the RWL driver switching the same load as the AC run, must lie within 0.8 to 1.25 of C_RWL x VDD^2. The script stops if either check fails.

<!-- begin idle_check -->
Written by sizing/idle.tcl on commit d0ec4f8 with uncommitted changes.

| Figure | Second calculation | This study | Difference | Allowed | Result |
|---|---|---|---|---|---|
| Read-node sag at tt (mV) | 68.02 (one cell, ideal sources) | 68.02 (probe column) | 0.00 | 6.80 mV | agrees |
| Energy of one RWL rise at tt (fJ) | 112.9 (supply charge x VDD) | 111.1 (C_RWL x VDD^2) | ratio 1.02 | 0.8 to 1.25 | agrees |
<!-- end idle_check -->

## Source line

Each row pair's SL driver is an inverter with a wide nfet. In idle its pfet holds the SL at VDD. One clock before a read, `SL_SEL` rises and the nfet pulls the SL to ground. During the read every column of the pair draws its stacks' current through the SL, so the SL rises above ground (the bounce) by that current times the resistance of the driver and the strap. The bounce lowers every stack's current alike, and the replica follows it, but it also sets a floor under the RBLs. A case 11 RBL that has fallen to a few hundred mV has little drain-source voltage left across its stacks once the SL is up, so case 11 freezes higher and closer to the low trip. The drivers are therefore sized for the margin and the latest output, not only for the SL row.

The study runs the compute pattern on a tile of 16 full data columns and the replica, each column with its precharge, capacitor and sense pair, with the selected pair's SL on its drivers and strap. The strap is a chain of resistors, one column pitch each, with the SL wiring capacitance of the extracted cell on every column. `SL_SEL` rises one clock before `RWL_IN`, as in the controller's SL-low phase. The other pairs' SLs are held at VDD by their own drivers. Everything else is as in the read scheme.

### Driver width

<!-- begin sl_driver -->
Written by `sizing/source_line.tcl` on commit d0ec4f8 with uncommitted changes.

Each operation is the compute pattern on a 16-column tile with every data column full (cases 00, 01 and 10 in columns 0 to 2 and 11 in the other 13), the drivers and strap of the chosen placement, and SL_SEL rising one clock (1.0 ns) before RWL_IN. The SL figure is the highest SL along the strap at the RWL's 50% rise, and the bounce is the highest SL during the read. The nfet width W is the total over the pair's drivers, so each of the 2 drivers at the strap's ends has W/2 at L = 0.13 um.

| nfet W (um) | SL at the RWL 50% rise (mV) | SL bounce (mV) | Worst margin (mV) | Latest output (ns) |
|---|---|---|---|---|
| 16.0 | 46.9 (ff_hot_1v32) | 225.6 (ff_hot_1v32) | 48 (ss_cold_1v2, 10/2, high) | 2.383 (ss_hot) |
| 32.0 | 29.5 (ff_hot_1v32) | 136.5 (ff_hot_1v32) | 80 (ss_cold_1v2, 10/2, high) | 2.047 (ss_hot) |
| 48.0 | 21.8 (ff_hot_1v32) | 99.2 (ff_hot_1v32) | 91 (ss_cold_1v2, 10/2, high) | 1.940 (ss_hot) |
| 64.0 (chosen) | 17.4 (ff_hot_1v32) | 78.7 (ff_hot_1v32) | 97 (ss_cold_1v2, 10/2, high) | 1.887 (ss_hot) |
| 96.0 | 12.7 (ff_hot_1v32) | 56.7 (ff_hot_1v32) | 104 (ss_cold_1v2, 10/2, high) | 1.834 (ss_hot) |

At the chosen width of 64.0 um, at every corner:

| Corner | SL at the RWL 50% rise (mV) | Against 120 mV | SL bounce (mV) | Data to replica, at the peaks (mV) | Worst margin (mV) | Against 80 mV | Latest output (ns) | Against 2.0 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 6.3 | met | 52.4 | 2.5 (data 11) | 186 (01/1, low) | met | 1.195 (11/11, AND) | met |
| ss_hot | 4.7 | met | 41.7 | 1.4 (data 11) | 161 (01/1, low) | met | 1.887 (11/11, AND) | met |
| ff_cold | 10.0 | met | 68.8 | 3.9 (data 11) | 205 (11/11, low) | met | 0.831 (11/11, AND) | met |
| sf_hot | 6.1 | met | 45.1 | 1.5 (data 11) | 174 (01/1, low) | met | 1.557 (11/11, AND) | met |
| sf_cold | 5.8 | met | 55.4 | 3.2 (data 11) | 184 (01/1, low) | met | 0.951 (11/11, AND) | met |
| fs_hot | 8.6 | met | 51.4 | 1.8 (data 11) | 138 (11/11, low) | met | 1.555 (11/11, AND) | met |
| fs_cold | 8.1 | met | 63.2 | 3.6 (data 11) | 180 (10/2, high) | met | 0.959 (11/11, AND) | met |
| ss_cold_1v2 | 2.9 | met | 42.2 | 2.1 (data 11) | 97 (10/2, high) | met | 1.553 (10/2, OR) | met |
| ff_hot_1v32 | 17.4 | met | 78.7 | 3.3 (data 11) | 154 (11/11, low) | met | 0.967 (11/11, AND) | met |

The pfet of 4.0/0.13 um (in total) restores the SL from ground to 90% of VDD at the strap's farthest point from a driver, from SL_SEL's 50% fall, in:

| Corner | SL restore to 90% (ps) |
|---|---|
| tt | 420 |
| ss_hot | 655 |
| ff_cold | 269 |
| sf_hot | 459 |
| sf_cold | 299 |
| fs_hot | 590 |
| fs_cold | 365 |
| ss_cold_1v2 | 472 |
| ff_hot_1v32 | 312 |
<!-- end sl_driver -->

The chosen 64 um keeps the latest output at ss_hot 0.11 ns inside the 2.0 ns row (1.887 ns) and the worst margin at 97 mV (ss_cold_1v2). A 48 um nfet would keep 91 mV and 1.940 ns, and a 32 um nfet would leave 80 mV and miss the delay row at ss_hot with 2.047 ns. The cell `sl_driver` draws each end's half in a block 11.355 um wide, one row pair tall (`make gds` on commit 21d595b), so the drivers at both ends add about 23 um to the width of a tile, whose 16 data and 8 replica columns span 122 um.

### Strap and placement

The strap carries the current of every column to the drivers, so the SL is higher far from a driver. The replica must see the SL of the data columns, or it runs at another rate and freezes case 01 away from its place between the trips (design review, finding 12). The worst pattern stores ones in both selected rows of all 16 data columns. The four replica columns storing ones add 8 stacks, so 40 stacks are on, six more than the 34 of the architecture, which counted one replica pair.

<!-- begin sl_strap -->
Written by `sizing/source_line.tcl` on commit d0ec4f8 with uncommitted changes.

Each run is a DC operating point at ff_cold with the RWLs of the selected rows and every RBL at VDD, as at the start of a read, in the worst pattern (both rows store ones in all 16 data columns, and 4 of the 8 replica columns store ones, so 40 stacks are on). The SL driver is the chosen 64.0 um nfet in total. The segment is the strap's resistance over one column pitch of 5.08 um at 0.103 ohm per square. The replica's SL is the mean over its columns storing ones, and the difference is the largest distance of a data column's SL from it.

| Placement | Strap | Segment (ohm) | SL at the driver (mV) | Highest SL (mV) | Replica SL (mV) | Largest data to replica difference (mV) | Against 10 mV |
|---|---|---|---|---|---|---|---|
| drivers at the left end, replica at the right | Metal4, 1.0 um | 0.523 | 66.3 | 110.3 (replica 3) | 109.2 | 40.7 (data 0) | missed |
| drivers at the left end, replica beside them | Metal4, 1.0 um | 0.523 | 64.3 | 120.3 (data 15) | 78.0 | 42.3 (data 15) | missed |
| drivers at both ends, replica at the right | Metal4, 1.0 um | 0.523 | 66.6 | 84.4 (data 10) | 75.2 | 9.1 (data 10) | met |
| drivers at both ends, half the replica at each end | Metal4, 1.0 um | 0.523 | 69.1 | 84.6 (data 8) | 73.6 | 11.1 (data 8) | missed |
| drivers at the left end, replica at the right | Metal4, 2.0 um | 0.262 | 68.6 | 91.6 (replica 3) | 91.0 | 21.3 (data 0) | missed |
| drivers at the left end, replica beside them | Metal4, 2.0 um | 0.262 | 67.5 | 97.2 (data 15) | 74.7 | 22.5 (data 15) | missed |
| drivers at both ends, replica at the right | Metal4, 2.0 um | 0.262 | 68.6 | 77.9 (data 10) | 73.1 | 4.8 (data 10) | met |
| drivers at both ends, half the replica at each end | Metal4, 2.0 um | 0.262 | 70.1 | 78.0 (data 8) | 72.4 | 5.6 (data 8) | met |
| drivers at the left end, replica at the right | Metal4 and Metal5, 1.0 um each (drawn) | 0.262 | 68.6 | 91.6 (replica 3) | 91.0 | 21.3 (data 0) | missed |
| drivers at the left end, replica beside them | Metal4 and Metal5, 1.0 um each (drawn) | 0.262 | 67.5 | 97.2 (data 15) | 74.7 | 22.5 (data 15) | missed |
| drivers at both ends, replica at the right | Metal4 and Metal5, 1.0 um each (drawn) | 0.262 | 68.6 | 77.9 (data 10) | 73.1 | 4.8 (data 10) | met |
| drivers at both ends, half the replica at each end | Metal4 and Metal5, 1.0 um each (drawn) | 0.262 | 70.1 | 78.0 (data 8) | 72.4 | 5.6 (data 8) | met |
| drivers at the left end, replica at the right | Metal4 and Metal5, 2.0 um each | 0.131 | 69.9 | 81.6 (replica 3) | 81.3 | 10.9 (data 0) | missed |
| drivers at the left end, replica beside them | Metal4 and Metal5, 2.0 um each | 0.131 | 69.3 | 84.6 (data 15) | 73.0 | 11.6 (data 15) | missed |
| drivers at both ends, replica at the right | Metal4 and Metal5, 2.0 um each | 0.131 | 69.8 | 74.6 (data 10) | 72.1 | 2.5 (data 10) | met |
| drivers at both ends, half the replica at each end | Metal4 and Metal5, 2.0 um each | 0.131 | 70.6 | 74.6 (data 8) | 71.8 | 2.8 (data 8) | met |
<!-- end sl_strap -->

With the drivers at one end, the far end of the strap is tens of mV above the near end, and no placement of the replica at one end keeps every data column within 10 mV of it. Drivers at both ends leave the highest SL in the middle of the strap, so a replica at the right end, beside a driver, sees the SL of the columns near the ends. The drawn strap is Metal4 with Metal5 stacked on it, 1.0 um each along every row pair, and the tile places an SL driver at each end of every pair. A single Metal4 strap of 2.0 um would meet the limit as well, but it would cover 85% of the array in Metal4 (2.0 um of each 2.36 um row pair), against the 60% of the kit's global density rule for each metal, while the stacked strap covers about 42% (1.0 um of 2.36 um) in each of Metal4 and Metal5.

### Hand calculation of the strap drop

<!-- begin sl_hand -->
Written by `sizing/source_line.tcl` on commit d0ec4f8 with uncommitted changes.

The drop along a Metal4 strap of 1.0 um from the first column to the last, with the drivers at the left end and the worst pattern at ff_cold (the first row of the strap table). By hand, each segment's resistance (sheet resistance times pitch over width) carries the current of every column beyond it, with each stack at the run's mean stack current, so the comparison checks the strap's resistance and the path of its current, and not the stack model. The script stops if the ratio leaves 0.8 to 1.25.

| Corner | Sheet (ohm/sq) | Pitch (um) | Width (um) | Segment (ohm) | Columns | Stacks on | Mean stack (uA) | Hand (mV) | Simulated (mV) | Hand / simulated |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 0.103 | 5.08 | 1.0 | 0.523 | 24 | 40 | 208.5 | 42.76 | 41.79 | 1.023 |
<!-- end sl_hand -->

### Crossings with the drawn SL

The crossings of the read scheme, run again with the chosen drivers and strap:

<!-- begin sl_operation -->
Written by `sizing/source_line.tcl` on commit d0ec4f8 with uncommitted changes.

| Crossing | Condition | SL at the RWL 50% rise (mV) | SL bounce (mV) | Worst margin (mV) | Against 80 mV | Latest output (ns) | Against 2.0 ns |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.08 V, -40 C | 1.8 | 33.4 | 62 (10/2, high) | missed | 2.631 (10/2, OR) | missed |
| ff_hot_low | ff, 1.08 V, 125 C | 10.4 | 55.9 | 140 (11/11, low) | met | 1.310 (11/11, AND) | met |
<!-- end sl_operation -->

## 6T core

The pull-up ratio (W/L of PU over W/L of PG) is 1. At equal size the nfet PG carries about twice the current of the pfet PU, so during a write it pulls Q well below the trip of the opposite inverter, which sits near VDD/2. The cell ratio PD over PG is also 1, which would be marginal for a 6T read. It is safe here because every read goes through MN5 and MN6, as long as WWL is raised only while WBL and WBLB are driven on every column of the row.

In hold, PG is off and each inverter swings from rail to rail. The largest square in the butterfly is then bounded by the smaller of the trip VM and VDD - VM, at most 0.6 V, and the finite gain of the inverters takes some of it off. `core_tt.sp` (tt) checks both, and the figures below come from `make sizing-first` on commit 1068d8b. The hold SNM is the largest square of the butterfly found in axes rotated by 45 degrees.

| Figure | Simulated |
|---|---|
| PG on current (uA) | 117 |
| PU on current (uA) | 64 |
| Q during the write, QB still low (mV) | 201 |
| Inverter trip (mV) | 581 |
| Hold SNM (mV) | 485 |

Q falls 380 mV below the trip, and the hold SNM is well above the 250 mV row. The `snm` bench covers the other corners.

## Rerunning the study

`make sizing` draws the cells, extracts `bitcell_sl` with `signoff extract`, and runs `sizing/stack.tcl`, `sizing/read_scheme.tcl`, `sizing/crossing_trials.tcl`, `sizing/mismatch.tcl` (40 samples), `sizing/mn5_min.tcl`, `sizing/precharge.tcl`, `sizing/idle.tcl` and `sizing/source_line.tcl` in turn. On commit d0ec4f8 with the study changes not yet committed, with `SIZING_JOBS=4`, it took 35 minutes on this machine's eight cores, while other work shared them, and rewrote every table of this page except the 400 samples. The crossing trials table comes from a second run of `sizing/crossing_trials.tcl` on the same tree right after it, which took 4 minutes. `make sizing-mc` runs the mismatch script with 400 samples, which took 41 minutes on a clean clone of commit 3142d78 with `SIZING_JOBS=6`, while other work shared the cores. Neither runs in CI. `make sizing-first` reruns `sizing/first/core_tt.sp`, the deck of the 6T core. Every script keeps its decks and logs under `build/sizing/`, one folder for each run, and writes its tables between the markers of this page.
