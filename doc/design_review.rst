Design review
=============

The compute array evaluates NOR, NAND, OR and AND of two stored rows on one RBL.
Each row pair sources its read stacks onto its own SL, held at VDD while the pair
is idle, and a replica column ends each read by turning the RWLs off. The design
is described in *Split-SL 8T compute array on IHP SG13G2*.

This page tracks each finding of the *Design review of the compute array
architecture* (finding n is its Section n) against the part that will cover it.
Every figure quoted here comes from the design review's schematic runs on
cornerMOSlv, never from this project's benches.

Findings
--------

Only finding 8 is partly covered in this first landing, by the kit's KLayout DRC
of ``bitcell_sl`` and ``bitcell_plain`` alone and by the ``cell_area`` row that
``signoff run signoff/compute_array.toml`` measures in CI. Both cells pass the
deck alone, and ``bitcell_sl`` measures 8.55 um2 against the 8.0 um2 row in that
run, so the row stays pending. The ties are separate and not butted, because a
tie butted to a source contact on the shared edge failed pSD.c1 and the minimum
pSD area in a lone cell. Every other finding is open, and its status names the
part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 7 24 16 10

   * - #
     - Title
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - Replica samples at the wrong instant
     - A replica falling as case 11 freezes cases 01 and 11 on the wrong side of a trip.
     - high
     - The replica falls at the case 01 rate and ``DONE`` turns the RWLs off.
     - Frozen levels in the sizing study, ``compute`` and ``compute_mc`` margin
     - open (sizing study, ``compute``, ``compute_mc``)
   * - 2
     - SL driver inverts the tile's polarity
     - A controller with the wrong SL polarity grounds every SL in idle and times out.
     - high
     - The port is ``SL_SEL`` (high pulls SL to ground) in the controller and ``idle``.
     - Controller testbench checks ``SL_SEL`` in idle, ``idle`` bench
     - open (controller testbench, ``idle`` bench)
   * - 3
     - Idle VGS is negative or over the limit
     - MN6's gate leakage pulls the read node down in idle, by 85, 153 and 212 mV
       at tt, ff_cold and sf_cold in the design review's schematic runs.
     - high
     - ``vgs_mv`` is taken against the lower of SL and the read node.
     - ``idle`` bench, read-node sag in the sizing study
     - open (``idle`` bench, sizing study)
   * - 4
     - SL-short fault ends as an error
     - A short inside ``bitcell_sl`` joins two ports, so the item errors instead of failing.
     - high
     - The short is planted in the tile's SL strap, an inner net.
     - Tile fault entry, run on a patched copy before it is committed
     - open (tile faults)
   * - 5
     - Inner nets lose their names under a layout fault
     - An opened RBL breaks LVS and renames inner nets, so an ``.ic`` on them errors.
     - medium
     - Every node that a bench sets or probes is labelled in the tile's top cell.
     - RBL-open fault on a patched copy, labels in the tile's top cell
     - open (tile faults)
   * - 6
     - Shrunk MN5 cannot fail the delay row
     - The stack carried 32, 61 and 101 uA at ss_hot, tt and ff_cold in the design
       review's schematic runs, and a narrow MN5 cannot slow it past the row.
     - high
     - The replica has its own procedure, and an uncaught delay entry is a listed miss.
     - Shrunk case in the sizing study, two fault entries
     - open (sizing study, ``compute`` fault entries)
   * - 7
     - The 40-sample margin has no slack
     - With a device sigma(Vt) of 19.7 mV, the worst of 40 samples at tt was 78 mV
       with ideal sampling in the design review's schematic runs.
     - high
     - Read devices and sense inverters are above minimum, with wider sense skew.
     - 40 samples in the sizing study, ``compute_mc``, ss-cold crossing run
     - open (sizing study, ``compute_mc``)
   * - 8
     - Bitcell pitch and lone DRC conflict
     - Half contacts and half ties inside the pitch fail DRC in a lone cell.
     - high
     - Shared shapes are whole, and area rows are budgeted on the bounding box.
     - ``cell_area`` row, DRC of ``bitcell_sl`` alone
     - partly covered (lone DRC of both bitcells passes, ``cell_area`` is
       8.55 um2 in CI and pending)
   * - 9
     - CI budget does not hold for 16x16 runs
     - Whole-tile transients and fault re-runs overrun CI even at the schematic rate.
     - medium
     - ``pattern`` runs as four segments, and fault entries name their item.
     - Extracted rate on the first tile, CI time recorded in the README
     - open (first tile, CI time record)

Cases from a second review of the architecture
----------------------------------------------

The five cases below were found by reading the architecture and were not
simulated, and each is listed as open in the project's pending list. Their parts
are not built yet, and the rule states what each part must do when built.

.. list-table::
   :header-rows: 1
   :widths: 3 16 33 10 38

   * - #
     - Title
     - Case
     - Status
     - Rule
   * - 1
     - 8x8 tile freezes case 01 too low
     - The detector trip is placed for the RBL load of 16 rows. With eight rows the
       RBLs fall faster during the freeze delay, so case 01 can end too low.
     - not built yet (8x8 tile)
     - The 8x8 tile's RBLs get dummy load matching 16 rows, and its replica RBL
       twice that. ``compute`` runs on the 8x8 tile at every corner.
   * - 2
     - DONE is asynchronous to the controller clock
     - ``DONE`` rises at the replica's event, anywhere in the clock period, so a
       flip-flop that samples it near an edge can go metastable.
     - not built yet (controller)
     - ``done`` passes a two-flip-flop synchroniser, outputs are registered only once the
       synchronised ``done`` is high, and the timeout is lengthened by the added clocks.
   * - 3
     - Margin bench uses one SL pair
     - ``compute`` takes both rows from one SL pair. Rows from two pairs load their
       SLs unequally, and a lone one then falls at a rate the replica does not follow.
     - not built yet (``compute``)
     - ``compute`` adds a cross-pair operation at every corner, with row a holding
       ones in columns 0 to 14 and row b a one only in column 15. The lone one is
       also tried in row a, and the worst margin of all operations is reported.
   * - 4
     - 16x4 tile turns its RWLs off sooner than 16x16
     - Each RWL of the 16x4 tile drives 12 fewer columns and turns off sooner after
       ``DONE``, so ``compute_mc`` sees a case 01 level that the 16x16 tile does not.
     - not built yet (16x4 tile)
     - Each RWL of the 16x4 tile is loaded with dummy read-stack gates and wire equal to
       the 12 missing columns. Its nominal case 01 level is checked against the 16x16's.
   * - 5
     - No bench checks the plain twin
     - Only ``energy`` holds ``array_plain_16x16``, so a plain-twin error goes unseen.
     - not built yet (plain-twin benches)
     - The ``compute`` deck runs on ``array_plain_16x16`` at every corner and
       ``pattern`` at tt, with the same limits for errors, delay and margin.
