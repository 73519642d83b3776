DLL and standby benches
=======================

Two command benches judge the strobe DLL on transistors at every corner: ``dll``
for the master line's fine step and range, and ``standby`` for the strobe delay
after a standby exit. Both start from a short taps deck of the bare line, which
gives a rough delay at every code. The dll bench then finds the master code where
the phase detector's output flips with the static detector decks of
``bench/blocks.py``, as the block runs do, and the standby bench holds the code
where that search starts. Every figure below is from the schematic (ngspice,
ASAP7 BSIM-CMG, wire loads on every net, 1 ps step).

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
the line input to its output on its last cycle, for the rising and the falling
edge separately. The first edge after a code change still carries charge that
the previous weights left on the mixer's stack nodes: measured on the first
edge, the step from code 15 to 16 at ss read 1.54 ps after a jump from code 1 and
1.04 ps after code 14.

A code one above the code before it in the same pair runs on, as the loop itself
steps. The gate stays open, the slot gets one cycle, and the new fine code is
loaded at the CK0 falling edge plus ``CLOCK_PATH`` (90 ps, an upper bound) plus
the code's expected delay. At ss that is about 45 ps after the falling edge has
left the output, because the real clock path is 39 to 47 ps. It settles well
before the next rising edge reaches the selected taps. The
bench checks every load against the measured edges and fails when one lands
less than 10 ps after the falling output edge or settles less than 45 ps before
the next rising one. The first slot of the range deck also gets one cycle,
because the operating point already holds its weights. The fine-step deck gives
its first code two cycles, because the first edge after the supply ramp still
reads slow (0.6 ps at code 752 at ss). Such a run costs one CK0 cycle a code
against three, at the price of a one-unit history on each rising edge, which is
what the loop sees in use.

``fine_step_ps`` is the largest step of either edge between adjacent measured
codes from 0 up to 5/4 of the lock code, which is as far as the read slave
reaches (``code_s = 5/4 code_m - K``). ``range_ps`` is the delay at coarse 47
fine 0 (code 752) less the delay at code 0, the mean of both edges.
``mixer_dnl_ps`` is the largest difference between a measured step and its
pair's mean step (the pair's span over 16).

The fine step grows as the stages slow down and the range shrinks as they speed
up, so the bench measures at each process what its row judges there: the fine
step alone at ss, the range alone at ff, and both at tt and wherever
``SIGNOFF_PROCESS`` is not set (``--figures`` overrides the choice). The two
halves share nothing but the deck:

.. list-table::
   :header-rows: 1

   * - figure
     - decks
     - codes, ss (lock 169)
   * - fine step, mixer DNL
     - the short taps deck and the static detector decks of the lock search,
       then one gated deck
     - 168 and 169 from the detector decks, then 192 to 208 in one deck
   * - range
     - one gated deck, no lock search
     - 752, then 0

The lock search starts from a rough delay at every code. A short deck of the
bare line (the circuit of the taps deck in ``bench/blocks.py``) sends a pulse
at code 0, which gives code 0's delay, then steps the code to the top and sends
a second pulse, whose tap arrivals carry no mux load because only taps 46 and 47
are selected. The deck stops once that pulse has run 300 ps past tap 0, which
covers one strobe period less code 0's delay, so it takes 1.35 ns against the
taps deck's 2.25 ns. Past the last tap it reached, the table goes on at the
mean stage delay, which only sets the waits of the codes beyond. At tt the
table stayed within 0.04 ps of the taps deck's up to code 600 (0.6 ps at code
752), and both put the start at code 276. The whole-line sweep below keeps the
taps deck.

Every step moves one mixer unit from the early tap to the late one. The master
dithers across ``code_m - 1`` to ``code_m``, and the lock search always ends with
a static detector deck at each of those two codes, so the bench saves the line's
input and output there and takes both delays from the first gated cycle. In the
ss run below that step read 0.93 and 1.21 ps (rise, fall) against 0.97 and
1.21 ps in the gated deck of the previous bench, where code 169 carried a
one-unit history. The gated deck then runs every code of the last whole pair
below ``5/4 code_m``, where the ss sweep found the largest steps, away from the
pair ends. The range deck needs no rough table: the top code's edge is given
1.8 ps a code (against 1.14 ps at ss) to leave the line before code 0 is
loaded, as the taps deck allows, so doubled wire loads fit too.

The previous bench ran all of these codes in one deck at every corner, with the
steps at the read and write slave codes at the reset K and Kw (105 and 69 at
ss). Those slave codes are not the codes in use either, because K trained on the
model is 111, 119 and 107 at tt, ss and ff and puts the trained read slave 5 to
13 codes lower. At ss their steps were 0.90 to 1.21 ps against the pair's
1.41 ps, and they are no longer run. At tt and ff they had found the largest
step of all, from 239 to 240, where the coarse code steps from 14 to 15 and the
even select carries into ``hi_even2``: 1.15 and 1.38 ps at tt (the read slave
code at the reset K) and 0.86 and 1.06 ps at ff (the write slave code), about two
LSB. Its cause has not been looked into, ss holds no code there (its usable top
is 211), and the present bench does not take it at tt.

Results of ``signoff sim signoff/slice.toml dll --corner ss`` and ``--corner
ff``, schematic. The previous bench's columns are from the same command on the
revision before (25 codes in one deck at every corner). At ss the two ran one
after the other on the same host.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, previous bench
     - ss
     - ff, previous bench (earlier run)
     - ff
   * - master code at the detector flip, top of the codes in use
     - 169, 211
     - 169, 211
     - 396, 495
     - not measured
   * - ``fine_step_ps``, largest step of either edge (row: at most 3 ps at ss)
     - 1.4059 (196 to 197)
     - 1.4059 (196 to 197)
     - 1.06 (239 to 240)
     - not measured
   * - smallest step measured
     - 0.7195 ps
     - 0.7189 ps
     - 0.38 ps
     - not measured
   * - ``mixer_dnl_ps``, measured steps of the last pair against its mean
     - 0.1617
     - 0.1621
     - 0.14
     - not measured
   * - ``range_ps``, code 752 less code 0 (row: at least 320 ps at ff)
     - 778.35
     - not measured
     - 402.8
     - RANGE_FF
   * - delay at code 0 and at code 752
     - 79.53, 857.88 ps
     - not measured
     - 39.6, 442.4 ps
     - DELAYS_FF

In the last pair the delays of the two ss runs agree within 0.003 ps at every
code, and the fall-edge steps run from 1.23 to 1.41 ps. Code 752 runs first with
one cycle, and its delay reads 0.6 ps above the settled value at ss, which moves
the range by less than 0.1%. No run printed a ``detector_disagreements``. The
earlier tt run of the previous bench gave a master code of 276, a fine step of
1.38 ps (239 to 240), a mixer DNL of 0.12 ps and a range of 540.7 ps.

The full sweep of every code is a make target, ``make dll-sweep CORNER=ss``
(``FIRST`` and ``LAST`` narrow the codes). It runs the CI bench once through
``signoff sim`` for the corner's header and netlist and then every code in
decks of 64, two at a time, writing ``delays.csv`` beside the figures. Consecutive
codes run on, one cycle a code, so a code costs about 0.5 ns of simulated time.
``--settled`` gives every code two gated cycles and a closed one, as the sweep
below was run, at about 1.5 ns a code (some 25,000 CPU-s for all 753 codes at
one corner).

The settled sweep was run at ss over codes 160 to 211 (pairs 10 to 13, the top of
the range in use, with codes 0 and 752), as ``bench/dll.py --full --first 160
--last 211`` with the corner's header and netlist (54 codes, 2,251 CPU-s with 2
detector decks and the taps deck). It gave a largest step of 1.41 ps (fall edge,
code 197 to 198) and a DNL of 0.35 ps. The steps bow across each pair and peak
inside it. In pair 12 the fall-edge steps run from 1.23 to 1.41 ps and the
rise-edge steps from 0.69 to 0.98 ps, and in pair 11 the rise-edge steps run
from 0.72 to 1.27 ps. The peak moves from pair to pair (fine 9 in pair 10, 12 on
the rising edge of pair 11, 5 on the falling edge of pair 12), so no fixed
position inside a pair stands for the whole pair. Codes 0 to 159 were not swept,
and neither were tt and ff.

The same codes were swept again with consecutive codes running on (the same
command without ``--settled``, same header and netlist). Inside every pair the
steps agree with the settled sweep within 0.011 ps. The first step of each pair
(code 16c to 16c + 1) reads up to 0.08 ps more on the rising edge, because code
16c ran settled after its coarse step and 16c + 1 carries one unit of history.
The largest step is 1.406 ps (fall edge, 196 to 197, settled 1.401 ps), and 197
to 198 reads 1.402 ps against 1.410 ps settled.

The standby bench
-----------------

The deck holds the gated master line and its detector, as above, and the read
strobe path (DQS pads through 40 ohm and 200 fF, ``dqs_receiver``,
``strobe_mux``, the 32-stage read slave at ``5/4 code_m - 106``, the reset value
of K, and ``strobe_split`` clocking the slicers' clock inverters). Both supplies
reach the die through the package branch (0.1 ohm, 0.2 nH) with the on-die
``decap`` units, so the current step at exit is simulated.

The master is held at the code where the short taps deck's rough table reaches
one strobe period plus 2 ps, where the dll bench's lock search starts. The
static detector decks that then find the exact flip are left out, because the
held codes only set the currents and the read slave's length. In the runs below
that start code was the flip at every corner.

The bench then runs three decks. The first powers the circuit up straight into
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

At ss, 0 C and 0.735 V two stack nodes of the master's coarse decode (``hio4_s0``
and ``hio4_s1``, between two off PMOS devices of the ``hi_odd4`` NOR at code
235) still rise by 86 mV over the last 25 us. Neither a DC operating point of the
standby state nor a longer hold was usable (see ``doc/design_failures.rst``), so
the exit deck starts from where such nodes are heading. Every node that moves
by more than 1 mV over the last quarter of the hold is sampled at half, three
quarters and the end of the hold. When it slows down, its end point is
extrapolated as a decaying exponential, otherwise it goes to the rail it moves
towards, and both are clamped to the rails. ``extrapolated_nodes`` and
``extrapolated_shift_mv`` give the count and the largest move.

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

The table predates the extrapolation, which leaves these corners unchanged
because no node moves by 1 mV over the last quarter of their holds. A rerun at
ss with the extrapolation gave ``extrapolated_nodes = 0`` and an exit error of
0.030 ps, with the receiver and strobe mux then in the working tree (locked
delay 262.2 ps). At ss, 0 C and 0.735 V (``--at temp=0 --at vdd=0.735``, master
235, read slave 188) the same tree gave 0.0121 ps with the two decode stack
nodes taken from 0.689 V to 0.735 V, and 0.0118 ps from the held state in a
separate exit deck. The first crossing after exit is 1.92 ps off in both.

CPU time
--------

CPU time of each run, in seconds, as ``cpu_seconds`` of the bench (all ngspice
children), on a host shared with other runs. The budgets are 600 s a corner for
``dll`` and 300 s for ``standby``. The rows for the earlier 12-code set come from
the committed ``bench/dll.py`` run beside the new one on the same header and
netlist (at ss a few minutes earlier, so not side by side).

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - dll, 25 codes (lock search in it)
     - 608 (67)
     - 498 (98)
     - 702 (176)
   * - dll, earlier 12 codes (lock search in it)
     - 594 (109)
     - 471 (74)
     - 636 (179)
   * - standby, earlier runs
     - 291
     - 316
     - 661
   * - standby: lock search, entry and hold, exit
     - 112, 37, 141
     - 111, 38, 166
     - 165, 50, 445
   * - standby with the extrapolation: lock search, entry and hold, exit
     - not run
     - 107, 38, 121 (266)
     - not run

The lock search is the taps deck and two to four static detector decks of
``bench/blocks.py``, and its cost moves by up to 60% with the host's load for
the same decks. Without it the dll deck took 541 s against 485 s at tt and
526 s against 457 s at ff, 11% and 15% more, for 31 to 32 gated cycles against
24. The 25-code runs are over the 600 s budget at tt and ff. The earlier set
took 596, 667 and 684 s at tt, ss and ff in the previous recorded runs, so it was
over at ss and ff already. The standby run at 0 C and 0.735 V took 343 s (114, 79, 149). The ff exit deck took
445 s in two runs for the same 2.95 ns and about the same number of time points
as the ss deck's 166 s; whether its operating point or more Newton iterations
at 0 C take the time was not found. The signoff ``minutes`` are 110 for both
benches.
