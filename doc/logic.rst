Logic
=====

The slice's control logic is SystemVerilog in ``rtl/``, with ``ms_top`` at the top.
It brings the slice up from reset, holds every code that the analog blocks use,
and moves words between the host and the pads. It runs on three clocks. The word
clock ``clk`` (500 MHz) carries the sequencer, the training steps and the
registers. ``clk_tx`` (2 GHz, from CK0) carries the 16:4 write step, the read gate
and the read side of the nibble FIFO. ``clk_rx`` is the gated strobe divided by
two from the demux, and it runs only inside read bursts. Every flop has an
asynchronous reset, so no output is unknown after reset even while ``clk_rx``
never toggles. The reset is released through a two-flop synchroniser in ``clk``
and another in ``clk_tx``, and the ``clk_rx`` flops leave reset only while
``clk_rx`` is stopped.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Module
     - Function
   * - ``ms_top``
     - Connects the blocks and muxes the training probes onto the read path.
   * - ``ms_seq``
     - Bring-up order, a time-out of twice the budget on every step, error codes.
   * - ``ms_trim``
     - Offset trim of both slicers and the ZQ comparator at once, in cal mode.
   * - ``ms_zqcal``
     - Pull-up then pull-down search in both swap polarities, averaged.
   * - ``ms_dllctl``
     - Detector synchroniser, majority vote, lock search, tracking, slave codes, standby.
   * - ``ms_strobe``
     - Read-gate search, then coarse and fine search of K.
   * - ``ms_vref``
     - Vref search and the centre of its pass window.
   * - ``ms_prbs``
     - PRBS7 and PRBS15 generator and checker, and the training probe.
   * - ``ms_rx``
     - Read commands, read gate, nibble FIFO and the 4:16 step.
   * - ``ms_tx``
     - Write commands, the 16:4 step and the DQS pattern.
   * - ``ms_regs``
     - 16 registers of 16 bits.
   * - ``ms_reset_sync``
     - Reset synchroniser, asserted at once and released two clock edges later.

Bring-up
--------

Bring-up starts by itself when reset is released, and again on a write of
``CONTROL.restart``. The steps run in this order, each watched by a time-out of
twice its budget. The measured lengths are from the logic testbench on the
project's tt, ss and ff block cases (``tests/cases``), not from transistors.

.. list-table::
   :header-rows: 1
   :widths: 8 40 14 14 24

   * - Step
     - Work
     - Budget (cycles)
     - Time-out (cycles)
     - Measured tt / ss / ff (cycles)
   * - 0
     - start
     - 16
     - 32
     - 16 / 16 / 16
   * - 1
     - trim of three comparators, 5 decisions of 16 cycles
     - 96
     - 192
     - 83 / 83 / 83
   * - 2
     - ZQ, 4 searches of 6 steps of 16 cycles
     - 384
     - 768
     - 386 / 386 / 386
   * - 3
     - DLL lock, 12 cycles a decision
     - 768
     - 1536
     - 398 / 230 / 386
   * - 4
     - read gate, 16 training reads
     - 400
     - 800
     - 371 / 371 / 371
   * - 5
     - coarse K at the preset Vref, 16 training reads
     - 384
     - 768
     - 371 / 371 / 371
   * - 6
     - Vref, 32 training reads
     - 768
     - 1536
     - 739 / 739 / 739
   * - 7
     - fine K, 16 training reads
     - 384
     - 768
     - 371 / 371 / 371
   * - 8
     - trim again at the trained Vref
     - 96
     - 192
     - 83 / 83 / 83
   * -
     - total
     - 3296 (6.59 us)
     -
     - 2818 / 2650 / 2806 (5.64 / 5.30 / 5.61 us)

ZQ takes two cycles over its budget for the start and done hand-offs, which its
time-out absorbs. The DLL step is the only one whose length depends on the
corner, because the search walks up from code 0 to the detector's flip.

A training read is a slot of about 23 word cycles. The probe waits 4 cycles for
the Vref DAC, issues a read of the DRAM's training pattern and compares the word
against the first 16 bits of the PRBS from the known seed (``SEED``). A missing
word counts as 16 errors. Because the seed is fixed, a read shifted by whole bits
fails, where a checker that seeded itself from the data would pass it.

DLL
---

Every decision of ``ms_dllctl`` is a majority of 8 detector samples, taken after 4
cycles for the line and the two-flop synchroniser to settle. Lock waits for a
majority of 1s at code 0, because a detector with no master clock rests at 0.
It then walks up one coarse tap (16 codes) at a time to the first 0 and steps
back one tap. If that tap now reads 0 too, which a tap within noise of T can do,
it keeps stepping back until the detector reads 1. Fine steps then walk up to the
first 0, and that code becomes the master code, so ``code_m`` is where the
detector flips. With no master clock the wait at code 0 ends at the step's
time-out with the error ``0x33``. A detector that never reads 0 ends the coarse
walk at tap 47 with ``0x34``.

After lock, tracking probes ``code_m - 1`` (which must read 1) and ``code_m``
(which must read 0) in turn, and moves the code by one on a miss. The probe code
drives the master line, and the slaves take their codes from the tracked
``code_m``:

* read slave ``code_s = round(5/4 code_m) - K`` (rounded half up), sampling 2.5 UI after the strobe edge,
* write slave ``code_w = round(3/4 code_m) - Kw``, with the DQS pattern one UI early,

both clamped to 0..496, the top code of the 32-stage slave line, with a
status bit for a clamped code. A training read on a clamped read slave counts as
failing in the gate, K and Vref searches. The slave then sits at its end code
whatever K is, so a pass there says nothing about K. Before this rule the K
search on the ss block run with doubled wire loads took a passing run that
reached into the clamped codes and settled on K 155 against a master code of 99,
a slave clamped at 0. With it, the same run ends at K 100 and read slave 24. A slave code is
loaded only while its strobe is stopped, that is, with no read or write burst
between its command and the end of its gate or postamble, and it holds through
the burst. The read slave also runs in cal mode, because the strobe mux then
feeds it CK0 for the slicer trim. Its code is therefore held from the cycle
before ``cal`` rises until ``cal`` falls, and it takes any step that tracking
made during the second trim on the next cycle. A code step on a running line
can move one edge by tens of ps while the tap select settles (``make code-step``).

Standby (the ``standby`` pin) freezes every code. The clock gates of CK0 and
CK180 close one word cycle after ``standby`` rises, and the majority counter is
held clear from that first cycle until eight cycles after the gates open again,
so the first decision after exit uses fresh samples only.

Read and write paths
--------------------

A read command starts a history in ``clk_tx``. The gate opens ``GATE`` periods
later and stays open for 9 periods. The gate search sweeps ``GATE`` from 4 to 19,
keeps the latest position that reads the training word and opens one period
earlier. Over the testbench's flight sweep this put the opening 429 to 857 ps
ahead of the first preamble edge, in the strobe's idle-low time.

Each demux loads its pair into ``q0`` and ``q1`` a clock-to-q after the rising
edge of its ``clkdiv``, and the falling demux does so one UI after the rising
one. ``clk_rx`` is the rising demux's ``clkdiv``, so a whole nibble is settled
from 155 ps after a rising edge of ``clk_rx`` until a clock-to-q after the next
one. The FIFO therefore takes ``rx_nibble`` on the falling edge of ``clk_rx``, with
about 95 ps of setup and 266 ps of hold at the demux pins. A flop on the rising
edge would take the nibble of the edge before and never see the last one. The
first falling edge after the gate opens carries the pairs that the demux flops
held from before the burst, so the FIFO skips it and writes the next five into
five entries through a one-hot pointer that stops after the fifth.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Falling edge of ``clk_rx`` after the gate opens
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - Strobe edges whose decisions it writes
     - none (skipped)
     - 0 to 3
     - 4 to 7
     - 8 to 11
     - 12 to 15
     - 16 to 19

Strobe edge 0 is the first preamble edge. The first two decisions come from
preamble edges, so the word is decisions 2 to 17, whatever the flight time. The
gate must stay open until the sixth falling edge of ``clk_rx``. The strobe path
puts that edge 2.5 UI behind strobe edge 22 at the pads, 3.94 ns after the
opening at a lead of 857 ps, and the gate closes after 4.5 ns.

The fifth write flips a toggle that crosses into ``clk_tx`` through a two-flop
synchroniser. One period after the synchroniser's second flop changes, ``clk_tx``
takes the word from all five entries at once and hands it to ``clk`` with a
second toggle. A burst that ends short never flips the toggle, so it gives no
word. The entries are not cleared when the gate closes, because ``clk_tx`` can
still be taking them then. With reads 3 word cycles apart the next burst writes
its first entry 4 ns after the toggle, and the word is taken at most 2.5 ns
after it.

Reads must be at least 3 word cycles apart, so that each gate closes before the
next opens. Writes must be at least 2 word cycles apart. A write sends one BL16
burst in seven ``clk_tx`` periods on ``tx_data`` (first bit in bit 0), with the
DQS pattern on ``dqs_data`` one UI ahead of the data.

Resets and crossings
--------------------

``rst_n`` clears every flop at once. It is released in ``clk`` and in ``clk_tx``
through a two-flop synchroniser each (``ms_reset_sync``), so every flop of a
running clock leaves reset on the same edge, and the flow times that release
as recovery and removal checks in each clock. ``clk_rx`` cannot release a reset
through flops of its own, because it runs only while the gate is open. Its flops
are instead released only while it is stopped.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - ``clk_rx`` flops
     - Cleared by
     - Released
   * - FIFO entries, the toggle
     - ``rst_n`` released in ``clk_tx``
     - while the same reset still holds the gate closed, so ``clk_rx`` is low
   * - skip flag, write pointer
     - the gate closed
     - as the gate opens, at least 375 ps of gate lead, 250 ps of strobe path
       and half a ``clk_rx`` period ahead of their first (falling) edge

Every crossing is a toggle through a two-flop synchroniser, and the data that
it announces is launched no later than the toggle and held until the far side
has taken it. The comparators and the detector enter ``clk`` through two-flop
synchronisers (``ms_sync``) with no data beside them.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - From
     - To
     - Toggle
     - Data held still
   * - ``clk``
     - ``clk_tx``
     - read command, write command
     - ``GATE``, the write word
   * - ``clk_rx``
     - ``clk_tx``
     - fifth nibble written
     - five FIFO entries
   * - ``clk_tx``
     - ``clk``
     - word taken
     - the 16-bit word

The far side uses the data one period after the synchroniser's second flop
changes. The flow bounds every path between the clocks to one ``clk_tx`` period
(``doc/flow.rst``), so the data has settled at least one period before it is
used. ``GATE`` is held still while a read is in flight because training writes
it only between training reads.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 12 50

   * - Port
     - Dir
     - Width
     - Clock
     - Function
   * - ``clk``, ``clk_tx``, ``clk_rx``
     - in
     - 1
     -
     - word clock, 2 GHz CK0 clock, gated strobe divided by two
   * - ``rst_n``
     - in
     - 1
     - async
     - reset, active low, released through a synchroniser in each running clock
   * - ``reg_address``, ``reg_write_data``, ``reg_write``
     - in
     - 4, 16, 1
     - ``clk``
     - register write
   * - ``reg_read_data``
     - out
     - 16
     - ``clk``
     - register at ``reg_address``
   * - ``standby``
     - in
     - 1
     - ``clk``
     - standby request
   * - ``host_write``, ``host_write_data``
     - in
     - 1, 16
     - ``clk``
     - one write burst of a word
   * - ``host_read``
     - in
     - 1
     - ``clk``
     - one read burst
   * - ``read_valid``, ``read_data``
     - out
     - 1, 16
     - ``clk``
     - a word read by the host
   * - ``ready``, ``error``
     - out
     - 1
     - ``clk``
     - bring-up finished, or stopped with an error code
   * - ``dram_read``, ``dram_train``, ``dram_write``
     - out
     - 1
     - ``clk``
     - commands to the DRAM, ``dram_train`` marks a read of the training pattern
   * - ``slicer_rise``, ``slicer_fall``, ``zq_compare``, ``detector``
     - in
     - 1
     - async
     - comparator outputs in cal mode, ZQ comparator, phase detector
   * - ``cal``
     - out
     - 1
     - ``clk``
     - cal mode of slicers, strobe_mux and ZQ comparator
   * - ``trim_rise``, ``trim_fall``, ``trim_zq``
     - out
     - 5
     - ``clk``
     - trim codes, sign in bit 4, a positive code raises the threshold
   * - ``zq_enable_b``
     - out
     - 1
     - ``clk``
     - low while the comparators are trimmed and during ZQ: ZQ divider and
       replicas on
   * - ``zq_pull_down_mode``, ``zq_swap``
     - out
     - 1
     - ``clk``
     - ZQ calibration of the pull-down, comparator inputs swapped
   * - ``zq_pull_up``, ``zq_pull_down``
     - out
     - 6
     - ``clk``
     - segment codes
   * - ``vref_code``
     - out
     - 6
     - ``clk``
     - Vref DAC code, 28 for 0.7 VDDQ
   * - ``master_coarse``, ``master_fine``
     - out
     - 6, 4
     - ``clk``
     - master line code (the probe code)
   * - ``read_coarse``, ``read_fine``, ``write_coarse``, ``write_fine``
     - out
     - 6, 4
     - ``clk``
     - slave line codes
   * - ``ck0_enable``, ``ck180_enable``
     - out
     - 1
     - ``clk``
     - clock gates of the master line and the detector
   * - ``rd_gate``
     - out
     - 1
     - ``clk_tx``
     - DQS receiver enable, demux reset and reset of the FIFO's write side
   * - ``rx_nibble``
     - in
     - 4
     - ``clk_rx``
     - four decisions, oldest in bit 0, taken on the falling edge
   * - ``tx_data``, ``tx_enable``
     - out
     - 4, 1
     - ``clk_tx``
     - serialiser inputs d0..d3 and driver enable
   * - ``dqs_data``, ``dqs_enable``
     - out
     - 4, 1
     - ``clk_tx``
     - DQS serialiser inputs and enable

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 12 54

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0
     - CONTROL
     - rw
     - 0
     - 0 restart (pulse), 1 PRBS15, 2 write words from the generator, 3 check host reads, 4 one training read (pulse)
   * - 1
     - STATUS
     - r
     -
     - 0 ready, 1 error, 3 DLL locked, 4 read slave clamped, 5 write slave clamped, 6 training, 11:8 step
   * - 2
     - ERROR
     - r
     - 0
     - error code, step in 7:4 and cause in 3:0
   * - 3
     - MASTER
     - r
     - 0
     - tracked master code
   * - 4
     - READ_SLAVE
     - r
     - 0
     - read slave code
   * - 5
     - WRITE_SLAVE
     - r
     - 0
     - write slave code
   * - 6
     - K
     - rw
     - 106
     - read slave constant, signed; training writes its result here
   * - 7
     - KW
     - rw
     - 58
     - write slave constant, signed
   * - 8
     - ZQ
     - r
     - 0
     - 5:0 pull-up code, 13:8 pull-down code
   * - 9
     - VREF
     - rw
     - 28
     - Vref code; training writes its result here
   * - 10
     - TRIM
     - r
     - 0
     - 4:0 rise slicer, 9:5 fall slicer, 14:10 ZQ comparator
   * - 11
     - GATE
     - rw
     - 10
     - read gate position in ``clk_tx`` periods; training writes its result here
   * - 12
     - WINDOW
     - r
     - 0
     - 7:0 width of the last K window in codes, 15:8 width of the Vref window in codes
   * - 13
     - PRBS_ERRORS
     - r, write clears
     - 0
     - bit errors of training reads and checked host reads, saturating
   * - 14
     - TRAIN_TIME
     - r
     - 0
     - word cycles from reset release to ready or error
   * - 15
     - SEED
     - rw
     - 0x005A
     - PRBS seed, bits 6:0 for PRBS7 and 14:0 for PRBS15

Error codes
-----------

The error code is the step number in the upper nibble and the cause in the lower
one, so ``0x45`` is the read gate with no pass window.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Cause
     - Meaning
     - Steps where it occurs
   * - 1
     - time-out
     - any step that runs past twice its budget
   * - 2
     - code at a limit
     - trim (1, 8) that never flips at magnitude 15, ZQ (2) with an averaged code of 0 or 63
   * - 3
     - no master clock
     - DLL (3) still waiting for 1s at code 0 at its time-out
   * - 4
     - no detector edge
     - DLL (3) with no 0 up to tap 47, no 1 stepping back, or no 0 within 32 fine steps
   * - 5
     - no pass window
     - gate (4), coarse K (5), Vref (6), fine K (7)

Testbench
---------

The testbench runs ``ms_top`` in Icarus through cocotb (``tb/test_ms_top.py``).
A plant in Python (``tb/plant.py``) stands in for the analog blocks and the bench
DRAM. It takes one corner's block parameters, the dict that the block runs write,
and answers from it every comparator in cal mode, the ZQ comparator, the phase
detector and every read decision. The read decision comes from the read eye at
the sampling instant: the strobe edge at the pads after the gate opens, plus
``strobe_insertion_ps``, plus the read slave's line delay at its code less the
delay at code 0. The threshold is ``vref_v`` at the Vref code plus the slicer's
threshold at its trim code. The eye is a diamond, ``width_ps`` wide at
``best_vref_v`` and closed at the inner levels. A sample inside a bit's eye reads
that bit. A sample between two eyes reads their common level where the two bits
agree. Where they differ, it reads the complement of the bit that the strobe
edge is meant to sample, the bit launched two UI after that edge, since the
read slave samples 2.5 UI behind it (``Plant.intended_level``). A sample outside
the eye therefore never passes a training read on a transition. For example, the ss eye is 105.5 ps wide, so a sample
63 ps early of its bit's centre lies 62 ps late of the bit before, outside both
eyes, and it reads wrong whichever bit it is taken for. An earlier plant read
such a sample as the nearer eye's neighbour on that side, which is the intended
bit, so a stripe of about 10 ps each side of the eye passed every read. At ss
the K search took that stripe into its window, and bring-up ended 10.7 ps early
(K 119, where the present plant gives 109).

The plant models both demuxes edge by edge after ``spice/demux.sp`` (the
``Demux`` class). Each gated strobe edge reaches them at the sampling instant.
``clk_rx`` follows the rising demux's divider 20 ps later, and each pair changes
30 ps (the flop's clock-to-q at ss) after its own ``clkdiv``, so the falling
demux's pair comes one UI after the rising one's. The demux flops carry their
last decisions into the next burst, and a closed gate clears the dividers and
pairs and stops ``clk_rx``.
Faults of the slice (no master clock, a stuck or noisy detector, an open ZQ pin,
no DQS, data late against its strobe, the flight time) are options of the plant,
beside the block parameters.

``bench/logic.py`` builds the RTL, runs the cases in two Icarus processes and
prints ``failures``, ``cases``, ``reset_x_outputs`` and ``cpu_seconds``, with the
training time of each healthy bring-up. Both clocks are cocotb's GPI clocks, run
by the simulator rather than as Python tasks, and a case that brings the slice
up more than once keeps the clocks of its first bring-up. It exits non-zero when a tool is missing, a worker crashes
or a case did not run. Run it with ``signoff sim signoff/slice.toml logic``.
The block cases ``tests/cases/blocks_{tt,ss,ff}.json`` are each corner's
``blocks.json`` from ``bench/blocks.py`` on transistors (schematic), with the
model's read eye added by ``tb/make_cases.py``. The first cases were
plausible figures written by hand; with those the ff case put the K window
against the 32-stage slave's top code and centred K 15.7 ps off, which the
measured ff figures do not (they leave about 13 LSB).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - What must happen
   * - ``reset_unknown``
     - No output is x or z during reset or for 64 word cycles after, with no strobe edges.
   * - ``bring_up_tt``, ``_ss``, ``_ff``
     - Ready within 8 us, master code at the detector's flip, ZQ codes within one of the best, trim residuals under 4.5 mV, Vref within 4 codes of the eye centre, sampling within 0.1 UI of the eye centre, gate 1 to 8 UI ahead of the preamble, a clean training read, no clamped slave code.
   * - ``no_master_clock``
     - Error ``0x33`` at the DLL step's time-out.
   * - ``stuck_detector``
     - Stuck at 1 gives ``0x34``, stuck at 0 gives ``0x33``.
   * - ``noisy_detector``
     - With 0.5 ps rms noise and a tap 0.1 ps below T, lock within two codes of the tap for every seed run, and at least one seed that stepped back twice.
   * - ``zq_open``
     - Error ``0x22``.
   * - ``no_dqs``
     - Error ``0x45``.
   * - ``data_one_ui_late``
     - DQ one UI late against its strobe ends in an error.
   * - ``strobe_one_ui_off``
     - K one UI above or below the trained value, and the gate two periods late, each give errors on a training read, and the trained values give none.
   * - ``read_between_eyes_ss``
     - At ss, every K that puts the sample 63 to 70 ps early or late of the eye centre (13 codes) gives errors on a training read, and the trained K gives none.
   * - ``clamped_slave_ss_wire2``
     - On the ss block run with doubled wire loads (``tests/cases/blocks_ss_wire2.json``), where training reads still pass at K past 5/4 of the master code, bring-up ends with the read slave unclamped, K at most 5/4 of the master code, and a clean training read.
   * - ``flight_sweep``
     - Flight times 0 to 500 ps in eight steps each train, and a written word reads back in order.
   * - ``prbs_loopback``
     - PRBS7 and PRBS15 words from the generator match the reference sequence and read back with no checker errors, and one flipped bit counts as one error.
   * - ``tracking_in_burst``
     - A detector step during 24 reads moves the master code while the read slave code holds, and the slave code changes only with the gate closed and no burst at the pads.
   * - ``retrim_hold``
     - A detector step at the start of the second trim moves the master code by two codes in cal mode. The read slave code does not change while ``cal`` is high and takes the new master code after it falls.
   * - ``read_write_traffic``
     - A single BL16 read, four reads 3 cycles apart, and a write between two reads all return their words, and the write DQS pattern is one UI ahead of the data.
   * - ``standby_hold``
     - Two microseconds of standby close both clock gates and leave every code unchanged, and the first training read after exit is clean.

One period later than the trained gate is the latest passing position that the
search found, so it reads cleanly by design. The testbench moves the gate two
periods late to show that a wrong gate is seen.

The deliberate fault ``tests/faults/logic_self_seeding_checker.patch`` makes the
training checker seed itself from the received word. With it applied, 10 of the 19
cases fail (one Icarus process on a copy of this revision). Windows shifted by whole bits now pass, so K lands off the eye centre
in every healthy bring-up, and a read with K one UI off is no longer seen.

Results
-------

One run of ``signoff sim signoff/slice.toml logic`` on this revision passed all
19 cases with no unknown output after reset, in 20 s and 34.1 CPU-s on two
processes. Training took 5.42 us at tt, 5.38 us at ss and 5.78 us at ff on the
project's block cases, against 8 us. The codes it ended on are below (logic on
the block cases, not transistors).

.. list-table::
   :header-rows: 1

   * - Corner
     - Master code
     - K
     - Read slave
     - Sampling from the eye centre
   * - tt
     - 276
     - 111
     - 234
     - -2.4 ps
   * - ss
     - 169
     - 109
     - 102
     - -0.4 ps
   * - ff
     - 396
     - 107
     - 388
     - -0.8 ps

With the earlier plant, which passed samples between two eyes, the ss bring-up
ended at K 119, 10.7 ps early, and tt and ff ended as above. In the flight sweep
the trained gate opened 429 to 857 ps ahead of the first preamble edge, at
positions 5 and 6, and every written word read back in order. The step lengths
in the bring-up table above are from an earlier revision and were not measured
again.

Run one after the other in one Icarus process on a loaded machine, the 17 cases
of the revision before took 57.4 and 62.2 CPU-s and the 19 cases of this one
31.1 and 29.3 CPU-s. The two new cases add about 3 CPU-s, and the GPI clocks
and the single pair of clocks in the cases that bring up more than once take
off more than that.
