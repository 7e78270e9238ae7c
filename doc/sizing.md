# Bitcell sizing

The bitcell is a 6T core with a read stack of two nfets. MN5 takes Q on its gate and SL on its source, and MN6 takes RWL on its gate and drives RBL from its drain. Each size below comes with its hand calculation and the short ngspice run that checks it. Every simulated figure comes from the deck that its table names, run by `make sizing-first`. The cell pitch is 4.78 um across the column by 1.18 um along the bitlines, so a 16-row RBL is about 19 um of Metal2.

| Device | Model | W/L (um) | Gate | Drain and source |
|---|---|---|---|---|
| PD1, PD2 | sg13_lv_nmos | 0.30/0.13 | QB, Q | Q or QB to VSS |
| PG1, PG2 | sg13_lv_nmos | 0.30/0.13 | WWL | Q to WBL, QB to WBLB |
| PU1, PU2 | sg13_lv_pmos | 0.30/0.13 | QB, Q | VDD to Q or QB |
| MN5 | sg13_lv_nmos | 0.50/0.13 | Q | read node to SL |
| MN6 | sg13_lv_nmos | 0.50/0.13 | RWL | RBL to read node |

## Read devices

MN5 and MN6 are 0.50 um wide because mismatch, not speed, sets the sense margin. The hand figure is the Pelgrom rule sigma(Vt) = A_vt / sqrt(W L) with A_vt = 3.9 mV um, as in the design review. This is also the coefficient of the kit's lv nmos mismatch model.

| W/L (um) | W L (um2) | sigma(Vt) (mV) |
|---|---|---|
| 0.30/0.13 | 0.039 | 19.7 |
| 0.50/0.13 | 0.065 | 15.3 |

The wider device scales sigma(Vt) by sqrt(0.30/0.50) = 0.77. The stack current at VDS = VDD scales about with W, so the hand figure at 0.50 um is 5/3 of the 0.30 um stack currents in the architecture (32, 61 and 101 uA). Because gm/I is unchanged at the same bias, the relative spread of the read current falls by the same 0.77.

## Stack current

Each stack deck holds one 0.50 um stack and one 0.30 um stack with both gates at VDD, the drain at VDD and SL at ground, and prints the DC current of each.

| Corner | VDD (V) | Temp (C) | Hand 0.50 (uA) | Simulated 0.50 (uA) | Simulated 0.30 (uA) | 0.50 over 0.30 | Deck |
|---|---|---|---|---|---|---|---|
| tt | 1.20 | 27 | 101.7 | 100.4 | 60.9 | 1.65 | `stack_tt.sp` |
| ss | 1.08 | 125 | 53.3 | 53.8 | 31.9 | 1.69 | `stack_ss.sp` |
| ff | 1.32 | -40 | 168.3 | 163.8 | 101.3 | 1.62 | `stack_ff.sp` |

The hand figures agree with simulation within 3% at every corner. The 0.30 um stacks reproduce the architecture's currents, and the read node sits between 164 mV (ss) and 236 mV (ff).

## RBL capacitance

Mirrored rows share one RBL contact, so each row owns half of a 0.50 um by 0.38 um drain. That is 0.095 um2 of bottom area, 0.38 um of STI edge and 0.50 um of gate edge. The junction rows use the kit's zero-bias values, reduced by (1 + V/Vbi)^-p at the precharged level of 1.2 V. The RWL of every idle row is low, so the gate overlap and outer fringe of its MN6 load the RBL too. These are larger than the junction and are counted.

| Part | Formula | Per row (fF) | 16 rows (fF) |
|---|---|---|---|
| Bottom junction | 0.095 um2 x 0.976 fF/um2 x 0.73 | 0.068 | 1.09 |
| STI edge | 0.38 um x 0.025 fF/um x 0.78 | 0.008 | 0.12 |
| Gate edge | 0.50 um x 0.030 fF/um x 0.78 | 0.012 | 0.19 |
| Gate overlap | eps_ox x 29 nm / 2.24 nm x W = 0.45 fF/um x 0.50 um | 0.227 | 3.63 |
| Outer fringe | 0.20 fF/um x 0.50 um | 0.100 | 1.60 |
| Metal2 wire | 19 um x 0.20 fF/um | | 3.80 |
| Total | | | 10.4 |

The wire is taken at 0.20 fF/um, the upper end of the usual range for Metal2 with neighbours. The RBL will run beside a write bitline at close to the 0.21 um minimum space, which alone gives about 0.085 fF/um for the kit's 0.49 um thick Metal2. The kit's Magic rules add 0.018 fF/um2 to substrate and 0.035 fF/um of fringe on each edge, and the RBL crosses the wordlines of every row. The high end also errs towards a slow read, which is the side that the 2.0 ns delay row checks. The periphery (precharge drain, sense pair and detector gates) is not in this figure. Replace the whole estimate with the extracted value once the first tile exists.

`rbl_cap_tt.sp` (tt) places 16 MN6 devices with the drawn drain on one node and reads the capacitance from an AC current at 1 MHz. A second set with no bottom or STI junction splits the total.

| RBL (V) | Total (fF) | Bottom and STI junction (fF) | Gate side (fF) |
|---|---|---|---|
| 1.2 | 5.63 | 1.21 | 4.42 |
| 0.9 | 5.86 | 1.28 | 4.58 |
| 0.6 | 6.12 | 1.36 | 4.76 |

The junction matches the hand 1.21 fF. The hand device total of 6.6 fF is 18% high at 1.2 V, because the hand overlap ignores the depletion of the overlap region when the drain is above the gate. The hand figure therefore holds within a factor of 1.2.

## Case 01 discharge

In case 01 one stack discharges the RBL. The hand time to fall from VDD to VDD/2 is t = C dV / I = 10.4 fF x 0.6 V / 101.7 uA = 61 ps, a rate of 9.8 mV/ps. `discharge_tt.sp` (tt) starts the RBL at VDD with 16 drawn drains, one stack on and the 3.8 fF hand wire.

| Figure | Hand | Simulated |
|---|---|---|
| Time to 0.6 V (ps) | 61 | 60.8 |
| Rate over the first 100 mV (mV/ps) | 9.8 | 10.5 |
| Mean rate to 0.6 V (mV/ps) | 9.8 | 9.9 |

Hand and simulation agree within 7%. The hand C is 10% high, and the falling current and the rising junction C during the swing take back most of it. Case 11 falls about twice as fast. Note that the case 01 rate is about 2.6 times the 3.8 mV/ps that the architecture gives for the fall after the replica's crossing. The periphery load will lower it, but the detector trip must be placed with the simulated rate of the extracted tile.

## 6T core

The pull-up ratio (W/L of PU over W/L of PG) is 1. At equal size the nfet PG carries about twice the current of the pfet PU, so during a write it pulls Q well below the trip of the opposite inverter, which sits near VDD/2. The cell ratio PD over PG is also 1, which would be marginal for a 6T read. It is safe here because every read goes through MN5 and MN6, as long as WWL is raised only while WBL and WBLB are driven on every column of the row.

In hold, PG is off and each inverter swings from rail to rail. The largest square in the butterfly is then bounded by the smaller of the trip VM and VDD - VM, at most 0.6 V, and the finite gain of the inverters takes some of it off. `core_tt.sp` (tt) checks both. The hold SNM is the largest square of the butterfly found in axes rotated by 45 degrees.

| Figure | Simulated |
|---|---|
| PG on current (uA) | 117 |
| PU on current (uA) | 64 |
| Q during the write, QB still low (mV) | 201 |
| Inverter trip (mV) | 581 |
| Hold SNM (mV) | 485 |

Q falls 380 mV below the trip, and the hold SNM is well above the 250 mV row. The `snm` bench covers the other corners.

## Rerunning the checks

The decks live in `sizing/first/`. `make sizing-first` copies them with the kit's `.spiceinit` (which loads the PSP models) into `build/sizing/first/`, runs each one with ngspice in batch mode on one thread, and prints its figures as `name = value`. It stops on an ngspice error or warning. Each deck takes about a second.
