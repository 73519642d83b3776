Logic flow
==========

The logic (``ms_top``) goes through the stock OpenROAD-flow-scripts (ORFS) flow
for ASAP7 by one script, ``flow/run.sh``. It runs the flow from Yosys to ORFS's
final report, which writes the routed and filled database and its extracted
parasitics, with our design settings (``flow/config.mk``) and constraints
(``flow/constraints.sdc``). It then times the routed design once at each Liberty
corner (``flow/timing.tcl``) and draws it (``flow/image.tcl``). No GDS is
written, because nothing reads it. The ``flow`` bench (``bench/flow.py``) runs
the script in its own folder, reads its figures from the reports and prints the
CPU time of the script and every process under it (``cpu_seconds``). Run it with
``signoff sim signoff/slice.toml flow``, or run ``flow/run.sh`` by hand with a
work folder (``build/flow/run`` by default). ``FLOW_THREADS`` sets OpenROAD's
threads, one unless given.

Yosys reads the RTL with its built-in ``read_slang`` and maps it at the WC
Liberty corner (``CORNER = WC``). Placement, clock trees and routing repair
timing at both corners at once (``CORNERS = slow fast``, with the kit's WC and
BC Liberty lists) with a hold margin of 5 ps. The logic is mapped to SLVT cells
alone. With RVT cells the 2 GHz paths of ``ms_rx`` still missed by 128 ps at
WC after the clock tree repair (in a trial run with 10 ps of setup uncertainty),
and the flow could not close them.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Flow corner
     - Liberty
     - Supply, temperature
     - Used for
   * - slow
     - ASAP7 SLVT SS (``WC_NLDM_LIB_FILES``)
     - 0.63 V, 100 C
     - synthesis, repair, setup and hold figures
   * - fast
     - ASAP7 SLVT FF (``BC_NLDM_LIB_FILES``)
     - 0.77 V, 0 C
     - repair, setup and hold figures

These are the kit's Liberty corners, and they are wider than the slice's own
SPICE corners (0.665 V at ss, 0.735 V at ff). A derate of 5% is applied to every
cell and net delay, early and late, at both corners. After routing each corner
is timed in an OpenSTA session of its own, with only its own Liberty list and
the extracted parasitics (``6_final.spef``). We keep the corners apart because
OpenSTA warns that the FF list has XOR and half-adder arcs that the SS list
lacks.

Clocks and ports
----------------

The SDC is in ps and fF.

.. list-table::
   :header-rows: 1

   * - Clock or port
     - Constraint
   * - ``clk``
     - 2000 ps, 5 ps uncertainty
   * - ``clk_tx``
     - 500 ps (2 GHz from CK0), 5 ps uncertainty
   * - ``clk_rx``
     - 500 ps (gated strobe divided by two), 5 ps uncertainty
   * - crossings between ``clk``, ``clk_tx`` and ``clk_rx``
     - data path at most 500 ps with clock latency left out, no hold or removal check
   * - ``tx_data``, ``tx_enable``, ``dqs_data``, ``dqs_enable``
     - change 105 to 230 ps after CK0 (virtual clock ``ck0``, no uncertainty)
   * - ``rx_nibble``
     - arrives 16 to 155 ps after the rising edge of ``clk_rx``, taken on the falling edge
   * - ``rd_gate``
     - changes 0 to 400 ps after ``clk_tx``
   * - host inputs and code outputs
     - 400 ps of the ``clk`` period outside the block
   * - ``rst_n``
     - not timed (it only clears the two reset synchronisers)
   * - ``slicer_rise``, ``slicer_fall``, ``zq_compare``, ``detector``
     - not timed (two-flop synchronisers)

The serialiser window is the one that the lane's write deck drives: its bursts
alternate between launch delays of 105 and 230 ps after CK0, so the flow proves
that the routed logic stays inside what the deck simulates. We take the edge at
the ``clk_tx`` pin as CK0 at the serialisers, so the window is checked with the
derate and no clock uncertainty. The ``rx_nibble`` window assumes that
``clk_rx`` is the rising demux's ``clkdiv``. Its pairs follow it by a flop's
clock-to-q (16.7 ps at ff, 29.9 ps at ss in the flop characterisation), and the
falling demux's pairs come one UI later. The FIFO takes the nibble on the
falling edge, so its setup is checked 250 ps after the rising edge and its hold
against the next rising edge.

The crossings and the reset follow the logic's plan (``doc/logic.rst``). Every
crossing is a toggle through a two-flop synchroniser, and the far side uses the
data one period after the second flop changes, so the 500 ps bound on every
path between the clocks leaves the data at least one ``clk_tx`` period to spare.
The same bound covers ``rd_gate`` at the clear pins of the FIFO's write side.
They must be released before the first falling edge of ``clk_rx``, which comes
at least 375 ps of gate lead, 250 ps of strobe path and 250 ps of ``clk_rx``
high time after the gate opens. The reset trees behind the synchronisers of
``clk`` and ``clk_tx`` are timed as recovery and removal checks in their own
clocks (OpenSTA's default), and their slacks are part of the figures below.

Results
-------

The first table and the cell counts are from one run of ``signoff sim
signoff/slice.toml flow`` on commit 9ba477b, where ``ms_top`` holds the read
slave code in cal mode, with the flow on four threads, timed from the routed
layout with its extracted parasitics. In the second table, the rows that this
run's timing reports list are from it. The other rows are from an earlier
layout (run E's flow), timed again with the same Liberty lists and constraints
in an OpenSTA session of their own, and were not timed on the present layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack (ps)
     - 13.2
     - 87.1
   * - worst hold slack (ps)
     - 22.9
     - 4.2
   * - serialiser inputs, latest change at slow and earliest at fast, after CK0 (ps)
     - 216.8
     - 109.2
   * - derate measured on the worst path, late and early
     - 5.00%, 5.00%
     - 5.00%, 5.00%

Detailed routing ended with 0 violations. The design holds 667 flip-flops and
4,932 other cells, tap and tie cells included, in a design area of 683 um2 at
50% utilisation. The worst setup path at the slow corner (``tx_enable``) and the
worst hold path at the fast corner (``dqs_enable``) are serialiser inputs. The
flow has to fit them into a 125 ps window while the slow corner's cell delays
are 1.7 to 2 times the fast corner's, and the earliest change at fast is 4.2 ps
inside it (0.3 ps in run E's layout, 7.3 ps in the one before this). The worst
setup path at the fast corner is ``rx_nibble`` into the FIFO, and the worst hold
path at the slow corner is a shift of the read history in ``clk_tx``.

.. list-table::
   :header-rows: 1

   * - Path (slack in ps)
     - slow
     - fast
     - Layout
   * - ``rx_nibble`` to the FIFO on the falling edge of ``clk_rx``, setup
     - 83.1
     - 87.1
     - 9ba477b
   * - ``clk_tx`` reset tree, recovery and removal
     - 245.8, 38.4
     - 340.1, 16.2
     - 9ba477b
   * - ``rx_nibble`` to the FIFO, hold
     - 219.4
     - 235.7
     - run E
   * - FIFO entries to the word in ``clk_tx``, against the 500 ps bound
     - 402.3
     - 448.1
     - run E
   * - ``rd_gate`` to the write side's clear pins, recovery against the 500 ps bound
     - 396.8
     - 443.1
     - run E

The register path that ``flow/timing.tcl`` picks for the derate is a branch of
the ``clk_tx`` reset tree, which is timed as a recovery check. In the run above
it measured 5.00% late and 5.00% early at both corners.

The derate is not read back from the SDC. ``flow/timing.tcl`` times the worst
register path of each kind again with the derate removed, and the bench takes
the ratio of the two arrivals, so a derate that never reached the timer reads
as 0%.

.. image:: plots/logic_layout.png
   :alt: routed ms_top, signal routing and pins

The picture is the routed layout as ``flow/image.tcl`` draws it in OpenROAD,
signal routing and pins without cells or the power grid. It is from the run of
the first table.

Run time
--------

Detailed routing takes about four fifths of the flow's CPU time, and the
router's pin access runs once more inside global routing. The router needs four
passes to reach no violations (1,018, 76, 42, then 0). On one thread the first
three took about 680, 790 and 350 CPU-s and the last 65, so the cost lies in
reaching a clean route at all, and an iteration limit would not cut it. The
settings in ``flow/config.mk`` skip the ORFS metrics reports that every stage
writes and the IR-drop analysis of the final report, and ``flow/run.sh`` stops
before the GDS merge. None of these is read by a row.

The table is from one side-by-side run on this machine, with the bench on one
thread for the settings before (commit e6000ea) and after (8e429a9), both
started together while other benches loaded the machine to about 10 runnable
processes on its eight cores. Every database up to the routed one
(``5_route.odb``) and both timing reports came out byte for byte the same, and
both runs printed run J's figures (setup 16.2 and 88.1 ps, hold 22.5 and 1.5 ps
at slow and fast, 0 route violations, a 5.00% derate).

.. list-table::
   :header-rows: 1

   * - Step (CPU-s)
     - before
     - after
   * - synthesis
     - 34
     - 33
   * - floorplan
     - 47
     - 39
   * - placement
     - 109
     - 76
   * - clock tree
     - 32
     - 25
   * - global route (pin access 203 and 175)
     - 255
     - 207
   * - detailed route (pin access 208 and 208)
     - 2,126
     - 2,075
   * - fill
     - 17
     - 19
   * - GDS merge
     - 5
     -
   * - final report
     - 47
     - 22
   * - the bench in all (``cpu_seconds``)
     - 2,732
     - 2,549
   * - wall time
     - 2,774 s
     - 2,590 s

Both routers do the same work before and after, so the 50 CPU-s between the
two detailed routes and the 28 CPU-s between the two pin accesses are the
machine's load, not the settings. Without them the new settings save about
105 CPU-s a run, mostly in the metrics reports. Timing at both corners and the
picture take about 20 CPU-s together.

The router's CPU time hardly depends on the threads it is given. Its first pass
took 679 CPU-s on one thread in the run above, 749 CPU-s on two threads in a run
of the flow just before it, and 708 CPU-s on four threads inside a whole
sign-off run, while its wall time fell from 11.3 to 7.0 and 3.3 minutes. The
flow's steps took 1,920 s of wall time on two threads. Neither a lower placement
density (0.40 at 30% utilisation) nor one threshold flavour in place of two
shortened the first routing pass in earlier trials. The bench's ``minutes`` is
set to 110.

What is not done
----------------

* The flow's ``make lvs`` fails as installed, so no LVS of the layout is run.
* No KLayout DRC of the GDS is run. The routed-layout figure is the detailed
  router's own violation count.
* No IR-drop or power figure is judged.
* The gate lead of at least 375 ps that the release of the ``clk_rx`` flops
  relies on is the gate search's result on the logic testbench, not a figure
  that the flow can check.
* Timing is at the kit's Liberty corners only, not at the slice's SPICE
  corners, and the serialiser window is not simulated with the routed logic's
  delays in the lane.

Fault
-----

``tests/faults/layout_swapped_derate.patch`` swaps the early and late derate
factors in the SDC, a slip that makes every slack look better. It was applied to
a copy of the project and run with ``signoff sim signoff/slice.toml flow``. The
flow ran to the end (1,623 s) with no route violation and every slack positive
(setup 50.1 and 119.9 ps, hold 12.9 and 7.1 ps at slow and fast), and the bench
printed a ``derate_pct`` of -5, so ``flow_derate`` failed and no other row did.
On this revision the patch was applied to a copy and the bench run there by hand
on four threads (``bench/flow.py --threads 4``, 861 s). It again ended with no
route violation and every slack positive (setup 54.7 and 94.7 ps, hold 33.9 and
2.6 ps) and printed a ``derate_pct`` of -5. With the settings of the run-time
section (commit cfafb16) the bench on the patched copy, on two threads, ended
with no route violation and every slack positive (setup 51.8 and 94.9 ps, hold
35.8 and 4.4 ps) and printed a ``derate_pct`` of -5.00 in 1,696 s and 2,764
CPU-s.
