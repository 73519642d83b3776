ZQ comparator, slicer trim and ZQ calibration benches
=====================================================

The ZQ comparator is the read slicer behind a select and a transmission-gate
swap, deciding the ZQ pin or the replica node against a 2/3 VDDQ divider. Two
command benches run the trim and the calibration on transistors over 16 fixed
mismatch seeds at every corner. Every figure here is from the schematic.

ZQ comparator
-------------

``zq_comparator`` is a parent that the decks include. It holds a 2 kohm over
4 kohm divider with 0.5 pF on its tap, the select, an ``input_swap`` and a
``slicer`` with its own trim DAC. The divider is on only while ``enable_b`` is
low, which the logic's ``zq_enable_b`` holds while ``ms_trim`` or ``ms_zqcal``
runs. A 960-fin lvt PMOS closes its top leg, and its 7.4 ohm at tt is taken off
the top resistor. Outside calibration the tap rests at ground and the
comparator draws only leakage from VDDQ. The select is a pair of lvt transmission gates
driven by ``zq_pull_down_mode``. It puts the ZQ pin on the comparator during the
pull-up search and the replica node during the pull-down search. While ``swap``
is low the output reads 1 with the selected node above the reference, and while
it is high the reading is inverted, which is what ``ms_zqcal`` expects. In cal
mode the slicer ties both inputs to ``n``, which is the reference while ``swap``
is low, so ``ms_trim`` trims it with the read slicers.

The replicas are ``pod_segment`` copies on the ZQ code, in two parents that
the decks include. ``zq_pin`` holds the ZQ pad (``zq_pad``, ESD and 200 fF) and
two pull-up segments in parallel, which drive the pin against the 240 ohm
resistor. ``zq_replica`` holds two more pull-up segments, which drive the
replica node against one pull-down segment. Both take ``enable_b`` as well, so
the two 1.9 mA replica paths are off outside calibration too. Both nodes
therefore balance at 2/3 VDDQ, where the slicer's NMOS pair has enough overdrive
for its trim to reach the offsets under mismatch. At VDDQ/2 it did not (see
``doc/design_failures.rst``). The pull-up legs are calibrated at VDDQ/3 across
them and the pull-down legs at 2/3 VDDQ, while the driver rows are taken at
VDDQ/2, so the leg nonlinearity shows in the driver and ODT figures below.

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - function
   * - input_swap
     - a b swap p n
     - p = a and n = b while swap is low, crossed while it is high; lvt gates
       of 4 fins, about 2.5 kohm near VDDQ/2
   * - zq_comparator
     - pin replica pull_down_mode swap clk cal enable_b trim0..3 trim_sign out
     - ``pin`` while ``pull_down_mode`` is low, ``replica`` while it is high,
       against the 2/3 VDDQ divider, slicer output on ``out``; divider on
       while ``enable_b`` is low
   * - zq_pad
     - pin
     - ESD and pad metal, 200 fF, no series resistor
   * - zq_pin
     - enable_b zq_pu0..5 zq_pu_b0..5 zq_pd0..5 zq_pd_b0..5 pin
     - ``zq_pad`` and two pull-up segments, on while ``enable_b`` is low
   * - zq_replica
     - enable_b zq_pu0..5 zq_pu_b0..5 zq_pd0..5 zq_pd_b0..5 replica
     - two pull-up segments against one pull-down segment, on while
       ``enable_b`` is low

How the benches follow the logic
--------------------------------

Both benches set ``delvtrand`` on every transistor of the blocks under test
from fixed seeds, with sigma Vth = 30 mV / sqrt(nfin x m), and give every
instance its own copy of its subcircuits (``bench/mismatch.py``).

Each seed is one continuous transient at a 1 ps step. The comparators are
clocked at 4 GHz and the transient stops after every decision, where a short
nutmeg controller reads the output and sets the next code or input level with
``alter``. The trim is ``ms_trim`` step for step: the answer at code 0 sets the
sign, then magnitude bits 3 to 0 are tried and kept while the answer has not
flipped, and a kept magnitude of 15 counts as the trim's failure. Each step
after the first lasts two clock cycles and is read at the second, because the
bit-3 varactor control settles 143 ps after its kit buffer at ss. After the
trim, cal is released and the threshold at the final code is found by
bisection. Python reads every decision back from the waveforms, replays the
same search and stops the run if the controller saw or applied anything else.

The slicer bench bisects the pad against a vref held at 0.7 VDDQ (3 kohm and
0.5 pF, as the DAC) over +-16 mV in five decisions, so a residual is known to
+-0.5 mV. The trim range comes from one slicer without mismatch, bisected at
codes -15 and +15. The slicer decks stop at the first time point at or after
each decision time and echo when they stopped, and the bench fails the run
unless every decision was read once, at its time or at most one step later.

The DQS receivers of all 16 seeds run in one deck of their own, each with its
own pins and mismatch and all on the same pin sources. With the gate open, both
pins are held at VDDQ for 1.6 ns. Every output must be low over the last 0.4 ns
of that, and then DQS_c falls by 150 mV over 2.235 ns. The differential at which
an output rises is that receiver's idle-low margin. We hold the pins this long
because at ff the output takes about 0.6 ns to fall after the supplies come up.
The ramp is slow enough for a 5 ps step, so this deck is the one deck of the
bench that does not run at 1 ps.

The same deck then checks the receiver's idle read right after a burst. At the
end of the ramp DQS_c returns to VDDQ in one 50 ps edge, and 400 ps later one
BL16 read burst arrives as the lane's bench DRAM sends it: a 2 tCK preamble,
16 bits and the 1.5 tCK postamble, from 0.25 VDDQ to VDDQ with 30 ps edges and
no jitter. Both pins then stay at VDDQ for 600 ps. During the last postamble
UI DQS_t is high and DQS_c low, so every output is high there. When DQS_c
returns, the differential goes to zero without a crossing, and the quiet
detector needs about 100 ps to switch the idle sink back on. Until then only
the seed's own offset holds the output. We count each output's crossings of
half supply from the middle of the last postamble UI to the end of the deck.
A seed passes with exactly one fall and no rise. The bench prints the most
edges on any seed (``receiver_postamble_edges_max``), the seeds that pass
(``receiver_single_fall_seeds``), and the latest last fall after both pins
are back at VDDQ (``receiver_idle_fall_ps_max``). A seed that does not end
low counts as falling at the end of the deck. The trip level is taken on the
ramp alone, so the burst cannot stand in for a missing trip.

The ZQ bench finds the comparator's flip level in both swap polarities over
+-32 mV of 2/3 VDDQ, through the select's pin input from 80 ohm and 200 fF (the
ZQ pin's resistance at balance and a pad). One decision at the top of the window
shows whether the output rises or falls with the node, and six more bisect the
level in that direction, so a swap that does not swap is measured as it is. The
pull-up replicas on the ZQ pin against the bench 240 ohm, and the pull-down
replica against the pull-up replicas, are swept over all 64 codes on transistors
(``zq_pin`` and ``zq_replica`` with ``zq_code``).
``ms_zqcal``'s four searches and the averaging are then replayed on these node
tables, at both ends of each flip level's 1 mV bracket, and the worst outcome
counts.

The path run then checks the replay on the whole path. The seed whose flip level
lies farthest from 2/3 VDDQ is run again at its trim code, with the comparator
reading the real replicas through the select. It runs in two decks. The first
holds ``zq_pin`` with the bench 240 ohm and takes the 12 pull-up steps, and the
second holds ``zq_replica`` and takes the 12 pull-down steps, each replica on
its own ``zq_code``. In each deck the input that the select leaves off sits at
the balance level behind 80 ohm, as in the seed decks, and the code that is not
searched is held at its level. The bench steps the swap and the searched code
through the steps that the replay applied, every two clock cycles and every
three where bit 5 or 4 is tried, after five cycles of warm-up. A step counts as
differing when the path's answer is the answer at neither end of the flip
brackets. We split the run because a single deck carried all five replica
segments through all 24 steps, although each mode reads only the pin or the
replica node. The pull-down deck leaves out the pin's two segments and the
pull-up deck the replica's three.

The seed and path decks start the divider's tap at its level, because on the
chip ``zq_enable_b`` falls with cal and the first decision that ``ms_trim`` or
``ms_zqcal`` acts on comes 13 word cycles (26 ns) later. The reference deck
checks that. It holds the nominal comparator in cal mode with its clock
stopped, starts every node at ground with ``enable_b`` high, lowers
``enable_b`` after 1 ns and runs 10 ns more at a 10 ps step. It prints when the
tap last left a 0.1 mV band about its final level (``reference_settle_ns``),
the final tap against 2/3 VDDQ (``reference_offset_mv``), and the comparator's
VDDQ current over the last 0.5 ns before the enable and before the end
(``comparator_vddq_off_ua``, ``comparator_vddq_on_ua``). The bench stops if the
tap is still moving 9.5 ns after the enable.

``pod_driver`` (six segments) is finally held at each calibrated code
with its pad at 0.5 VDDQ (drive) or 0.75 VDDQ (ODT, four segments). An open ZQ
pin carries no current and sits at VDDQ at every code, and the replay on it must
end in ``ms_zqcal``'s error.

Only the comparator carries mismatch in the ZQ bench. The replica and driver
segments are nominal, because a leg's resistor carries 68 to 78% of its
resistance.

At 2/3 VDDQ the trimmed comparator still flips 7 to 17 mV from the reference in
each swap polarity, with opposite signs in the two. The trim is found in cal
mode, where both slicer inputs hang on one node, and we have not measured why
mission mode differs by this much at 2/3 VDDQ. The swap averaging takes it out,
and what stays is the mean of the two flip levels.

Results
-------

All figures below are from the schematic, from ``signoff sim
signoff/slice.toml slicer`` and ``signoff sim signoff/slice.toml zq`` at each
corner, 16 seeds each. A residual is known to +-0.5 mV and a ZQ flip level to
+-0.5 mV. CPU times were taken on a host shared with other runs (load 7 to 10 on
8 cores), two ngspice processes at a time. The ZQ table is from ``signoff sim signoff/slice.toml zq`` at tt,
ss and ff on the bench of commit a4d948d, one ngspice process at a time
(``ZQ_JOBS=1``) on a host at a load near 10 on 8 cores.

.. list-table:: Read slicers and DQS receiver
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - residual offset, worst of both slicers
     - 4.5 mV
     - 3.5 mV
     - 4.5 mV
   * - trim codes found
     - -5 to +5
     - -7 to +7
     - -4 to +4
   * - threshold at codes -15 and +15, no mismatch
     - -41.25, +54.75 mV
     - -35.25, +44.25 mV
     - -54.75, +86.25 mV
   * - mean trim step
     - 3.20 mV
     - 2.65 mV
     - 4.70 mV
   * - trims at the end of the range
     - 0
     - 0
     - 0
   * - receiver reading high at 0 V differential
     - 0
     - 0
     - 0
   * - smallest idle-low margin
     - 46.8 mV
     - 53.3 mV
     - 49.8 mV
   * - CPU time, wall time
     - 494.5 s, 8.4 min
     - 557.0 s, 9.5 min
     - 546.9 s, 9.3 min

The slicer table is from ``bench/slicer_bench.py --jobs 1`` run directly on the
corner headers and cell netlists that ``signoff sim`` had written, one ngspice
process at a time on a host at a load of 9 to 13 (schematic, 2026-12-21). At tt,
ss and ff the tree before the receivers had their own deck was run the same way
in the same session. Both printed the same code, residual, idle output and trip
level for every seed (trip levels to 0.1 mV), and the same trim range. The
smallest trip level moved by 4.7, 5.3 and 4.0 uV at tt, ss and ff. The
receiver deck at its 5 ps step gave trip levels within 5 uV of the same deck at
1 ps (tt, 16 seeds). The CPU time of each deck is written beside its log
(``NAME.cpu``):

.. list-table:: Slicer bench CPU time by deck, tt, side by side
   :header-rows: 1

   * - deck
     - receiver in each seed deck
     - receivers in a deck of their own
   * - 16 seed decks
     - 624.1 s
     - 466.5 s
   * - receiver deck, 16 seeds at 5 ps
     -
     - 11.4 s
   * - range deck
     - 17.4 s
     - 16.6 s
   * - bench
     - 641.5 s
     - 494.5 s

At ss the same pair took 644.3 and 557.0 CPU-s, under a heavier load in the
second run, and at ff 664.3 and 546.9 CPU-s. A seed deck costs 24 to 45 CPU-s with the load on the host, so only
totals run side by side can be compared.

.. list-table:: ZQ calibration and driver
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - driver pull-up at 0.5 VDDQ, farthest from 40 ohm
     - 40.41 ohm
     - 41.30 ohm
     - 39.10 ohm
   * - driver pull-down at 0.5 VDDQ
     - 39.22 ohm
     - 38.83 ohm
     - 38.99 ohm
   * - ODT (four segments) at 0.75 VDDQ, farthest from 60 ohm
     - 58.15 ohm
     - 57.97 ohm
     - 57.72 ohm
   * - pull-up codes, pull-down codes
     - 26 to 27, 27 to 28
     - 42 to 44, 40 to 42
     - 14 to 16, 16 to 18
   * - comparator trim codes, trims at the end of the range
     - -4 to +10, 0
     - -5 to +12, 0
     - -3 to +7, 0
   * - comparator flip level after trim, farthest from 2/3 VDDQ
     - 17.5 mV
     - 15.5 mV
     - 21.5 mV
   * - mean of the two polarities' flip levels
     - +0.5 to +4.0 mV
     - +0.5 to +3.0 mV
     - +1.5 to +5.0 mV
   * - seeds ending in the ZQ error; open pin ending in it
     - 0; 16
     - 0; 16
     - 0; 16
   * - path run: seed, steps answered differently
     - 1, 0 of 24
     - 1, 0 of 24
     - 1, 0 of 24
   * - CPU time, wall time
     - 798 s, 15 min
     - 778 s, 13 min
     - 967 s, 16 min

Both benches are over the 300 CPU-s a corner that CI can give them. At the 1 ps
step a read slicer with its trim buffers and clock driver costs about 0.95
CPU-s a clock cycle, and the bench runs 32 slicers for 15 cycles each (five
trim steps, one cycle after cal and five bisection decisions), about 460 CPU-s
before the range and receiver decks. Where the zq bench's time goes is under
Cost below.

We tried three ways of taking cycles or steps out of the slicer decks, and none
kept the figures, so none was taken:

- A 2 ps step (tt, 392 CPU-s): the residual read 1 mV higher for 6 of the 32
  slicers at the same code, 2 trim codes changed, and the threshold at code +15
  moved from +54.75 to +57.75 mV.
- One clock cycle per trim step, with the bench clock held low for 125 ps after
  each trim read and after cal is released in place of the second cycles and
  the cycle after cal (ss, 372 CPU-s): 3 trim codes changed, and 8 residuals
  read 1 mV lower at the same code.
- Reading the first cycle of each trim step, or dropping the cycle after cal,
  judged from the 1 ps waveforms of the two-cycle bench: the first cycle answered
  differently from the second in 10 of 128 trim steps at tt and 45 of 128 at ss
  (step 4 twice at ss), and the cycle after cal answered differently from the
  first bisection decision for one slicer of 32 at ss. Reading earlier in the
  cycle to give the code more time does not work either, because at ss a
  decision resolved as late as 145 ps after its clock edge.

The path run agreed with the replay in every step at every corner before the
divider was gated. With the gated divider it first differed in 2 of 24 steps
at tt, while the path deck drove ``enable_b`` and cal from one kit buffer. The
large switch gate on that buffer moved the slicer's flip levels by up to 2 mV.
Each now has its own buffer, as in the logic, and the tt run gives 0 of 24
again (see ``doc/design_failures.rst``). The two path decks give 0 of 24 at
tt, ss and ff (table above). The path run also disagreed with the replay
while the reference divider was 20 kohm over 40 kohm. The slicer's inputs
draw a few mV from the tap at power-up, and that divider took 6.7 ns to give it
back, so the pin flips were bisected against a reference 2 to 3 mV lower than
the path's pull-down steps saw later in their deck (see
``doc/design_failures.rst``). At 2 kohm over 4 kohm the tap is within 0.6 mV
of its settled level by the end of the trim. On the chip the divider is
switched on with cal, and from ground it stays within 0.1 mV of its level
5.74 ns later at tt (reference deck, below), against the 26 ns before the
first decision that the logic acts on.

Receiver after a read burst
^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run SA is ``signoff sim signoff/slice.toml slicer`` at tt, ss and ff on commit
463b83e, one corner after the other with two ngspice processes at a time, on
a host at a load of 9 to 13 (schematic). Its other figures, CPU time aside,
are those of the table above to the digits given.

.. list-table:: DQS receiver after one BL16 read burst, 16 seeds, run SA (schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - seeds that fall once and make no other edge
     - 16
     - 16
     - 16
   * - most edges on one seed after the postamble
     - 1
     - 1
     - 1
   * - last fall after both pins are back at VDDQ, earliest to latest seed
     - 56.6 to 170.5 ps
     - 65.9 to 256.3 ps
     - 49.2 to 109.0 ps
   * - receiver deck CPU time
     - 14.3 s
     - 17.8 s
     - 20.7 s
   * - bench CPU time (``cpu_seconds``)
     - 291.4 s
     - 283.1 s
     - 272.6 s

Every seed falls exactly once, but later than on a toggling strobe, where the
receiver falls within 17 to 30 ps of the crossing (the block table of
``doc/datasheet.rst``). The output holds high until the idle sink is back, so
the seed with the smallest idle-low margin falls last at every corner (seed 1,
46.8 mV at tt). That fall travels the strobe path like any strobe edge. It
comes at most 256 ps after the postamble, inside the 5 UI (625 ps) for which
the lane's read gate stays open after it.

Run SB compared the CPU time of the receiver deck before and after the burst
was added, at tt, with the old and the new deck started together as one
ngspice process each, five times over. The old deck took 6.0, 10.0, 6.2, 6.2 and 6.1 CPU-s
(784 time points), the new one 12.6, 12.1, 16.8, 16.6 and 13.3 CPU-s (1,712
time points, 7.71 ns against 3.835 ns). Taking the medians, the burst adds
about 7 CPU-s to the deck, 2.4% of run SA's tt bench. Both decks printed the
same idle output and trip level for every seed to 0.1 uV.

Run SC ran the new receiver deck at 1 ps beside the 5 ps deck, at tt and ss.
Every seed made the same edges at both steps, and its last fall moved by at
most 0.70 ps (the latest at 170.52 against 170.47 ps at tt, 256.44 against
256.33 ps at ss). The 1 ps decks took 57.5 and 61.0 CPU-s, run together,
against 11.2 and 15.2 CPU-s for the 5 ps decks run before them, so the deck
stays at 5 ps. Runs SB and SC called ``bench/slicer_bench.py``'s deck and
measurement functions from a short script, on the corner header and cell
netlist that ``signoff sim`` had written at tt and an ss header identical to
its own (schematic).

Input-swap fault
----------------

The planted fault ``tests/faults/circuit_input_swap_same_polarity.patch`` wires
the crossed gates of ``input_swap`` to the same outputs as the straight ones, so
the swap select changes nothing. ``ms_zqcal`` still inverts the comparator's
answer in its second polarity, that search runs the wrong way, and the averaged
pull-up code lands far from 240 ohm. In run N, the clean-clone CI of commit
258396e, the sign-off applied it to a copy of the project and reran the zq
bench at tt, ss and ff for ``driver_pull_up``. The row failed at all three
corners (schematic):

.. list-table:: zq bench with the input-swap fault, run N (schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``pu_ohm`` (row: 36 to 44 ohm)
     - 29.80
     - 54.34
     - 25.55
   * - ``pd_ohm``, ``odt_ohm``
     - 33.70, 43.61
     - 39.36, 78.30
     - 37.52, 37.71
   * - pull-up codes, pull-down codes over the 16 seeds
     - 16 to 47, 21 to 38
     - 24 to 25, 41
     - 40 to 42, 18 to 20
   * - ``swap_wrong_way_seeds``
     - 16
     - 16
     - 16
   * - ``path_differing_steps`` (of 24)
     - 1
     - 0
     - 0
   * - ``cpu_seconds``
     - 1,121
     - 843
     - 1,076

No seed ended in a ZQ error (``zq_failed_seeds`` and ``open_pin_failed_seeds``
were 0), so the fault is caught by the pull-up figure alone. The sign-off's
rerun of the row took 811 s of wall time.

These three reruns cost 3,040 of run N's 27,196 CPU-s, so the fault no longer
runs in CI. The second circuit fault of the sign-off is now the delay-line fault
of the dll bench (``doc/benches_dll_standby.rst``), which reruns one range deck
at ff. The input-swap fault runs on demand:

.. code-block:: sh

   make fault-input-swap CORNER=ss

The target copies the tree to ``build/faults/input_swap`` (without ``build/``,
with a link to the venv and a copy of ``build/kit``), applies the patch there
and runs ``signoff sim signoff/slice.toml zq`` at ``CORNER`` (tt by default) in
the copy, about 1,000 CPU-s. It must print a ``pu_ohm`` outside 36 to 44 ohm at
every corner, as in the table. The target itself has not been run. The zq bench,
``bench/slicer_bench.py``, ``bench/mismatch.py``, ``bench/deck.py`` and every
file in ``spice/`` are unchanged since 258396e, and ``matched_strobe/spice.py``
has changed only in how a timed-out child is stopped.

An earlier run of the fault at ss, with the 20 kohm over 40 kohm divider,
printed 55.3 ohm for the pull-up and 79.7 ohm for the ODT.

Cost
----

Every deck leaves its ngspice process's own CPU time in a ``.cpu`` file beside
its log, so we can see where the zq bench's time goes. The table compares the
bench before the path run was split (commit 33c2707) with the bench after it
(a4d948d), both through ``signoff sim signoff/slice.toml zq --corner tt`` on the
same host within one hour, one ngspice process at a time. Only the path decks
changed between the two runs, so the spread of the others (the pull-down sweep
took 81 and 59 CPU-s) is the host's load. Both runs printed the same figures to
the last digit, the path's 24 answers included.

.. list-table:: zq bench CPU by deck at tt (schematic)
   :header-rows: 1

   * - decks
     - before the split
     - after the split
   * - 16 comparator seeds
     - 492 s (22.9 to 38.0 s each)
     - 486 s (22.4 to 36.7 s each)
   * - path run
     - 405 s, one deck of 17.1 ns
     - 196 s, pull-up deck 92 s and pull-down deck 104 s, 8.1 ns each
   * - pull-up and pull-down sweeps
     - 27 s and 81 s
     - 26 s and 59 s
   * - driver and reference
     - 21 s and 4 s
     - 17 s and 4 s
   * - whole bench (``cpu_seconds``)
     - 1,044 s
     - 798 s

The whole bench includes the sweeps' first attempts at a 10 ps step, which
stall at tt (at 1.01 ns, the first code change) and cost about 13 CPU-s before
the 5 ps runs. At ss the sweeps run at 10 ps. At ff the sweeps and the driver
deck all stall at 10 ps, and the 5 ps runs take 27, 115 and 58 CPU-s, which
makes ff the dearest corner. The tt run before the split took 21 minutes of
wall time, and the three runs after it 13 to 16 minutes.

The path decks are shorter because the weight-16 and weight-32 steps now take
three clock cycles instead of four. At ss the pin and the replica node were
within 0.05 mV of their final level one cycle before the read of every
three-cycle step, so the third cycle is spare. The two-cycle steps still moved
by up to 1.6 mV in their first cycle, so they keep two. The first read stays
1.9 ns into each deck. With it at 1.4 ns the comparator read the first step
high at tt, against the replay.

The 16 comparator decks are now about 60% of the bench. Each holds about 170
devices for 25 clock cycles at a 1 ps step, about 6,400 time points at 3.0
Newton iterations each. We ran seed 0 at tt with larger steps. At 2 ps its trim
kept the last bit the other way, and at 3 ps its second flip level moved by
about 2 mV, so the step stays at 1 ps. ngspice's ``bypass`` option left the
iteration count unchanged with the OSDI devices, and Gear integration cost 4%
more. The bench therefore stays near 800 CPU-s a corner, over the 350 CPU-s a
corner that CI needs from it.

Not done
--------

The ZQ bench puts mismatch on the comparator only. The replica and driver
segments are nominal. The per-seed decks measure both searches' flip levels on
the pin input from a bench source of 80 ohm, and the real replicas reach the
comparator through the select only in the path run, for one seed, and each
path deck holds only the replica that its mode reads. The comparators
run on a 4 GHz bench clock, and each trim step lasts two clock cycles rather
than ``ms_trim``'s 16 word cycles. The read slicers see a bench vref with the
DAC's output resistance, not ``vref_dac``. The receiver's idle read is checked
at the idle common mode (both pins at VDDQ) and after one burst from ideal
40 ohm sources, not through the channel and the ODT as in the lane. Neither
bench has been run with ``wire = 2``, and a run with more seeds (``MISMATCH_SEEDS``) has not been
made. The input-swap fault's runs are in its section above. The pull-down
base-leg fault still applies to ``pod_segment`` and was not run on this bench.

Run side by side at tt with ``--jobs 1``, the zq bench took 1,049.7 CPU-s
against 1,021.6 CPU-s for the tree before the ZQ blocks and the gated divider
(2.7% more), with the same driver, ODT, codes and path answers. The difference
has not been taken out.
