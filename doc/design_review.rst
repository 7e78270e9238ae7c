Design review
=============

The compute array evaluates NOR, NAND, OR and AND of two stored rows on one RBL.
Each row pair sources its read stacks onto its own SL, held at VDD while the pair
is idle, and a replica column ends each read by turning the RWLs off. The design
is described in *Split-SL 8T compute array on IHP SG13G2*.

This page tracks each finding of the design review of the architecture and of
its later reviews, the review of the tile and controller plan (findings 10 to
14), the review of the tapless bitcell (findings 15 to 19), the review of the
bench plan (findings 20 to 24), the runs at the corners ss_cold_1v2 and
ff_hot_1v32 (finding 25) and the idle state after a read (finding 26),
against the part that covers it. Finding n is Section n of that review.
Every figure in a failing case comes from the reviews' schematic runs on
cornerMOSlv. Every figure in a status comes from the project's own run that
the status names.

Findings
--------

Findings 8, 13 and 15 to 19 are covered by the tapless bitcells, the edge dummy,
the tap piece and the 4x3 blocks. Their figures come from ``signoff run
signoff/compute_array.toml`` as ``make test`` ran it on commit faa0041, where
``bitcell_sl`` with 0.8 um read devices measured 7.955 um2 against the 8.0 um2
row, and from the unit tests that ``make test`` runs first. The last edge of
finding 16, two data rows that meet on their bitline edge, is covered by the
16x16 tiles on commit 81d6e53. Findings 1, 3, 6, 7, 10, 11 and 12 are answered by the sizing study
(*Bitcell and read path sizing*), whose runs each status names, and stay open
for the benches and fault entries that will sign them off. Finding 14 is
covered by *Tile budget*, and finding 9 is measured there. Every other finding
is open, and its status names the part that will cover it.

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
     - study done, ``compute`` covered, ``compute_mc`` open (the sizing
       study's replica-timed scheme, ``sizing/read_scheme.tcl`` in the run
       of ``make sizing`` that commit f0037cd records, freezes cases 01 and
       11 on their sides of both trips at all nine corners. On the extracted
       ``array_sl_16x16``, ``compute`` keeps at least 102.10 mV at
       ss_cold_1v2 and
       ``compute_cross`` 93.40 mV at ss_cold_1v2 in the ``signoff run`` of ``make test`` on a
       clean clone of commit 9eb19c4. ``compute_mc`` is not built yet)
   * - 2
     - SL driver inverts the tile's polarity
     - A controller with the wrong SL polarity grounds every SL in idle and times out.
     - high
     - The port is ``SL_SEL`` (high pulls SL to ground) in the controller and ``idle``.
     - Controller testbench checks ``SL_SEL`` in idle, ``idle`` bench,
       ``tests/sl_driver.test`` for the cell
     - cell and controller covered, bench open (``tests/sl_driver.test`` holds
       ``netlist/sl_driver.spice`` at tt to SL below 10% of VDD with ``SL_SEL``
       at VDD and above 90% with ``SL_SEL`` at 0 V. A copy of the netlist with
       the polarity inverted failed it in one run outside the tests. The
       controller testbench ``rtl/row_controller_tb.v`` checks ``SL_SEL`` low
       in idle and after reset, and ``tests/rtl_tb.test`` fails it on a copy
       of the controller with the idle level inverted. The ``idle`` bench is
       not built yet)
   * - 3
     - Idle VGS is negative or over the limit
     - MN6's gate leakage pulls the read node down in idle, by 85, 153 and 212 mV
       at tt, ff_cold and sf_cold in the design review's schematic runs.
     - high
     - ``vgs_mv`` is taken against the lower of SL and the read node.
     - ``idle`` bench, read-node sag in the sizing study
     - study done, bench open (``sizing/idle.tcl``, in the run of ``make
       sizing`` that commit f0037cd records, finds today's cell at up to
       198.68 mV at ss_cold_1v2 with RWL low, and four remedies. Every RWL
       held at VDD in idle meets 50 mV in DC at every corner, worst 11.57 mV
       at ss_hot, and is chosen. The ``idle`` bench is not
       built yet)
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
     - covered for the RBL (the ``rbl_open`` patch cuts the RBL of data column
       9, and the tile labels every RBL, the outputs of every sense pair's two
       inverters, and Q, QB and the read node of every data cell. In the
       ``signoff run`` of ``make test`` on a clean clone of commit f0037cd both ``rbl_open`` entries fail as planted: ``lvs`` of
       ``array_sl_16x16`` reports the cut net, and ``compute`` runs on the
       patched tile and prints 4 errors at every corner. The SL short is
       not planted yet)
   * - 6
     - Shrunk MN5 cannot fail the delay row
     - The stack carried 32, 61 and 101 uA at ss_hot, tt and ff_cold in the design
       review's schematic runs, and a narrow MN5 cannot slow it past the row.
     - high
     - The replica has its own procedure, and an uncaught delay entry is a listed miss.
     - Shrunk case in the sizing study, two fault entries
     - covered (``sizing/mn5_min.tcl`` in the run of ``make sizing`` that
       commit f0037cd records finds the latest output at 2.715 ns at ss_hot with MN5 at 0.15 um in the data cells and
       the replica as drawn. The one fault entry ``mn5_min_width`` fails
       ``output_delay`` at every corner in the ``signoff run`` of ``make test`` on a clean clone of commit f0037cd, from 2.29 to
       2.40 ns, because outputs that are never correct take the window's end)
   * - 7
     - The 40-sample margin has no slack
     - With a device sigma(Vt) of 19.7 mV, the worst of 40 samples at tt was 78 mV
       with ideal sampling in the design review's schematic runs.
     - high
     - Read devices and sense inverters are above minimum, with wider sense skew.
     - 40 samples in the sizing study, ``compute_mc``, ss-cold crossing run
     - study done with a miss, bench open (the worst of 40 samples at tt is
       118 mV in the run of ``make sizing`` that commit f0037cd records, and
       of 400 samples 97 mV on commit 3142d78, before the present detector.
       The ss cold crossing at 1.08 V is 68.67 mV in ``compute`` on the
       tile (``make crossings`` on commit d0ec4f8), missed and listed as a
       ``miss:`` row; of three trials in ``sizing/crossing_trials.tcl`` the
       best reaches 80.1 mV only with the SL at ground. ``compute_mc`` is
       not built yet. The tile misses the row over mismatch samples at
       ss_cold_1v2.)
   * - 8
     - Bitcell pitch and lone DRC conflict
     - Half contacts and half ties inside the pitch fail DRC in a lone cell.
     - high
     - Shared shapes are whole, and area rows are budgeted on the bounding box.
     - ``cell_area`` row, DRC of each bitcell between edge dummies
     - covered (``drc`` of both bitcells between edge dummies passes, and
       ``cell_area`` is 7.955 um2 within 8.0 um2 in the ``signoff run`` of
       ``make test``)
   * - 9
     - CI budget does not hold for 16x16 runs
     - Whole-tile transients and fault re-runs overrun CI even at the schematic rate.
     - medium
     - ``pattern`` runs as four segments, and fault entries name their item.
     - Extracted rate on the first tile, CI time recorded in the README
     - rate measured, plan open (*Tile budget* gives 209.17 s per simulated
       ns for the extracted ``array_sl_16x16`` with wire resistance at a step
       of 10 ps, and 13.35 s/ns with capacitance only, from
       ``benches/rate.tcl`` on commit 81d6e53, so the planned runs need about
       2300 CPU minutes with resistance and do not fit CI, and the benches
       must run on a lighter extraction)
   * - 10
     - The replica loop cannot freeze case 01 at the drawn read current
     - Case 01 falls to 0.6 V in 61 ps at tt, faster than the 110 ps loop that
       turns the RWLs off.
     - high
     - Each RBL carries a load capacitor and the replica RBL its share.
     - Sizing study table of loop delay and overshoot, ``compute`` and
       ``compute_mc`` margin
     - study done, benches open (a 3.5/3.0 um nmos gate capacitor on each data
       RBL slows case 01's fall to 760 ps at tt against a loop of 339 ps, in
       the run of ``make sizing`` that commit f0037cd records
       (``sizing/stack.tcl`` and ``sizing/read_scheme.tcl``). ``compute`` holds the margin on the extracted tile at every
       corner in the ``signoff run`` of ``make test`` on a clean clone of commit f0037cd, and ``compute_mc`` is not built yet)
   * - 11
     - A never-correct output voids the compute run
     - An output that is never correct left ``delay_ns`` without a value, so the
       run was voided and its faults caught nothing.
     - high
     - The transient runs to a fixed end, and the reducer takes a never-correct token.
     - Reducer tests, ``mn5_min_width`` and ``rbl_open`` fault entries
     - covered (the compute benches run to a fixed end 2.5 ns after the
       evaluate edge, ``tests/compute.test`` gives a never-correct output the
       window's end and counts it as an error, and the ``mn5_min_width`` and
       ``rbl_open`` entries fail by their printed figures in the ``signoff run`` of ``make test`` on a clean clone of commit f0037cd)
   * - 12
     - The replica sees a different SL drop from the data columns
     - A 9 ohm strap lifts the far end of the SL by about 25 mV at ff_cold.
     - high
     - Strap and driver placement hold the SL difference within 10 mV.
     - SL study, both-end SL probes in ``compute``
     - study done, tile and bench open (``sizing/source_line.tcl``, in the
       run of ``make sizing`` that commit f0037cd records, puts an SL driver at each end of every pair and stacks Metal5
       on the Metal4 strap, which holds the difference to 4.8 mV in the worst
       pattern at ff_cold. On the extracted ``array_sl_16x16`` of commit
       81d6e53, ``sizing/tile_sl.tcl`` finds 9.76 mV at most at ff_cold in
       the worst pattern, after three recorded attempts in *Tile budget*.
       ``compute`` probes the SL at MN5 of every cell of the selected rows,
       both ends of each strap among them, and finds 15.80 mV at most at
       ff_hot_1v32 in the ``signoff run`` of ``make test`` on a clean clone of commit f0037cd. On the extraction with capacitance only
       the strap has no resistance, so the two ends read the same, and
       the runs on the full resistance extraction are not made yet)
   * - 13
     - Area levers work against the margin
     - Narrower read devices would buy area at the price of sigma(Vt).
     - medium
     - Read widths are no area lever, and the area row is held in CI once met.
     - Cell-area record, area row held in CI
     - covered (the bitcell area record gives 7.955 um2 with the drawn 0.8 um
       read devices from ``make test`` on commit faa0041 and 7.511 um2 with 0.5 um
       ones from ``make area-read500``, and ``cell_area`` has left the pending
       list, so a later miss fails CI)
   * - 14
     - The CI budget leaves out runs added since the first review
     - The runs added since the first budget bring it to about 100 CPU minutes.
     - medium
     - The first tile measures the extracted rate, and the budget is redone.
     - Extracted rate on the first tile, budget redone before the benches
     - covered (*Tile budget* redoes the plan with every planned run at the
       rates measured on the first tiles by ``benches/rate.tcl`` on commit
       81d6e53, and names what must change before the benches)
   * - 15
     - The tap piece fits the check but not the tile
     - A piece with ties only cuts the bitlines and rails, and an unmirrored piece
       puts its NWell under the neighbour's n+ contacts.
     - high
     - The piece carries the bitlines and rails through on Metal2 and is mirrored
       with its column.
     - 4x3 blocks through ``tap_row``
     - covered (``lvs`` of ``bitcell_sl_4x3`` and ``bitcell_plain_4x3`` passes,
       and their upper rows reach the bitline ports only through the piece,
       unit test ``frame-mirrored-column``)
   * - 16
     - A 2x2 block proves only two of the four cell edges
     - The bitline edge and one column edge would first meet in the 16x16 tile.
     - high
     - Four rows by three columns, with edge dummies at both ends.
     - ``drc``, ``lvs`` and ``pex`` of both 4x3 blocks
     - covered (``drc``, ``lvs`` and ``pex`` of both 4x3 blocks pass, and
       those of ``array_sl_16x16`` and ``array_plain_16x16``, whose row pairs
       meet on their bitline edges, pass in ``signoff run
       signoff/compute_array.toml`` on commit 81d6e53)
   * - 17
     - A LEF sized from Magic's box drops the taps
     - Without ``FIXED_BBOX`` the LEF includes the overhang, and the taps are
       silently left out.
     - high
     - ``FIXED_BBOX`` at the pitch, tests of the LEF size and the dummy's height.
     - LEF size tests, ``placed.gds`` read before any failure of the scheme
     - covered (unit tests ``lef-pitch-500``, ``lef-pitch-800`` and
       ``lef-dummy-height``, the ``lef`` check, and the ``placed.gds`` of the drc
       folder read, which shows a dummy on each side of every row cell)
   * - 18
     - The area ratio reads 1.00 whatever is drawn
     - A row cell's area figure is its LEF outline, which both twins share.
     - high
     - A printed row measures the plain box, and the ratio divides the two boxes.
     - ``plain_cell_area`` row, test of equal boxes
     - covered (``plain_cell_area`` is 7.955 um2 and ``area_ratio`` 1.00 in the
       ``signoff run`` of ``make test``, unit test ``box-common``)
   * - 19
     - Three attempts can be reached with no new compaction
     - Two steps of the first drawing and one failed try would make three.
     - medium
     - Only attempts under the cell-area work count, the butted tie among them.
     - Cell-area record
     - covered (the bitcell area record counts only its two attempts, the butted tie
       of the tied cell and the tapless cell, and gives the first drawing's steps
       as history)
   * - 20
     - The idle bench and the plan's phase table disagree
     - A controller built to a table with every RWL low in idle leaves the read
       node sagging 68 mV at tt and 191 mV at sf_cold, over the 50 mV row, while
       a bench holding every ``RWL_IN`` high passes.
     - high
     - The phase table is the built controller's (``RWL_IN`` high in idle in the
       split-SL variant, low in the twin), and a test compares the levels that
       the benches apply with the controller's Icarus trace.
     - ``tests/compute_levels.test``, ``idle`` bench
     - compute benches covered, ``idle`` open (``tests/compute_levels.test``
       runs the controller's trace testbench in Icarus for the ``compute`` and
       ``compute_cross`` operations and finds the levels of ``PRE_N``,
       ``SL_SEL`` and ``RWL_IN`` in idle, SL low and evaluate equal to those
       of both benches, and it reports a flipped ``RWL_IN`` bit in a fixture
       trace and a wrong pair. The ``idle`` bench is not built yet)
   * - 21
     - A sample on the next edge races ``DONE``
     - At tt the RWLs turn off about 1.0 ns after they rise, within about 0.1 ns
       of the next clock edge, so a sample there takes case 11's AND before it
       settles.
     - medium
     - ``DONE`` passes two flip-flops, and the sample comes on the third edge
       after it at the earliest.
     - Controller testbench, ``pattern`` bench
     - controller covered, bench open (the testbench moves ``done`` from 400
       ps down to 2 ps before an edge, and ``tests/rtl_tb.test`` fails it on
       a copy with one flip-flop removed, as in the second review's case 2.
       The ``pattern`` bench is not built yet)
   * - 22
     - The SL short deletes the node that ``idle`` probes
     - The planted short joins a pair's SL to VSS, the extraction keeps the name
       VSS, and a bench that reads the SL by name finds no node and is voided.
     - high
     - The bench finds MN5 of each probed cell by its gate on Q and its drain on
       the read node, and reads its other terminal whatever it is called.
     - ``idle`` bench test on a netlist with SL joined to VSS, ``sl_short``
       entries
     - open (the ``idle`` bench and the ``sl_short`` entries are not built
       yet. The compute benches probe the SL at the SL terminal of each MN5
       found by its connections, but they find it on a piece of the pair's
       SL net, so they are no cover for this finding)
   * - 23
     - A netlist checked against the schematic cannot serve the fault copies
     - A reduced netlist that ``signoff`` refuses in the ``rbl_open`` and
       ``sl_short`` copies, or a stale one, lets the function entries catch
       nothing.
     - medium
     - The benches run on capacitance only under bars tightened by the
       differences that ``make compute-rc`` measures, or on a reduced netlist
       that the same make rule writes in every fault copy.
     - Fault entries run on patched copies, bench-netlist comparison in *Tile
       budget*, ``make compute-rc``
     - capacitance only chosen, comparison open (``array_sl_16x16`` is listed
       with ``parasitics = "c"``, so ``signoff`` extracts the same kind of
       netlist in every fault copy, and the ``mn5_min_width`` and
       ``rbl_open_errors`` entries fail by their figures in the
       ``signoff run`` of ``make test`` on a clean clone of commit f0037cd. ``make compute-rc`` and the tightened rows are not
       built yet)
   * - 24
     - The CI budget is over 120 CPU minutes
     - Two ``mn5_min_width`` entries and a second read in the ``compute``
       transient brought the recount to 514 R ns, about 139 CPU minutes.
     - high
     - One ``mn5_min_width`` entry, ``compute_cross`` as a bench of its own
       started from the precharged state, and CI timed on 8 and on two cores.
     - CI times in *Tile budget*
     - covered (one ``mn5_min_width`` entry, and ``compute_cross`` is a bench
       of its own that no fault entry re-runs. The clean-clone ``.ci/run`` of
       commit f0037cd took 1453 s of wall time and 80.9 CPU minutes on 8
       cores, and that of commit f057f78 2484 s and 76.1 CPU minutes under
       ``taskset -c 0,1``. On a slower machine the same benches took 2707 s
       and 148.7 CPU minutes (commit aa6cff0); with the stored data held by
       bench switches in place of ``.ic``, a faster fill and the tests beside
       ``signoff``, 1451 s and 91.1 CPU minutes on 8 cores (commit 9eb19c4),
       not yet timed on two cores there, *Tile budget*, section CI time. The
       benches still to come will add to it)
   * - 25
     - Levels miss new corners
     - Case 01 at ss_cold_1v2 and case 11 at ff_hot_1v32 froze within 80 mV of the low trip.
     - high
     - Nfet-heavy detector, pfet replica loads, DONE outside the loop.
     - ``compute``, ``compute_cross``
     - covered (93.40 mV, CI of 9eb19c4)
   * - 26
     - Idle stress after a read
     - After a read the read node recovers by subthreshold current alone, slowly at -40 C with slow nfets.
     - high
     - Idle bench reads cells after a read too.
     - ``idle`` bench
     - open (bench not written)

Cases from a second review of the architecture
----------------------------------------------

The five cases below were found by reading the architecture and were not
simulated, and each is listed as open in the project's pending list. The rule
states what each part must do, and the status what is built.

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
     - tiles built, bench open (both 8x8 tiles carry 8 dummy rows, and
       ``sizing/tile_caps.tcl`` on commit 332ebb4 finds their RBLs and
       replica RBLs within 0.2% of the 16x16 tiles', *Tile loads*.
       ``compute`` on the 8x8 tiles is not built yet)
     - The 8x8 tile's RBLs get dummy load matching 16 rows, and its replica RBL
       that of the 16x16 tile's. ``compute`` runs on the 8x8 tile at every corner.
   * - 2
     - DONE is asynchronous to the controller clock
     - ``DONE`` rises at the replica's event, anywhere in the clock period, so a
       flip-flop that samples it near an edge can go metastable.
     - covered (``rtl/row_controller.v`` passes ``done`` through two flip-flops
       and waits six clocks before its timeout. ``rtl/row_controller_tb.v``
       moves ``done`` from 400 ps down to 2 ps before a clock edge and 1 ps
       after it, and checks the edge of the sample and the timeout, and
       ``tests/rtl_tb.test`` fails it on copies with one flip-flop removed and
       with the timeout not lengthened)
     - ``done`` passes a two-flip-flop synchroniser, outputs are registered only once the
       synchronised ``done`` is high, and the timeout is lengthened by the added clocks.
   * - 3
     - Margin bench uses one SL pair
     - ``compute`` takes both rows from one SL pair. Rows from two pairs load their
       SLs unequally, and a lone one then falls at a rate the replica does not follow.
     - cross-pair operation covered, lone one in row a open (``compute_cross``
       reads rows 13 and 14 with ones in columns 0 to 14 of row 13 and in
       column 15 of row 14, worst margin 93.40 mV at ss_cold_1v2 in the
       ``signoff run`` of ``make test`` on a clean clone of commit 9eb19c4. The lone one in row a is not run yet)
     - ``compute`` adds a cross-pair operation at every corner, with row a holding
       ones in columns 0 to 14 and row b a one only in column 15. The lone one is
       also tried in row a, and the worst margin of all operations is reported.
   * - 4
     - 16x4 tile turns its RWLs off sooner than 16x16
     - Each RWL of the 16x4 tile drives 12 fewer columns and turns off sooner after
       ``DONE``, so ``compute_mc`` sees a case 01 level that the 16x16 tile does not.
     - tile built, bench open (``array_sl_16x4`` carries 12 load columns, and
       ``sizing/tile_caps.tcl`` on commit 332ebb4 finds its worst RWL 4.87%
       under the 16x16 tile's mean, *Tile loads*. The case 01 level is checked
       by ``compute_mc``, which is not built yet)
     - Each RWL of the 16x4 tile is loaded with dummy read-stack gates and wire equal to
       the 12 missing columns. Its nominal case 01 level is checked against the 16x16's.
   * - 5
     - No bench checks the plain twin
     - Only ``energy`` holds ``array_plain_16x16``, so a plain-twin error goes unseen.
     - not built yet (plain-twin benches)
     - The ``compute`` deck runs on ``array_plain_16x16`` at every corner and
       ``pattern`` at tt, with the same limits for errors, delay and margin.
