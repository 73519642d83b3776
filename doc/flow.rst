Logic flow
==========

The logic (``ms_top``) goes through the stock OpenROAD-flow-scripts (ORFS) flow
for ASAP7 by one script, ``flow/run.sh``. It runs the flow from Yosys to ORFS's
final report, which writes the routed and filled database and its extracted
parasitics, with our design settings (``flow/config.mk``) and constraints
(``flow/constraints.sdc``). It then times the routed design once at each Liberty
corner (``flow/timing.tcl``) and draws it (``flow/image.tcl``). No GDS is
written, because nothing reads it. The ``flow`` bench (``bench/flow.py``) runs
the script in its own folder in two steps, ``synth`` and ``layout``. Between
them it reads the derate in force after synthesis (below) and stops before the
floorplan when the early or the late derate is under 5%. It reads its other
figures from the reports and prints the CPU time of the script and every
process under it (``cpu_seconds``). Run it with ``signoff sim
signoff/slice.toml flow``, or run ``flow/run.sh`` by hand with a work folder
(``build/flow/run`` by default) and a step. Without a step the script runs both
and nothing stops it between them. ``FLOW_THREADS`` sets OpenROAD's threads,
one unless given.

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

The first table and the cell counts are from run X, one run of ``signoff sim
signoff/slice.toml flow`` on commit 76fde48 with the flow on four threads,
timed from the routed layout with its extracted parasitics. In the second
table, the rows that this run's timing reports list are from it. The other rows
are from an earlier layout (run E's flow), timed again with the same Liberty
lists and constraints in an OpenSTA session of their own, and were not timed on
the present layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack (ps)
     - 13.4
     - 87.9
   * - worst hold slack (ps)
     - 23.8
     - 3.3
   * - serialiser inputs, latest change at slow and earliest at fast, after CK0 (ps)
     - 216.6
     - 108.3
   * - derate measured on a register path, late and early
     - 5.00%, 5.00%
     - 5.00%, 5.00%

Detailed routing ended with 0 violations. The design holds 667 flip-flops and
5,008 other cells, tap and tie cells included, in a design area of 690 um2 at
45% utilisation on a die of 43.5 um square. The worst setup path at the slow
corner (``dqs_data[1]``) and the worst hold path at the fast corner
(``tx_data[2]``) are serialiser inputs. The flow has to fit them into a 125 ps
window while the slow corner's cell delays are 1.7 to 2 times the fast
corner's, and the earliest change at fast is 3.3 ps inside it (1.5 ps in run
N's layout, 0.3 ps in run E's). The worst setup path at the fast corner is
``rx_nibble`` into the FIFO, and the worst hold path at the slow corner is a
shift of the read history in ``clk_tx``.

.. list-table::
   :header-rows: 1

   * - Path (slack in ps)
     - slow
     - fast
     - Layout
   * - ``rx_nibble`` to the FIFO on the falling edge of ``clk_rx``, setup
     - 84.4
     - 87.9
     - run X
   * - ``clk_tx`` reset tree, recovery
     - 261.8
     - 350.1
     - run X
   * - ``clk`` reset tree, removal
     - 45.1
     - 24.9
     - run X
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

The bench prints ``derate_pct`` twice, and the row takes the smaller. The first
is read right after synthesis. ``flow/derate.tcl`` loads the synthesised
netlist (``1_synth.odb``) and the constraints that the flow carries on from
synthesis (``1_synth.sdc``) in OpenROAD, and writes them back with OpenSTA's
``write_sdc``. The bench takes the smallest early and the smallest late factor
on cell and net delays from its ``set_timing_derate`` lines. ``write_sdc``
never writes a factor of 1, so a delay that no line names counts as 0%. Cell
check derates do not count, and a factor set on some cells or nets counts like
a global one. A file that is not ``write_sdc``'s, or a line it cannot read,
stops the bench with an error.

The second is measured on the routed layout. ``flow/timing.tcl`` times the
worst register path of each kind again with the derate removed, and the bench
takes the ratio of the two arrivals, so a derate that never reached the timer
reads as 0%. It takes the late derate on the worst recovery path of the
``clk_tx`` reset tree and the early derate on the worst removal path of the
``clk`` reset tree. In run X both measured 5.00% at both corners.

Run FA ran the bench of this revision on the clean tree, ``signoff sim
signoff/slice.toml flow --corner tt`` on commit c529b1c with the bench's four
threads held to two cores. The reading after synthesis gave 5.00% early and
late, so the flow went on to the end. It printed run V's figures (setup 13.4
and 87.9 ps, hold 23.8 and 3.3 ps, 0 route violations) and a ``derate_pct`` of
5.00 twice, and met every row. The route took the same six passes as run X's
padded copy (1,090, 88, 32, 1, 1 and 0 violations left). The bench took 710 s
and 1,129 CPU-s, 959 of them in detailed routing, about half of run X's CPU for
the same passes. The runs were not made side by side, so the difference says
nothing about this change.

.. image:: plots/logic_layout.png
   :alt: routed ms_top, signal routing and pins

The picture is the routed layout as ``flow/image.tcl`` draws it in OpenROAD,
signal routing and pins without cells or the power grid. It is from run X.

Run time
--------

Detailed routing takes about four fifths of the flow's CPU time. The router
stops early only when a pass leaves no violation, and its first two passes take
540 to 680 CPU-s each on one thread. In every run of ``ms_top`` we have, the
first pass left about a thousand violations, nearly all on M2 and M3 where the
cells' pins are reached. In run N it left 1,018. On M2 there were 348
end-of-line keep-out, 48 end-of-line, 95 short and 22 spacing violations and
212 areas to recheck, on M3 95 rechecks, 56 spacing violations and 11 shorts,
and on M1 71 spacing violations and 12 shorts. The global router sees no
congestion (M2 is 31% used, M3 21% and M4 to M7 less than 6%), which points at
the way the pins are reached rather than at crowding. The later passes leave
76, 42 and 0 violations.

Pin access is the other large item. The router works out how to reach every
pin of each row of abutting cells, once inside global routing and once more at
the start of detailed routing. We pad every cell by one site on each side
(``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and ``_DETAIL_PLACEMENT``), so no cell
touches another and pin access has no combinations of neighbours to try. It
falls from 348 to 65 CPU-s. The padded cells need more room, so the
utilisation goes from 45% to 40% and the placement density from 0.50 to 0.60.

The table is from run X, where the bench ran on one thread in two copies of the
project side by side, with the old floorplan (commit 8f4919b) and with the
padded one (76fde48). Both met every row. The old copy printed run N's figures
to the digit, so the flow gives the same layout on one thread as on four.

.. list-table::
   :header-rows: 1

   * - Step (CPU-s)
     - old floorplan
     - padded cells
   * - synthesis
     - 30
     - 27
   * - floorplan
     - 31
     - 30
   * - placement
     - 62
     - 58
   * - clock tree
     - 25
     - 26
   * - global route (pin access 202 and 37)
     - 235
     - 69
   * - detailed route (pin access 146 and 28)
     - 1,746
     - 1,762
   * - routing passes, violations left after each
     - 543, 680, 292, 57 (1,018, 76, 42, 0)
     - 553, 656, 212, 33, 0, 241 (1,090, 88, 32, 1, 1, 0)
   * - fill
     - 15
     - 19
   * - final report
     - 21
     - 19
   * - the bench in all (``cpu_seconds``)
     - 2,213
     - 2,061
   * - wall time
     - 2,218 s
     - 2,065 s

The padded layout saves 283 CPU-s of pin access, but its route needed two more
passes to clear its last violation, one of which took 241 CPU-s, so the bench
saves 152 CPU-s (7%) in this run. How many passes a route needs after the
third is a matter of where its last few violations land, and it will differ
for any other netlist or constraint.

A second pair in the same session, the two copies side by side on two threads
each, gave the same layouts and figures. The old floorplan took 2,129 CPU-s
(1,226 s) and the padded one 1,995 CPU-s (1,159 s), 6% less. Pin access took
379 and 83 CPU-s, the first two routing passes 1,119 and 1,180, and the padded
route's last pass 174.

The sign-off run of the first table (run X, four threads, 923 s) printed
2,518 CPU-s, with the same layout and passes as the one-thread copy and the
detailed route at 2,109 CPU-s. Other benches' ngspice runs shared the machine
then, so this figure is not comparable with run N's 2,006 CPU-s or with the
table above. In run V, the clean-clone CI of f14f113 on the padded floorplan,
the bench took 2,107 CPU-s for its rows and 2,250 CPU-s for the swapped-derate
fault, against 2,006 and 2,549 in run N, each under the load of the whole run.

Three other settings did not cut the routing passes, in the same session
(run X, one thread each). With 35% utilisation and density 0.40 the first pass
left 1,034 violations, with 35% and padded cells at density 0.50 it left 1,048,
and the padded floorplan with signal routing limited to M2 to M5
(``MAX_ROUTING_LAYER``) took the first pass at the same pace as without the
limit, within a second at every tenth. Each of these was stopped in its first
pass, so their later passes were not compared. In earlier trials a lower
placement density (0.40 at 30% utilisation) and one threshold flavour in place
of two did not shorten the first pass either. A third of the flow's CPU time
would take a first pass with few violations, which none of these gave.

The settings in ``flow/config.mk`` also skip the ORFS metrics reports that
every stage writes and the IR-drop analysis of the final report, and
``flow/run.sh`` stops before the GDS merge. None of these is read by a row.
They were measured in a side-by-side run of the bench on one thread before
(commit e6000ea) and after (8e429a9), with every database up to the routed one
and both timing reports byte for byte the same:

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
machine's load, not the settings. Without them these settings save about
105 CPU-s a run, mostly in the metrics reports. Timing at both corners and the
picture take about 20 CPU-s together.

The router's CPU time hardly depends on the threads it is given. Its first pass
took 679 CPU-s on one thread in the run above, 749 CPU-s on two threads in a run
of the flow just before it, and 708 CPU-s on four threads inside a whole
sign-off run, while its wall time fell from 11.3 to 7.0 and 3.3 minutes. The
flow's steps took 1,920 s of wall time on two threads. The bench's ``minutes``
is set to 110.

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
factors in the SDC, a slip that makes every slack look better. When it ran
through the whole flow, it passed every other row. In run V it ended with no route
violation and every slack positive (setup 51.0 and 94.7 ps, hold 35.9 and
5.8 ps at slow and fast) and failed only ``flow_derate``, in 837 s and
2,250 CPU-s.

The bench now catches it after synthesis. In run FB the patch was applied to a
copy of commit 3a6fdfa (``patch -p1``, as the sign-off plants it) and the copy
run with ``signoff sim signoff/slice.toml flow --corner tt`` on two cores. The
bench read 1.05 early and 0.95 late back from ``1_synth.sdc``, stopped before
the floorplan and printed::

   derate_pct = -5.00
   run_seconds = 23
   cpu_seconds = 22
   flow bench stopped before the floorplan: the late derate is -5.00% and the early derate is -5.00% after synthesis, under 5%

``flow_derate`` was missed at -5%, and the other five rows were not measured,
since no slack or violation count was printed. So the fault still shows that
the swapped factors reach the constraints the flow carries on from synthesis,
that the reading catches them, and that the flow stops before the floorplan
with the row failed on its figure. The fault now costs synthesis
and the reading, 22 CPU-s in run FB against 2,250 in run V (run V under the
load of the whole sign-off, run FB beside one other flow run).

When it stops, the bench exits with code 0 and its figure printed. The
sign-off takes a command that exits non-zero for one that could not run, judges
none of its figures, and counts no such run as a caught fault. Run FC was run
FB with the bench returning exit code 2 at the stop. ``signoff sim`` then gave
all six rows as not measured, ``flow_derate`` too, with the exit code as the
reason.

What the fault no longer reaches is the layout and the timing of the routed
design. It used to show that the swapped factors get through placement and
routing into ``flow/timing.tcl``, and that the register-path measurement there
reads them as -5%. That measurement is now covered by the unit tests on a known
report and by the clean run, where it reads 5.00%. A derate that is right
after synthesis and lost later would still fail ``flow_derate`` through the
second figure, but no planted fault shows this.
