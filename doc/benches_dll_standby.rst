DLL and standby benches
=======================

Two command benches judge the strobe DLL on transistors at every corner: ``dll``
for the master line's fine step and range, and ``standby`` for the strobe delay
after a standby exit. Both take the master code the way the block runs do, from
the code where the phase detector's output flips (a taps deck for the start,
then static detector decks, ``bench/blocks.py``). Every figure below is from the
schematic (ngspice, ASAP7 BSIM-CMG, wire loads on every net, 1 ps step).

The DLL bench
-------------

The bench builds the master line as the lane's master-only deck does: CK0
through its clock buffer and the clock gate into the 48-stage ``delay_line``,
whose output drives the detector flop clocked by the gated CK180. One continuous
transient measures every code. The gate lets two CK0 cycles into the line for
each code and then stays closed for at least one cycle, and the next code is
loaded while it is closed, because a code that changes under a running line
moves its edges (``make code-step``). A fine step only moves mixer units, so it
waits until the last falling edge has passed the selected taps. A coarse step
waits until that edge has passed tap ``(a | b) + 3``, where ``a`` and ``b`` are
the two coarse codes, because the select decode can pass through any tap whose
bits mix the two codes while it settles. The delay of each code is taken from
the line input to its output on the second cycle, for the rising and the falling
edge separately. The first edge after a code change still carries charge that
the previous weights left on the mixer's stack nodes: measured on the first
edge, the step from code 15 to 16 at ss read 1.54 ps after a jump from code 1 and
1.04 ps after code 14.

``fine_step_ps`` is the largest step of either edge between adjacent codes from
0 up to 5/4 of the lock code, which is as far as the read slave reaches
(``code_s = 5/4 code_m - K``). ``range_ps`` is the delay at coarse 47 fine 0
(code 752) less the delay at code 0, the mean of both edges. ``mixer_dnl_ps`` is
the largest difference between a measured step and its pair's mean step (the
pair's span over 16).

Every step moves one mixer unit from the early tap to the late one. The stages
are alike and every tap reaches the mixer through two pass gates of the same
size, so pairs differ at the ends of the line and with the coarse parity, which
turns the mixer around. CI measures both ends of the mixer in the first pair,
whose first stage the clock gate drives, and in the last two whole pairs below
5/4 of the lock code, one even and one odd, and code 752: 12 codes a corner. The
ends were taken as the worst steps. The full sweep below shows that they are not.

Results of ``signoff sim signoff/slice.toml dll --corner tt`` (and ss, ff) on
this revision, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - master code at the detector flip, top of the codes in use
     - 276, 345
     - 169, 211
     - 396, 495
   * - ``fine_step_ps``, largest step of either edge (row: at most 3 ps at ss)
     - 0.87 (319 to 320)
     - 1.25 (192 to 193)
     - 0.63 (479 to 480)
   * - smallest step measured
     - 0.48 ps
     - 0.62 ps
     - 0.35 ps
   * - ``mixer_dnl_ps``, measured steps against the pair mean
     - 0.22
     - 0.35
     - 0.17
   * - ``range_ps``, code 752 less code 0 (row: at least 320 ps at ff)
     - 540.4
     - 777.8
     - 402.7
   * - delay at code 0 and at code 752
     - 54.6, 595.0 ps
     - 79.5, 857.3 ps
     - 39.6, 442.3 ps

At ss the steps measured on the second cycle are 0.74 and 0.99 ps (rise and
fall) from code 0 to 1, 1.04 and 1.11 ps from 15 to 16, 1.24 and 1.15 ps from
191 to 192, and 0.69 and 1.25 ps from 192 to 193. The largest steps sit on
either side of a pair boundary, one edge each. The
tt run printed one ``detector_disagreements``, at code 752, whose delay of
595 ps lies past 2T where the detector reads 1 again; the check now leaves out
codes past twice the lock code.

The full sweep of every code is a make target, ``make dll-sweep CORNER=ss``
(``FIRST`` and ``LAST`` narrow the codes). It runs the CI bench once through
``signoff sim`` for the corner's header and netlist and then every code in
decks of 64, two at a time, writing ``delays.csv`` beside the figures. It costs
about 1.5 ns of simulated time a code, some 25,000 CPU-s for all 753 codes at one
corner.

The sweep was run at ss over codes 160 to 211 (pairs 10 to 13, the top of the
range in use, with codes 0 and 752), every code on its second cycle, as
``bench/dll.py --full --first 160 --last 211`` with the corner's header and
netlist (54 codes, 2,251 CPU-s with 2 detector decks and the taps deck). It gave
a largest step of 1.41 ps (fall edge, code 197 to 198) and a DNL of 0.35 ps. The
steps bow across each pair and peak in its middle. In pair 12 the fall-edge steps
run from 1.23 to 1.41 ps and the rise-edge steps from 0.69 to 0.98 ps, and in
pair 11 the rise-edge steps run from 0.72 to 1.27 ps. At the codes
that CI also measures, the sweep and the CI run agree within 0.01 ps although the
codes before them differ, so the two-cycle method does not depend on the code
history. The CI figure at ss (1.25 ps) is therefore 0.16 ps below the worst step
of the range, still well inside 3 ps. Codes 0 to 159 were not swept on the
second cycle, and neither were tt and ff.

The standby bench
-----------------

The deck holds the gated master line and its detector, as above, and the read
strobe path (DQS pads through 40 ohm and 200 fF, ``dqs_receiver``,
``strobe_mux``, the 32-stage read slave at ``5/4 code_m - 106``, the reset value
of K, and ``strobe_split`` clocking the slicers' clock inverters). Both supplies
reach the die through the package branch (0.1 ohm, 0.2 nH) with the on-die
``decap`` units, so the current step at exit is simulated.

The bench runs three decks. The first powers the circuit up straight into
standby (both gates and the receiver closed, bench clocks stopped, codes held) at
1 ps. The second holds that state for 100 us at a step of up to 100 ns under
gear integration, since nothing switches, and saves every node. The third starts
from the held state at 1 ps. Each deck after the first starts from an operating
point that holds every circuit node at its saved value and solves the
device-internal nodes and the supplies, because ``.ic`` with ``uic`` leaves the
internal nodes at zero and that disturbs floating nodes by some 0.4 V. In the
exit deck CK0 runs one cycle into the closed gates, then both gates and the
receiver open together and a DQS burst of four crossings arrives 2 UI later. A
second burst 1.5 ns on, with the master running and the supplies settled, gives
the locked delays. ``exit_error_ps`` compares the fourth crossing after exit with
the fourth crossing of the locked burst (delay from the DQS crossing to the
slicer clock edge).

The floating nodes are stack nodes of the tap decode and the mixer units and a
few latch and receiver nodes. From power-up they move by up to 0.5 V and settle
to their leakage level within 1 mV after about 0.7 us at ss and 105 C; the
figure ``standby_settled_ns`` gives the time at each corner and
``standby_drift_mv`` the largest change over the last quarter of the hold.

Results of ``signoff sim signoff/slice.toml standby --corner tt`` (and ss, ff)
on this revision, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - master code (detector flip), read slave code
     - 276, 239
     - 169, 105
     - 396, 389
   * - ``exit_error_ps``, fourth crossing after exit (row: at most 4 ps)
     - 0.006
     - 0.033
     - 0.005
   * - first crossing after exit against the locked burst's first
     - 1.58 ps
     - 1.82 ps
     - 0.96 ps
   * - locked delay, DQS crossing to slicer clock
     - 293.5 ps
     - 284.5 ps
     - 296.3 ps
   * - VDD droop after exit
     - 1.38 mV
     - 0.92 mV
     - 1.66 mV
   * - floating nodes settled within 1 mV after
     - 11.2 us
     - 0.63 us
     - 66.7 us
   * - largest change over the last 25 us of the hold
     - 0.30 mV
     - 0.04 mV
     - 0.48 mV

The exit step is small because the master line and the strobe path draw little
against 200 pF of decoupling, and the receiver's bias stays on in standby. What
is left on the first edge is the slave line's memory of the long idle time. In
an earlier ss run of the bench, with six-crossing bursts and the locked burst
2.5 ns after exit, the second crossing was already within 0.03 ps.

CPU time
--------

CPU time of each run above, in seconds, as ``cpu_seconds`` of the bench (all
ngspice children), on a host shared with other runs at a load of 11 to 13 on 8
cores. The budgets are 600 s a corner for ``dll`` and 300 s for ``standby``.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - dll, whole (lock search in it)
     - 596 (86)
     - 667 (not split)
     - 684 (124)
   * - standby, whole
     - 291
     - 316
     - 661
   * - standby: lock search, entry and hold, exit
     - 112, 37, 141
     - 111, 38, 166
     - 165, 50, 445

The lock search is the taps deck and two to four static detector decks of
``bench/blocks.py``. By the rule of 0.03 CPU-s a device and simulated ns, the dll
deck (about 970 devices, 18.5 to 19.5 ns) comes to about 560 s and the search to
about 110 s. Only the tt runs are inside their budgets: ``dll`` is 11% and 14%
over at ss and ff, and ``standby`` is 5% over at ss and more than twice its budget
at ff. The ff exit deck took 445 s in two runs for the same 2.95 ns and about the
same number of time points as the ss deck's 166 s; whether its operating point
or more Newton iterations at 0 C take the time was not found. The signoff
``minutes`` are 40 for ``dll`` and 30 for ``standby``, at least twice the slowest
run (13.3 and 11.1 minutes).
