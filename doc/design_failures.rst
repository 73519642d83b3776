Design failures
===============

Each entry is a first attempt that did not work, what caused it, and what fixed
it. Figures name the deck or bench that made them; all are from the schematic.

Channel
-------

DQ line loss above target
   The first tuning gave 5.00 dB on a single line but 5.11 dB on the coupled
   DQ line, because the terminated neighbours take energy too. Both loss terms
   were lowered by 1.1%, so the lines sit at 4.94 and 5.05 dB at 4 GHz
   (``bench/channel.py``).

``pi`` in subcircuit expressions
   ngspice stops with "Undefined parameter [pi]" inside a subcircuit
   expression. The generator writes the number instead.

Dispersion of the two-pair fit
   Each R-C pair of the dielectric branch only rises as f squared below its
   corner, so the pairs are large and the line is about 9% slower at 100 MHz
   than at 4 GHz, roughly twice what a real board shows. It is kept because
   the ladder topology is fixed; the model fit has to allow for it.

Transmit path
-------------

Floating stack nodes in the segment
   NAND/NOR leg gating left stack nodes that only leakage defines, and the
   operating point at 0 C ended in NaN. Transmission-gate gating with a keeper
   leaves no undriven node.

ZQ step too coarse at ff
   A base leg of 30 units gave a 2.78% step near 240 ohm at ff. A 33-unit base
   with a 14.3 kohm unit gives 2.31% (``bench/segment_sweep.py``).

Segment range against step
   Covering 0.55 to 2.1 times the nominal conductance at tt while keeping the
   ff step within 2.5% is not possible with a +-15% resistor spread: the ff step
   would be at least 2.9%. The step limit was kept. The range is 0.55 to 1.61
   at tt and 0.43 to 2.00 over the corners, and 240 ohm sits at codes 15 to 44.

Pad rise too fast
   On POD, turning the pull-down off lifts the pad to about 80% of the swing,
   so the pull-down sets both edges, and the rise was 12.5 to 16 ps. Slowing
   both pull-down turn-on and turn-off gave 31.7 ps rise and 27.5 ps fall at tt.

Serialiser window widths spread 8 ps
   CK270 carried four flops while the other phases carried one or none, and a
   single NAND4 stack made each window's delay depend on its stack position.
   Equal loads on every phase and a merge with each window at every stack
   position bring the spread to 0.36 ps.

Crowbar current in the driver
   The pull-up turned on about 40 ps before the pull-down turned off, 42 fJ a
   rising edge. Skewed shared inverters and a one-fin turn-on inverter on the
   largest legs cut it to 8.7 fJ, with 0.9 ps of duty-cycle distortion.

Code sweep did not converge
   A ``.dc`` sweep of the code stalled at ss and a loop of operating points hit
   NaN at tt and ff. The sweep runs as a transient from ramped supplies with a
   settling check instead.

Receive path
------------

Slicer SR latch loaded the core unevenly
   A NAND SR latch straight on the StrongARM outputs loaded them according to
   the last decision, and an alternating +-5 mV input read 1 every cycle.
   Skewed inverters now sit between the core and the latch.

Slow NOR latch
   A NOR SR latch took two gate delays after the inverters, 50 ps. A direct
   pull-up/pull-down output stage with a one-fin keeper gives 38 ps.

Trim offset at code zero
   Varactor controls driven by bare NANDs (one PMOS on one side, two on the
   other) left 2.1 mV of offset at code 0. An inverter now drives every control
   net.

Trim range and linearity
   Trim varactors on the drain nodes saturated near 40 mV. On the latch nodes
   the trim was compressive, with a 1 mV step from 7 to 8. Quarter weights on
   both sides and a core about twice the size give 3.1 to 3.9 mV steps at tt,
   with 4.25 and 4.5 mV at codes 11 to 12 and 13 to 14, about 5 mV at ff, and
   a range of about +-46 mV at tt (``receive_search.slicer_threshold``). The
   steps and range are still short of the plan's 4 mV and 60 mV; the slicer
   bench with its mismatch run will judge the residual.

Trim depended on the clock edge
   With a kit buffer on the clock, the code-15 threshold was about 46 mV; with
   a 12-fin driver about 72 mV. A clock buffer inside the slicer fixes the
   edge, for about 10 ps of delay.

Vref tree too slow
   lvt switches of 2 to 8 fins gave 15 to 19 kohm at the output, still 9.5 mV
   off 25 ns after a full-scale step. slvt switches tapered from 8 to 48 fins
   and a 30 ohm step ladder give about 3.4 kohm and 7.8 ns settling at tt.

DQS receiver without gain at idle
   A 4-fin rvt PMOS mirror pulled the drains to 0.17 V at the 0.7 V idle
   common mode. An rvt input pair with an 8-fin slvt mirror fixes it.

Strobe DLL
----------

Code-0 delay of 135 ps
   The first tap mux was a four-level NAND/NOR tree with a restoring inverter
   and two output inverters, each net carrying 0.5 fF. A two-level pass-gate
   mux, a 6-fin tap buffer and the mixer straight into one output inverter give
   54 ps at tt. Two levels of stacked tri-states (85 ps) were tried on the way.

Last fine step 4.1 ps at tt
   With the mixer's data devices next to the output, disabled units dumped
   their stack charge onto it when their input switched (6.1 ps at ss). The
   enable devices now sit next to the output; the worst step is 1.49 ps at tt
   and 1.97 ps at ss over four coarse pairs (``bench/dll_search.py``).

No operating point with the tap decoder
   Gmin and source stepping fail on the decoder with the OSDI models, and a
   shunt resistor that makes it converge moves the first edge by 1.4 ps. The
   line decks start from zero with the supply ramped and measure an edge at
   300 ps, within 0.2 ps of the steady state.

First edges 13 ps off at ss
   One-fin decoder gates settled only about 500 ps after start-up; two-fin
   gates settle within 200 ps.

Extracted kit buffers slow every run
   The static code buffers taken from the kit's extracted netlist, with their
   milliohm parasitic resistors, made a line run fifteen times slower while
   changing nothing a static level does. The benches take the buffer from the
   kit's schematic netlist (``bench/kit_cells.py``).

Duty-cycle distortion at the top code
   With equal 5/5 fins, falling edges were 0.35 ps a stage slower than rising
   at tt (17 ps at the top code, 32 ps at ss). 6 PMOS fins against 5 NMOS give
   0.05 and 0.27 ps a stage.

Strobe split skew after the slicer changed
   Once the slicer got its own clock inverter, the split's falling-edge skew
   moved to -1.6 ps. Retuning its first inverter from 3n/2p to 3n/3p brings
   the worst skew to 1.25 ps at ss.

Capture
-------

Flop aperture and clock-to-q
   The first flop had two-fin clock inverters and a master NAND with three
   stacked NMOS fins against two PMOS fins. Its aperture was 3.2 ps and its
   clock-to-q 28.6 ps at tt, because the master input gate's NMOS turned off
   one inverter delay before its PMOS and the NAND trip point was low.
   Four-fin clock inverters, three PMOS fins and a plain output inverter with
   the reset on the slave node give 0.93 ps and 21.7 ps.

Flop operating point in reset
   A slave reset through a NAND keeper failed in a 16-instance deck with rstb
   low at time zero (singular matrix). A two-fin PMOS forcing the slave node
   high, with a plain inverter keeper, converges.

Slow regeneration
   A one-fin master keeper gave a metastability time constant of about 10 ps
   at tt. Two fins give about 7 ps for 1.5 ps more setup.

Nibble FIFO one nibble late
   The first logic testbench set ``rx_nibble`` 20 ps before each rising edge of
   ``clk_rx``, and the FIFO took it on that edge. The demux changes its pairs a
   clock-to-q after ``clkdiv`` instead, so a rising-edge FIFO takes the nibble
   of the edge before and never sees the last one. With the plant's demux
   modelled edge by edge after ``spice/demux.sp``, that capture found no gate
   position in ``bring_up_tt`` (error ``0x45``), and in ``read_write_traffic``
   no host read returned its word. Fix: the FIFO takes ``rx_nibble`` on the
   falling edge of ``clk_rx``, skips the first one after the gate opens, and hands
   the five nibbles to ``clk_tx`` through a synchronised toggle (``doc/logic.rst``).
   The gate stays open 9 periods rather than 8, because the strobe path puts the
   last falling edge of ``clk_rx`` 2.5 UI behind the pads.

Lane
----

Behavioural stand-ins stalled
   The lane was first built on behavioural stand-ins (B-sources, ideal
   switches and XSPICE flops with the blocks' ports) to prove the decks and the
   measurement. Both decks stalled within the first nanosecond, at clock
   edges, with ever smaller time steps: the hard switching of the stand-ins
   and the XSPICE bridges did not mix with the channel ladders. The stand-ins
   were dropped and the decks were closed on the transistor blocks directly,
   group by group, with 16-bit runs.

No operating point for the lane decks
   With hundreds of flops, latches and tri-stated nets, ngspice's operating
   point failed in both decks (gmin and source stepping). Every supply and
   level now ramps up from zero over 300 ps and the transient starts with
   ``uic``; the four warm-up cycles before the first burst let every block
   settle.

Lane stalled at a clock edge
   The write deck crept to a halt at 1.408 ns with a time step near 1e-24 s.
   Floating nets (unselected tap-mux branches and tri-stated legs) left the
   matrix nearly singular. ``rshunt=1e10`` ties every net to ground through
   10 Gohm, about 0.1 nA a net, and the deck runs through.

Supply ringing swamped the energy figure
   With 0.05 ohm on the on-die decoupling, the 0.2 nH package and the 200 to
   300 pF decoupling rang for several nanoseconds after power-up, and the
   16-bit run's energy window saw a net negative charge from ``vdd``. The
   decoupling now has 0.5 ohm of series resistance, near critical damping for
   this package.

Read gate timed at the DRAM
   The first read deck opened and closed the gate at the DRAM's send times, a
   channel flight (about 650 ps) too early. The gate then reset the dividers
   before the last nibble was captured, and the 16-bit run at tt lost its last
   three bits although every slicer decision was right. The gate is now timed
   at the controller's pads.

Demux pairs interleaved by index
   The first comparison interleaved the two demuxes' outputs by index, which
   only works when both dividers leave reset on the same strobe cycle. Each
   demux output bit is now placed at the slicer clock edge that decided it, and
   the bits of both slicers are merged in time.

Decks ran the machine out of memory
   ngspice keeps every node of a transient in memory unless told otherwise, so
   each 128-bit deck grew to about 4.7 GB, and six of them side by side (three
   corners) made the kernel kill the ss write deck. The decks now ``save`` only
   the vectors the measurement reads.

Eye centre estimate at the edge of a wide eye
   The coarse alignment took the first candidate bit centre with the fewest
   errors. On the 128-bit tt read eye (0.85 UI open) that was near the eye's
   left edge, so the fine eye search ran past its window and the measurement
   stopped. The estimate now takes the middle of the longest run of best
   candidates.

First burst sliced against a settling vref
   From a zero start, the Vref DAC's 0.5 pF takes up to 13 ns to settle at ss,
   and the ss read had three errors in its first burst (bits 2, 7 and 15, all
   before 4.6 ns). The DAC is static long before any read, so the read deck now
   starts vref at its code's level; the ladder's own start-up still pulls it by
   about 20 mV in the first 200 ps.

Lane cost and placement
-----------------------

First lane timed out in CI
   Each 128-bit lane deck held about 5,000 BSIM-CMG devices and ran at a 1 ps
   step, so a deck took 50 to 95 minutes depending on the host, and a
   clean-clone CI ran out of its time. The master line left the decks (its
   energy now comes from a master-only deck at the same code), the static code
   bits of each block share one kit buffer a level, the ZQ code complements are
   made once a driver instead of once a segment (``zq_code``), the slaves are
   the 32-stage ``slave_line``, and the step is 2 ps. The side-by-side runs are
   in the README.

Stimulus breakpoints took a third of the deck time
   ngspice sets a breakpoint at every corner of a PWL or pulse source, lands
   on it, and restarts at a tenth of the step after it. The write deck's four
   clock phases and its serialiser inputs set about 940 breakpoints in
   20.5 ns, so the 2 ps deck took 17,739 time points where 10,250 would do; the
   read deck's jittered DRAM edges, some 22 fs apart, gave 13,631. Every bench
   source is now a B source, whose pwl(time) sets no breakpoint, and a clock is
   one period of pwl() on the time modulo the period. A B source's pwl
   extrapolates past its last point, so both ends are held flat. Side by side
   on the first 4 ns of the tt decks of run C (one machine, both at once): the
   write deck went from 3,362 time points and 331 CPU-s to 2,056 and 233 CPU-s,
   the read deck from 2,409 and 297 to 2,048 and 245, and no saved node moved
   by more than 1.5 mV at the DRAM pad or 2.3 mV at the controller pad. Edges
   inside the strobe path moved by up to 60 mV on a 20 ps edge, about 3 ps, as
   much as the step change from 1 to 2 ps moved the strobe offsets. The whole
   128-bit decks then ran at 10,475 (write) and 10,385 (read) time points at
   tt. Their eyes moved by at most 1.2 mV and 0.003 UI against run C at tt and
   ss, with the same codes, and the ss write height ratio went from 1.195 to
   1.198.

Wall-clock limits inside the logic bench
   The logic bench's workers and the training run inside the model and lane
   benches each stopped after four minutes of wall time. Run at nice 10 on a
   loaded machine, a healthy logic bench took 24 minutes and stopped on that
   limit. Every case and every bring-up is bounded in simulated time, so these
   limits now go, and the bench's own ``minutes`` in the sign-off configuration
   stands for a hang.

Write DQS one UI apart between corners
   The write path at code 0 is longer than half a UI, so the old search used
   3/4 of the master code at tt and ss and 1/4 at ff, and the first rising DQS
   crossing after the preamble landed on bit 1 at tt. The comparison searched
   for the best shift and hid it. The DQS pattern now leaves one UI early with
   the write slave at 3/4 code_m - Kw at every corner, and the bench DRAM takes
   bit 0 on the first DQS_t rising crossing after the preamble, with no shift.

Read slave out of code at ss
   Placed from the slicer's effective sampling instant, the fixed strobe path
   at ss left about 11 LSB of read-slave code at 3/4 code_m - K. Each strobe
   edge now samples the bit two after its own, 2.5 UI later, with the read
   slave at 5/4 code_m - K, and a clamped slave code stops the lane.

Last read bit lost to the gate
   With the 2.5 UI strobe path, the gate that closed two UI after the
   postamble at the pads reset the fall demux before it had taken its last
   word, and the first 128-bit run read bit 127 as 0. The gate now stays open
   five UI past the postamble and the demux words are read one UI after their
   clkdiv edge.

Aggressor terminations on the DRAM supply
   The write deck's far-end aggressor terminations hung on the DRAM's VDDQ, so
   the energy figure counted the aggressors' termination current as the lane's.
   The aggressors now have a supply of their own.

Decoupling still charging inside the energy window
   With 0.5 ohm in series, the decoupling rang (damping factor 0.30 on VDD and
   0.37 on VDDQ) and still took up 11.5 pJ inside the 16-bit window. The
   ``decap`` block puts 4.2 ohm in series with each 100 pF unit, near critical
   damping with the package, but its 0.42 ns time constant still left the die
   supplies 12 mV high 1 ns after the ramp. The decks now warm up four cycles
   before the window opens and print what the decoupling still takes up
   (``decap_charge_pj``) and how far the supplies moved across the window
   (``supply_settling_mv``).

Write strobe late by 25 master LSB
   With Kw at 32 the first lane on the logic's codes put the write DQS 18.6 ps
   late at tt, 25.4 ps at ss and 14.1 ps at ff, and the ss write deck lost one
   bit of 128 in its 0.50 UI eye. In master LSB the three are 25.8, 24.5 and
   26.3, so the write path tracks the line as the read path does, and Kw is
   now 58 at every corner.

ff read deck stalled at 2 ps
   The ff read deck stopped on "time step too small" at 5.605 ns, reported at
   the package node of VDD, just as both aggressors switch. Raising the Newton
   iteration limit changed nothing and a 1 pF package capacitor made it stall
   earlier (3.85 ns); at a 1.5 ps step it runs through. A first fix ran a
   stalled deck once more at 1.5 ps, and a clean-clone CI still ended with no
   ff figures at all: the sign-off voids a run whose output carries an ngspice
   error, and the lane had printed the 2 ps deck's error before its rerun. A
   ``make lane CORNER=ff`` on a clean clone did the same, with every figure
   printed after the rerun and none taken. On a 6.2 ns copy of the deck every
   other change we tried also stalled, each earlier than the deck as built:
   trapezoidal integration (0.94 ns), 2 ohm across the package inductor (2.95
   ns), the Sparse solver in place of KLU (3.85 ns), 10 aF on every node (2.95
   ns), looser abstol and vntol (3.61 ns), either pad ESD device left out (3.11
   ns); a larger gmin left it at 5.605 ns. The stall moves with any change to
   the deck, because it falls on whichever slicer decision meets the step grid
   at the wrong phase, and the package node is only where ngspice reports it
   ("Lane decks stall at the slicers' decisions above 2 ps" below). The ff read
   deck now starts at 1.5 ps. A deck that stalls all the same is still run
   again at the next finer step of 2, 1.5 and 1 ps, which gives its figures for
   a look, but the error stays in the output and the sign-off voids that run.
   With the bench sources made B sources, which set no breakpoints, the 2 ps ff
   read deck still stalls, now at 3.24 ns (again at the package node of VDD),
   so it stays at 1.5 ps.

Model write eye too open at ss
   At ss the transistor write eye at the DRAM pad is 137 mV and 0.50 UI wide at
   0.7 VDDQ, with its crossings spread over about 0.3 UI, while the model gave
   199 mV and 0.72 UI (first attempt, the IBIS driver alone). tt and ff agreed
   within 13%.

   Second attempt. Sorted by the run before each edge, the ss crossings at the
   controller pad show a rise one UI after a fall 0.13 UI early against a
   settled one. A block run of the driver alone into the IBIS fixture shows
   the same: the rise after one UI crosses 19.5 ps early at ss, 5.4 ps at tt and
   2.7 ps at ff, the fall 8.1, 1.0 and 0.2 ps. The slew-controlled legs take
   longer than a UI to turn on at ss, so an edge that follows the last by one
   UI starts from a half-switched driver. IBIS V-t tables start from a settled
   driver and cannot hold this. The block runs now measure the driver's edges
   after one UI (``driver_memory``), and the model gives such edges their own
   step responses. Against the transistor eyes of the lane run at each corner,
   the ratios move from 1.46 and 1.43 to 1.24 and 1.08 at ss, 1.13 and 1.10 to
   1.09 and 1.03 at tt, and 1.07 and 1.05 to 1.06 and 1.02 at ff (height and
   width, model from the block runs of the same revision). The ss height stayed
   out: sampled at the eye centres, the transistor edges into the channel were
   slower than the model's, which takes the driver as a linear source behind
   its 0.5 VDDQ resistance.

   Third attempt. The driver is no linear source, so the source edge that the
   model works back from a V-t table depends on the fixture. An edge into the
   channel first meets the controller package's 45 ohm, not the DRAM's 60 ohm
   ODT. The IBIS file now also holds V-t tables into 45 ohm to VDDQ, the model
   takes the table nearest 45 ohm, and the driver memory is taken into 45 ohm
   too. Against the same transistor eyes the write ratios are 1.07 and 0.98 at
   tt, 1.19 and 0.97 at ss and 1.05 and 0.99 at ff, inside 0.8 to 1.2 at every
   corner, with the ss height 0.6% inside its bound.

Model write eye taller than the transistors'
   In runs N and V the model's write eye stood 8% above the lane's at every
   corner (1.084, 1.078 and 1.086 at tt, ss and ff, the same 128 bits on both).
   Short write decks (runs WA to WE, ``doc/model.rst``) ruled out the supplies
   through the package (0.56 mV of eye) and the channel, termination and
   neighbours (the model channel driven by the lane's own pad waveform gives the
   lane's far-end eye within 0.1 to 3%). They found two faults, one in the model
   and one in a block figure that it takes.

   First, an edge one UI after the last was normalised to its own first sample.
   The block run's isolated 0 begins with the first fall after idle, about 2 ps
   later than the settled fall the model takes, so the rise after it still
   carries 3% of the swing at its boundary, and the model dropped it. Its
   isolated 0s went 13 mV deeper than the lane's at the controller pad (tt).
   Fix: the edge is scaled on the settled edge's levels.

   Second, the neighbours sat 10.6 ps off the victim at tt, because the DQ path's
   lag was taken from the DQS path of the write-path run, whose edges follow each
   other by one UI and come from the strobe_split's 4 ps edges. Fix: the run
   now carries a DQ serialiser and driver of its own into 45 ohm and takes the
   lag from a settled rise and fall (8.3 ps longer at tt), for 30 CPU-s more at
   tt.

   With both the tt ratio is 1.022 (width 0.979) on the lane's 128 bits. At ss
   and ff it is still 1.073 and 1.074. There isolated 1s after one to four 0s
   sit 10 to 25 mV lower at the DRAM pad in the lane than in the model. The
   cause lies in the driver's pad waveform and is not found yet.

Decoupling at ss still charging
   With R and C both 15% up at ss, the decoupling's time constant is 0.56 ns,
   and the ss decks still moved the die supplies by 9.8 mV across the window
   and took up 21 pJ inside it. The energy row is held at tt, where the figures
   are 5.9 mV and 2.3 pJ.

Table stop rounded to six figures
   A deck prints its stop to six figures, which can round it down by a few
   parts in a million, and the table reader refused a table that ended there
   (the tt crossing at 105 C, 0.665 V). The reader now allows 1e-5 of the stop.

Block-run windows too short for doubled wire loads
   With every wire load doubled, the ss master line at its top code and the ss
   write path outlasted the windows of the taps and write-path runs. The taps run
   now waits 1.8 ps a code before its code change and the write-path run leaves
   room for a 450 ps path.

Write path spread at ss with doubled wire loads
   With every wire load doubled, the three DQS pad crossings of the ss write-path
   run spread over 19.6 ps (369.2, 349.6 and 364.2 ps from their launch edges),
   against the 10 ps that the run accepted, so the ss lane at ``wire = 2`` had no
   figures. The circuit is not at fault. Up to the driver gates the edges are
   even (the two gate edges behind each crossing come 125.0 to 125.1 ps after the
   two behind the crossing before), and the crossings part only at the pads.
   While DQS idles, DQS_t is driven low and carries the DRAM termination's current
   through the channel, and DQS_c is high and carries none. Until the far end
   answers a round trip (1.3 ns) later, DQS_t swings lower than DQS_c (0.27 to
   0.59 V against 0.34 to 0.68 V at ss), so every rising differential crossing
   comes late and every falling one early. We reran the ss deck with the launch
   1 ns later, on a quiet channel, over six or seven crossings. The rising ones
   came 21.6 ps behind the falling ones at ``wire = 1`` and 25 ps behind at
   ``wire = 2``. In the run's own window the reflections of the serialiser's
   power-up edges happen to pull them together, to 7.3 ps at ``wire = 1``, just
   inside the old bound. Runs to 4.6 ns at tt and ss with ``wire = 2`` show the
   difference (10.8 ps at tt, 25.6 ps at ss) fall to 2 and 5 ps once the round
   trip is over. The DRAM pad sees the same over the first 1.3 ns of DQS (10.3 ps
   at tt, 25.8 ps at ss), so the lane's write bursts carry it too.

   Fix: the run checks the rising and the falling crossings apart, each within
   10 ps, and lets the two differ by up to a quarter UI, because a crossing
   paired with the wrong edge is a whole UI off. The insertion still averages one
   falling and one rising crossing, where the two offsets cancel. The check
   alone moves no figure. Rerun at ss with ``wire = 1`` on the bench sources of
   run C, the insertion is 277.51 ps, as in run C, and on the B sources that
   replaced them it is 277.50 ps. At ss with ``wire = 2`` it is 356.9 ps.

Vref DAC with no operating point at 0 C, 0.735 V
   The Vref block run solves all 64 DACs in one operating point. At tt and ss at
   0 C and 0.735 V the matrix was singular at a select node of one DAC's
   transmission-gate tree, source stepping failed, and the transient operating
   point had not finished after 20 CPU-minutes. The run passes at ff at the same
   temperature and supply. The DAC is not at fault: the run had switched off
   ngspice's gmin stepping (``gminsteps=0``) to save about 15 CPU-s a corner.
   Fix: the run keeps ngspice's default order, gmin stepping first. Run side by
   side on the decks of the 0 C, 0.735 V crossing and of run C: gmin stepping
   solved the tt crossing in 34 CPU-s, and at tt, ss and ff it gives the same
   volts at every code as source stepping did (25 to 29 CPU-s there, 35 to 48
   with gmin stepping).

DQS receiver reads high at idle with R +15%
   The receiver must read low with both pins at VDDQ, because the read gate
   opens ahead of the preamble. Its 6-fin against 8-fin input pair gives it a
   built-in offset, which over the slicer bench's 16 mismatch seeds leaves a
   margin of 7.2 mV at ff. In the ``slicer`` run at ff with R and C +15% (0 C,
   0.735 V) seed 3 read high, its output at VDD with 0 V differential. Run again
   at ff with ``--at cscale=1.15`` alone, seed 3 reads low with a 7.6 mV margin,
   and with ``--at rscale=1.15`` alone it reads high, so the resistor corner is
   the cause. The tail current is mirrored from a diode fed through
   ``Rbias`` (10 kohm), so it falls by about a quarter from R -15% to R +15%.
   We expect the pair's overdrive and with it the built-in offset to fall with
   the current, but have not measured the offset against the current. Every
   other crossing read low on all 16 seeds.

   The resistor was only half of it. In that crossed-corner run the 15 seeds
   that read low tripped anywhere from 10 to 91 mV, about 23 mV rms, so the
   built-in offset of about 50 mV was too small for the spread. We then ran the
   receiver alone over the slicer bench's 16 seeds, a hand-run deck that is not
   in the repository (the same ``delvtrand`` draws, both pins at VDDQ, then
   ``dqs_c`` lowered 200 mV in 2 ns). It repeats the slicer bench, 7.5 mV at ff
   and seed 3 high at ff with R +15%. Three changes were tried in it, each with
   a grounded-gate PMOS in place of ``Rbias`` and amp driving the output nor
   directly (see "DQS receiver over its delay budget"):

   #. The 6-fin against 8-fin pair alone: 2 of 16 seeds read high at tt and ff,
      1 at ss.
   #. A 1-fin idle sink, two NMOS in series gated by both pins, on the mirror
      side: it conducts only while both pins are high, so it adds offset at idle
      and almost none at the crossing of a toggling strobe. Still 1 seed high at
      tt and ff, and 8.8 mV at ss.
   #. The mirror at 16 fins: every seed low at every corner, the least margin
      34.9 mV (tt), but 1.82 ps of duty-cycle distortion at ff. At idle the
      pair runs at a high overdrive and the slvt mirror at a low one, so a
      mirror threshold offset reaches the input larger than it is, and halving
      the mirror's offset counted most.

   Fix: a 16-fin mirror, a 2-fin idle sink and a 7-fin against 8-fin pair,
   which puts less offset on the toggling strobe. In the same run the least
   margin is 41.0, 48.1 and 43.8 mV at tt, ss and ff, and 44.3 mV at ff with
   R +15%. The ``slicer`` bench (``signoff sim``) reads every seed low, with a
   least margin of 41.9, 48.8 and 44.7 mV at tt, ss and ff and 45.0 mV at ff
   with R and C +15%. The resistor corner no longer enters, because no
   resistor is left in the block.

Read strobe duty-cycle distortion from the idle-low bias
   Fed as in the lane (bench DRAM, channel, pads, 120 ohm ODT on DQS), the
   receiver and strobe mux delayed a rising DQS edge 6.0, 7.0 and 6.6 ps more
   than a falling one at tt, ss and ff, and in the read path block run at ss the
   two strobe phases reached their clock pins 10.3 ps apart (169.4 and
   159.1 ps), so one K could not centre both slicers. Both parts of the
   idle-low bias sat in the toggling path. The idle sink still carried 5.0 uA
   of the 39.8 uA tail at the ss crossing, and the 7-fin against 8-fin pair
   moved every crossing too: at ss the distortion was 2.45 ps without the sink
   and 4.11 ps with the pair at 8:8. The datasheet's 0.46, 0.03 and 1.32 ps
   came from ideal sources, and the model assumed 2 ps.

   Fix: the pair is now 8:8 and the sink, 4 fins a device, has a third series
   device gated by ``quiet``. Two leg detectors (inverters with a trip point
   above the pads' crossing) feed a NOR whose 1-fin pull-up charges 3 fF, so
   ``quiet`` drops within a few ps of either pin going low and comes back about
   100 ps after both pins have gone high. The sink then holds the idle read
   alone and rests while DQS toggles. We ran the read path block run alone on
   this receiver (a hand-run script around ``read_clock_delay``, not in the
   repository, on the ss netlist of the ``model`` bench): the clock pins are
   now 2.75 ps apart at ss (164.85 and 162.11 ps), 0.62 ps at tt and 0.16 ps at
   ff, and ``quiet`` stays below 0.09 V at tt and 0.18 V at ff on the toggling
   strobe. The block runs now hand the rise less fall insertion to the model
   as ``dcd_ps``: 2.93 ps at ss in the ``lane`` bench's block runs, and 0.68
   and 0.21 ps at tt and ff from ``bench/blocks.py`` run alone on that
   netlist; run J's block runs at tt, ss and ff gave the same 0.68, 2.93 and
   0.21 ps. With 2.93 ps in place of the assumed 2 ps the ss statistical eye's
   width at 1e-12 is 0.619 UI (0.626 UI with 2 ps; model, on the ss lane's
   block runs, the old ``margin_ui`` definition).

   The idle read is no weaker. The ``slicer`` bench reads every seed low with
   a least margin of 46.8, 53.3 and 49.8 mV at tt, ss and ff (41.9, 48.8 and
   44.7 mV before), and ``bench/testbenches/dqs_receiver_tb.sp`` gives 86.2,
   87.0 and 94.5 mV without mismatch (82.5, 82.6 and 91.6 mV before). The idle
   current rises from 190 to 205 uA at tt in that testbench.

   The ``lane`` bench at ss on this receiver brought up K = 91 (103 in run H)
   and sampled 0.014 UI (rise slicer) and 0.022 UI (fall slicer) from the read
   eye's centre, against 0.102 UI in run H, with 0 errors both ways, a read eye
   of 220.8 mV and 0.842 UI and 4,758 CPU-s (schematic).

   At the end of a read the output now falls when ``quiet`` comes back rather
   than when the pins meet, because the pair alone has no offset left. In that
   ss lane the last strobe_t fall came 289 ps after the rise before it (a
   toggling half period is 125 ps) and 212 ps before the read gate closed.
   While the gate was open strobe_t rose 68 times and fell 68 times, once for
   each DQS edge of the preamble, the burst and the postamble, with no extra
   edge.

Lane decks at a third of their CPU
   Run Q, the tt lane on 1ec7585, took 1,765 CPU-s for the write deck, 1,898
   for the read deck and 84 for the master deck, and we looked for a way to
   bring the three down to 1,300 CPU-s a corner with every device, the 128
   bits each way and the warm-up and tail cycles kept. ngspice's accounting
   puts 86% of a deck's time in loading its devices and 2% in the matrix
   solution, at 3.2 (power-up) to 3.6 (data) Newton iterations a time point,
   so only the time points and the iterations were left to cut. Each attempt
   below ran on run Q's deck texts (tt, schematic):

   - A 3 ps step stalled the read deck at 3.1 ns with the time step too small
     at the package node of VDD, and at 3.7 ns with ``trtol=100``. An 8 ps cap
     under ngspice's own truncation control stalled the write deck at 0.66 ns
     at the same node.
   - On the first 1.5 ns of the write deck, ``reltol=3e-3`` took 4% of the
     iterations off, ``vntol=1e-4`` with ``abstol=1e-9`` 5%, and ``bypass=1``
     none. On the first 6 ns of the read deck, run beside the deck as built,
     ``vntol=1e-4`` with ``abstol=1e-9`` took 7% of the iterations and 10% of
     the CPU off (476 against 527 CPU-s), and the read eye over the first 16
     bits came out 262.64 mV against 262.68 mV at the same width, with the
     sampling instants within 0.0002 UI. An ff read deck at 1.5 ps (run J's
     ff master code and K, ZQ codes 15 and 17 as the nearest to 240 ohm) ran
     its first 6 ns in 662 against 776 CPU-s beside the deck as built, with
     the eye 275.26 mV against 275.01 mV and the sampling instants within
     0.0003 UI; at 2 ps it still stalled at 2.96 ns at the package node of
     VDD. It was not taken, because no whole deck has run with it, and the
     stall of the ff read deck moves with any change to the deck.
   - Channel ladders of 6 ps sections in place of 3 ps (109 instead of 218 a
     line) move the DQ line by 0.009 dB and 0.5 ps at 4 GHz and 0.12 dB at
     8 GHz, and took the first 8 ns of the read deck from 692 to 629 CPU-s
     (19,045 to 14,140 equations, the two runs overlapping). The whole write
     deck took 1,630 CPU-s against run Q's 1,765, but its eye came out
     195.3 mV and 0.707 UI against 199.6 mV and 0.695 UI, with the DQS offsets
     0.003 UI later, and the read eye over the first 32 bits 243.5 mV against
     249.0 mV. Both eyes are 2% lower, more than the 2 ps step moved them
     against 1 ps, so the 3 ps ladder stays.

   Only the master deck changed: it settles for three cycles and averages two
   (2.8 ns in place of 4.3 ns), 50.0 against 83.3 CPU-s side by side with the
   DLL's energy 8.49482 against 8.49479 pJ at tt. On master decks at run J's
   ss and ff codes (169 and 396) the two cycles average within 0.0007% of the
   four they replace.

   Every stall names ``xpackage_vdd.mid``, the node between the bench
   package's 0.1 ohm and 0.2 nH. Run N's tt read deck at a 3 ps step over its
   first 5 ns stalled at 3.73 ns there, and the same deck with 1 pF from that
   node to ground stalled earlier, at 3.11 ns, naming the same node (run T,
   ngspice on the deck text, schematic). A capacitor there is not the cure,
   and the node is where the step control gives up rather than the cause. The
   cause is the slicers' evaluate stack ("Lane decks stall at the slicers'
   decisions above 2 ps" below).

   The looser tolerances were then run on whole decks (run Y, ngspice on run
   N's tt deck texts with only the ``.option`` line changed, schematic). Each
   deck ran as built and with the new options at the same time on one machine,
   and every figure was taken from the outputs with the lane bench's own
   measurements on run N's codes and master table:

   ====================================  ===========  ==========================  =====================================
   tt deck, 128 bits                     as built     ``vntol=1e-4 abstol=1e-9``  the same with ``reltol=2e-3``
   ====================================  ===========  ==========================  =====================================
   read deck CPU-s                       1,695        1,641 (3.2% less)           not run
   read eye                              236.92 mV,   236.94 mV, 0.8541 UI
                                         0.8541 UI
   read sampling offsets, rise / fall    0.02457 /    0.02449 / 0.03510 UI
                                         0.03507 UI
   write deck CPU-s                      1,791        1,696 (5.3% less)           1,681 (6.1% less)
   write eye                             199.57 mV,   199.57 mV, 0.6954 UI        199.07 mV, 0.6948 UI
                                         0.6953 UI
   write DQS offsets, rise / fall        -0.03025 /   -0.03045 / +0.00978 UI      -0.02953 / +0.01059 UI
                                         +0.00990 UI
   energy, read deck changed             1.01785      1.01785 pJ/bit
                                         pJ/bit
   energy, write deck changed            1.01785      1.01784 pJ/bit              1.01784 pJ/bit
                                         pJ/bit
   ====================================  ===========  ==========================  =====================================

   Bit errors stayed 0 of 128 each way, every part of the energy moved by less
   than 0.01%, and the supply settling and decoupling charge by less than
   0.02%. The decks as built gave run N's figures to the digits printed. The
   third write run started 24 s after the other two. The 10% that the options
   took off the read deck's first 6 ns does not hold for the whole deck. No
   candidate saves the 8% we set as the least worth a change to the deck
   options, so the decks keep theirs. On run N's ff read deck text at 2 ps the
   options stall at 2.96 ns at ``xpackage_vdd.mid``, as before, so the ff read
   deck stays at 1.5 ps.

   The write deck runs no cycle that no figure reads. Its DQS reaches the DRAM
   pad for the last time at 19.57 ns, but the energy window, which the read
   gate sets for both decks, runs from 1.75 to 20.25 ns, and the supply
   settling figure averages the supplies from 20.25 ns to the stop at 20.5 ns.
   Between 19.6 and 20.25 ns the write deck still draws 3.64 pJ, 3.07 pJ of it
   from the DRAM's VDDQ through the termination on the idle-low DQS_t (run N's
   tt write table). That is 1.4% of the lane's 260.6 pJ, so a window of the
   write deck's own would move the energy figure. The warm-up cannot be
   shorter either, because the window opens 0.25 ns before the warm-up ends.

Lane decks stall at the slicers' decisions above 2 ps
   The tt read deck's 3 ps stall falls while a read slicer decides, and without
   the slicers the deck runs through (run TB below). The evaluate edge turns on
   the 40-fin tail device under the input pair and the precharge PMOS, whose
   drain nodes carry 0.15 fF of wire load and sit 10 to 20 mV above VDD from
   the clock feedthrough. At a 3 ps step the Newton iteration of that stack
   runs away within the step. ngspice then tries the step again at an eighth of
   its length, down to 3.75e-24 s, each time from the run-away values. As we
   read ngspice's ``dctran.c`` and its OSDI load, a failed step keeps its last
   iterate, the OSDI devices are evaluated there, and BSIM-CMG has no
   ``$limit``. The kit's cards (``RGEOMOD = 0``, ``RSHS = RSHD = 0``) put every
   source and drain behind the model's 1 mohm clamp on an internal node. Every
   retry meets a singular matrix, and the stall is reported at the first
   unknown out of tolerance, the bench package's ``xpackage_vdd.mid``. Which
   decision stalls depends on where the step grid falls on its evaluate edge,
   so the instant moves with any change to the deck.

   Runs TA and TB are ngspice on the tt read deck text that ``lane.read_deck``
   builds at commit 9393499 on the header, cells and codes of a ``signoff sim
   signoff/slice.toml model --corner tt`` run (run N's codes, the gate 500 ps
   ahead), with the ``tran`` line changed and the other changes named below
   (schematic):

   - Run TA, 3 ps: the deck stalls at 3.72989 ns with its stop at 3.8, 5 or
     20.5 ns (135 to 144 CPU-s), and a 3.2 ns piece runs through (95 CPU-s).
     At the last accepted point (3729.89 ps) the rise slicer's evaluate node is
     at 0.45 V and rising, and its ``drain_p`` has just come down from 0.718 to
     0.465 V. With ``set ngdebug`` every one of the 14 tries ends on a singular
     factorization, the first already at 3 ps, at internal device nodes
     (``n.xslicer_rise.nseries_p#t`` 13 times, ``xdq_odt.xpredriver.drive_b0``
     once). A ``stop when time > 3.7295n`` and ``resume`` moves the step grid,
     and the deck then runs through to 3.8 ns. With run T's 1 pF from
     ``xpackage_vdd.mid`` to ground the 3.2 ns piece also runs through
     (97 CPU-s), where run T stalled at 3.11 ns on run N's deck text.
   - Run TB, 3 ps, 20.5 ns: with both slicers replaced by 5 fF on each input,
     1 fF on the clock and 1 kohm on each output, the deck runs the whole
     20.5 ns (780 CPU-s). With the slicers back and 0.5 fF in place of 0.15 fF
     on their drain nodes it stalls at 3.98 ns (131 CPU-s).
   - Run TC, hand-run decks that are not in the repository, with the cells of
     the same model run: one or two slicers behind the strobe split, with or
     without the demuxes and the package, at a 3 ps step. Two slicers stall
     without the package, and still stall without their trim decode and
     varactors, without their output stage, without their cal switches, and
     as the bare core with the cross-coupled pairs made diodes (one strobe
     phase each). Over five strobe phases, one slicer cut down to its clock
     inverters, tail device, one input device and one precharge PMOS stalls at
     5 of 5, and still does with 1 fF on the tail or the drain node. A 500 ohm
     resistor for the input device stalls 5 of 5 and a 2 kohm resistor for the
     precharge PMOS 3 of 5, while resistors for both, a 300 ohm resistor for
     the tail device, or the tail device alone on a resistor stall 0 of 5. The
     stall needs the tail device with a second transistor stacked on it.
   - Run TD, ``signoff sim signoff/slice.toml step_probe`` at tt, ss and ff
     at commit 27973f6 (``bench/step_probe.py``: both slicers
     with their demuxes behind the strobe split and the package, 10 ns at each
     of five strobe periods from 249.7 to 251.3 ps, so that the decisions meet
     the step grid at other phases):

     ======  ========  ========  ========  ========  ======
     corner  3 ps      2.5 ps    2 ps      1.5 ps    CPU-s
     ======  ========  ========  ========  ========  ======
     tt      5 of 5    5 of 5    0 of 5    0 of 5    908
     ss      0 of 5    0 of 5    0 of 5    0 of 5    1,350
     ff      5 of 5    5 of 5    5 of 5    0 of 5    538
     ======  ========  ========  ========  ========  ======

     Every deck that stalls does so between 1.13 and 3.03 ns, within eight
     strobe periods of the first edge at 1.06 ns. The probe stalls where the
     lane does: the tt read deck runs at 2 ps and stalled at 2.5 ps in a
     16-bit run, and the ff read deck stalls at 2 ps and runs at 1.5 ps.
   - Run TE, a hand-run deck of three devices (the 2-fin precharge PMOS, a
     24-fin input device at 0.7 V and the 40-fin tail device, 0.15 fF on each
     node, both gates on an ideal evaluate ramp of 20 ps from 20 to 80%), over
     20 phases of 10 ns each at tt: 19 stall at 3 ps, 11 at 2.5 ps and none at
     2 ps. In one of them the values ngspice wrote after the stall put the
     precharge PMOS's internal source node at -1.02e4 V and the supply current
     at -1.02e7 A. Trapezoidal integration (20 of 20), ``maxord=1`` (20),
     ``itl4=200`` (20), ``gmin=1e-9`` (19), ``reltol=1e-4`` (17),
     ``vntol=1e-4`` with ``abstol=1e-9`` (19), the Sparse solver (15) and no
     ``rshunt`` (19) all stall. A copy of the kit's cards with ``rdsmod = 2``,
     which leaves out the internal source and drain nodes, stalls 2 of 20.

   Nothing on our side removes the cause. The deck options tried do not stop
   it, a larger drain capacitance does not stop it in the slicer and
   would slow every decision, and the device cards are the kit's. A 3 ps read
   deck needs a simulator that takes a failed step again from the last
   accepted point or limits the BSIM-CMG iteration. The steps stay as they
   are: 2 ps for the read decks at tt and ss and 1.5 ps at ff, the largest
   the probe finds clean at tt and ff. At ss, where the devices are slowest,
   the probe runs clean even at 3 ps, but no ss read deck at a larger step
   has been compared with 2 ps. The write deck has no slicer, and its 8 ps
   stall (0.66 ns) has not been looked into.

Whole CI over 14,000 CPU-s and 30 minutes, four attempts
   The whole ``.ci/run`` should take at most 14,000 CPU-s, so that it fits 30
   minutes on eight cores and 120 minutes on two. Run J, the clean-clone CI of
   3f36ade, took 40,711 CPU-s and 5,864 s.

   - First attempt: the model and lane benches share their block decks, the
     block runs take each deck's own step, and the dll, standby, slicer, zq
     and flow benches were cut, each side by side with the tree before it.
     Run N (clean clone of 258396e) took 27,196 CPU-s and 4,316 s.
   - Second attempt: the second circuit fault moved from the zq bench, which
     it reran at three corners (3,040 CPU-s in run N), to the delay line,
     where it reruns one range deck of the dll bench at ff (111 CPU-s in run
     V). The input-swap fault runs as ``make fault-input-swap``.
   - Third attempt: looser Newton tolerances on the lane's whole decks (3 to
     5% less, not taken, run Y) and one site of padding on every cell in the
     flow (6 to 7% less side by side, taken, run X).

   Run V (clean clone of f14f113) ended ``SIGNOFF PASS`` in 4,216 s and
   24,602 CPU-s, with every figure of every bench as in run N but the flow's.
   What remains is mostly simulation that a row reads. The lane's write and
   read decks, every device for 128 bits each way at 2 ps (1.5 ps for the ff
   read deck, which stalls at 2 ps), took 10,741 CPU-s over the three
   corners, and with the block runs, model and bring-up that give them their
   codes the three lane benches took 12,929. The flow took 2,107 CPU-s for its
   rows and 2,250 for the derate fault, and the zq bench 2,700 at three
   corners. Those alone come to 19,986 CPU-s. Getting under 14,000 would take
   another 10,600 CPU-s out, about what the lane's write and read decks cost
   in all. 86% of a deck's time is in evaluating its BSIM-CMG devices, every
   one of which the lane keeps, a 3 ps step stalls and a coarser channel moves
   the eyes by 2%. So the figure is out of reach with the lane as it is
   specified, and it stays on the open list with run V's figure.

   A fourth attempt reached the CPU figure. Every deck now runs with its
   exact parallel copies merged, which took 47% off the tt write deck and 36%
   off the read deck side by side (run AA), every bench runs its own block
   decks, and the derate fault stops after synthesis. Run AC (clean clone of
   f64a189) ended ``SIGNOFF PASS`` in 2,424 s and 11,319 CPU-s, on a host
   where the tt deck pair with its copies apart took 2,103 CPU-s against 3,264
   in run V, so part of the drop is the host. The 30 minutes were not met:
   the 19 bench runs of the spec group start at once and each took 22 to 34
   minutes beside the others, on a machine shared with two other simulation
   jobs.
   Run AE (clean clone of 3870b6d, the machine otherwise idle) then ended
   ``SIGNOFF PASS`` in 1,563 s and 10,787 CPU-s, inside both, and the item
   left the open list.

Derate stop that the sign-off could not judge
   The flow bench first stopped with exit code 2 when the derate read after
   synthesis was under 5%. The sign-off takes a command that exits non-zero
   for one that could not run and judges none of its figures, so on a copy
   with the swapped-derate fault ``flow_derate`` came out not measured rather
   than missed (run FC), and a fault caught that way does not count. Fix: the
   bench prints the figure, says that it stopped before the floorplan, and
   exits with code 0. The rows of the later steps get no figure and fail, and
   ``flow_derate`` is missed at -5% (run FB, ``doc/flow.rst``). A reading the
   bench cannot parse still ends it with an error.

Write driver budgets
--------------------

The edge figures here come from a hand-run deck that is not in the repository:
``pod_driver`` and ``pad`` into a lossless 40 ohm line with 60 ohm to VDDQ at its
far end, fed through the kit buffer with a 30 ps input edge, at a 1 ps step and
the codes nearest 240 ohm (PU/PD 27/27 at tt, 44/40 at ss, 15/17 at ff). The
pad edge is taken 20-80% of its own swing before the line's reflection returns,
and the duty-cycle distortion (DCD) is the fall delay less the rise delay at
50% of each edge's swing. On the design as it stood, this deck gave 32.3/27.9 ps
(rise/fall) at tt, 39.1/40.7 at ss and 27.2/20.3 at ff, about 0.5 ps above the
datasheet's figures, with a DCD of 2.7, 5.5 and -2.5 ps.

Pad fall follows the process
   The pull-down legs' gates are charged by small inverters, so the pad fall
   follows the devices: 20.3 ps at ff and 40.7 ps at ss, a ratio of 2.0 against
   the 1.6 that a 25 to 40 ps window allows. The pull-down code is the one
   process sensor the segment already has. Its bit 5 is set at ss (code 40)
   and clear at tt (27) and ff (17), so it now switches in extra gate drive.

   First attempt. Base leg turn-on cut to 1+1 PMOS fins, a 4+4 PMOS stack
   from VDD onto the base leg gate while bit 5 is set, and the weight-32 leg
   driven by 4+4 PMOS fins. The fall went to 55.3 ps at tt, 23.8 at ss and 38.6
   at ff, and the rise at tt to 37.4 ps.

   Second attempt. Base leg turn-on by a 2+3 fin PMOS stack and 2 fins in its
   pass gate, a 2+2 boost stack, the weight-32 leg at 3+3 PMOS and 2+2 NMOS
   fins and a 2+2 NMOS turn-off boost on bit 5. The edges were 33.8/39.3 ps at
   tt, 36.3/28.4 at ss and 29.5/27.0 at ff, but the fall now came late: a DCD of
   14.2, 23.4 and 8.1 ps.

   Third attempt. The segment's ``pd_b`` inverter was given 2 NMOS fins
   instead of 1, so the pull-down turn-on starts earlier. The DCD fell to 2.2,
   8.3 and -2.0 ps, and with the turn-off boost cut to 1+1 fins the ss DCD is
   1.9 ps. The tt fall was then 39.6 ps, 0.4 ps inside the window.

   Fix: the third attempt with the base leg's stack at 2+4 fins. The pad edges
   are 32.8/37.4 ps at tt, 35.5/27.2 at ss and 29.0/25.7 at ff, with a DCD of
   2.8, 2.1 and -1.8 ps. The margins are small at tt (fall, 2.6 ps) and ff
   (fall, 0.7 ps), because at both corners the base leg alone sets the fall,
   and its fall at tt is about 1.45 times that at ff. A code that lands just
   below 32 on a slow part (tt at 105 C, for example) gets no boost and would
   be slower than the tt figure. DC resistance does not change, because only
   gate drive was added. Into the IBIS file's 60 ohm fixture (``make ibis``)
   the falls are 32.6, 26.0 and 23.3 ps at tt, ss and ff, so under that
   lighter load the ff fall is below 25 ps. A second, smaller boost for codes
   of 24 and up, which would let the base leg turn on more slowly, has not
   been tried. With this driver and the rewritten IBIS file, the zq bench at ss
   gives 41.9 and 38.8 ohm (pull-up, pull-down) and 58.7 ohm ODT, worst of 16
   seeds, at pull-down codes 40 to 42, and the model bench at ss trains in
   5.37 us. In run G's lanes (schematic, 128 bits each way) the write eye is
   199.6 mV and 0.695 UI at tt, 190.4 mV and 0.768 UI at ss and 234.2 mV and
   0.810 UI at ff, against 207, 136 and 240 mV before, with 0 errors, and the
   model's write height over the lane's is 1.114, 1.183 and 1.059 (1.198 at ss
   before).

Segment range against step, three attempts
   The code is linear, so the step near 240 ohm at a corner is the LSB
   conductance at that corner, and every conductance scales from tt to ff by
   about 1.24 (code 0 is 433.5 ohm at tt and 348.4 ohm at ff). A 2.5% step at ff
   thus allows an LSB of at most 2.0% of the nominal conductance at tt, and 63
   LSBs above a 0.55 base reach 1.82 at most. Covering 2.1 needs the ff/tt
   ratio below 1.02. With every leg all resistor the ratio is still 1/0.85 =
   1.18 from the resistor corner alone, so the tt range cannot exceed about
   0.55 to 1.88. We ran three designs through ``bench/segment_sweep.py`` with
   ``--netlist`` pointing at a changed copy of the segment, at tt and ff.

   First attempt. Binary legs at 1.5 times their conductance (resistors divided
   by 1.5, fins times 1.5). Code 0 to 63 spans 433.5 to 112.2 ohm at tt, 0.55 to
   2.14 of nominal, but the worst step near 240 ohm is 3.43% at ff (2.84% at tt).

   Second attempt. The first, with twice the device fins and the resistors
   raised to keep each unit's resistance, so that 84% (PU) and 89% (PD) of a
   unit is resistor. The span is 0.56 to 2.16 at tt, and the ff step is 3.36%.

   Third attempt. The range read over corners: a 36-unit base and binary legs
   at 1.07 times. At tt the span is 0.60 to 1.75, at ff code 63 reaches 2.18
   (PU) and 2.09 (PD) of nominal, and the ff step is 2.47%. That misses 2.1 on
   the pull-down and leaves 0.03% of step margin, and it moves every ZQ code.

   None of these is kept. The design stays at 0.55 to 1.61 at tt with a 2.31%
   ff step. A 2.1 range with a 2.5% step needs a seventh code bit, which the
   ZQ logic's 6-step search would have to follow.

ZQ comparator and trim DAC
--------------------------

Every figure here is from the schematic. The zq figures come from ``signoff sim
signoff/slice.toml zq --corner CORNER`` over 16 mismatch seeds. The trim DAC
figures come from the slicer bench's range deck (one slicer without mismatch,
threshold at codes -15 and +15 around 0.7 VDDQ) run on changed copies of
``slicer.sp`` outside the repository, with its window widened to +-192 mV, so
they are known to +-1.5 mV.

ZQ comparator trim at the end of its range
   With the comparator deciding the ZQ node against VDDQ/2, 3 of 16 seeds at tt
   and 3 at ss kept trim magnitude 15, which ``ms_trim`` reports as a failure.
   The read slicers, at 0.7 VDDQ, trimmed within -7 to +7. At VDDQ/2 the NMOS
   input pair has little overdrive, and the spread under mismatch there
   outgrew the trim. With the select in place and the divider still at VDDQ/2,
   a short run of seeds 0 to 2 at tt gave trim codes +8, +15 and +15.

   Fix: the replicas balance at 2/3 VDDQ. Two pull-up segments drive the ZQ pin
   against the 240 ohm resistor, two more drive the replica node against one
   pull-down segment, and the reference is a 20 kohm over 40 kohm divider.
   The trim codes are -4 to +10 at tt, -5 to +12 at ss and -3 to +7 at ff, with
   none at the end of the range. The driver rows hold (pull-up, pull-down and
   ODT farthest from target: 41.11, 39.22 and 59.14 ohm at tt, 41.85, 38.83
   and 58.73 ohm at ss, 40.77, 38.99 and 58.92 ohm at ff). The trimmed
   comparator now flips 7 to 17 mV from the reference in each polarity, with
   opposite signs, which the swap averaging takes out. The flip window of the
   zq bench was widened to +-32 mV for it, with six decisions instead of four.

ZQ replica select
   The pull-down search compares the node between the pull-up and pull-down
   replicas, and the comparator had only a ZQ input. The select is now a pair
   of lvt transmission gates inside ``zq_comparator``, driven by
   ``zq_pull_down_mode``. A leaf block of its own would need a new cell entry
   in the sign-off configuration. The select sits in series on the node side of
   the swap only. With 4-fin gates the mean of the two polarities' flip levels
   lay 0 to 3.5 mV above the reference over the 16 seeds at tt, and with 16-fin
   gates -1.5 to 2 mV, so 16 fins were kept. With 4 fins the rows were 40.41,
   39.22 and 58.15 ohm at tt, 41.85, 38.83 and 57.97 at ss and 39.10, 38.99 and
   57.72 at ff (trim codes -3 to +7 there).

   The per-seed decks read the pin from a bench source of the pin's resistance.
   The path run takes the seed farthest from balance through the select onto
   five real replica segments, at the codes and in the order of the replay.
   Every pull-up step matched the replay, but in the pull-down steps both flip
   levels lay higher on the replica input than on the pin. At tt (seed 1) the
   rising flip was above 15.9 mV against a bracket of 14 to 15 mV and the
   falling one above -10.8 mV against -13 to -12 mV. At ss (seed 1) the rising
   one was above 16.9 mV against 14 to 15 mV, and at ff (seed 1) above 21.5 mV
   against 17 to 18 mV. The error does not cancel in the swap average, so the
   pull-down code can be one code off.
   We gave the replica node 200 fF, as the pin's pad, and reran the tt path
   deck. Its 24 answers did not change, so the source capacitance is not the
   cause. The bench's CPU time rose from 409, 331 and 288 CPU-s to
   822, 673 and 722 CPU-s at tt, ss and ff. About 170 CPU-s of that is the path
   run, and the rest the longer bisections and the larger replicas.

   The cause was the reference, not the replica input. We reran seed 1's tt
   deck and the tt path deck with the divider tap and the slicer inputs saved.
   At every read the replica node lay within 0.15 mV of the sweep table. The
   tap, though, started 4 to 5 mV low, because the slicer's input nets draw
   charge from its 0.5 pF at power-up, and 20 kohm over 40 kohm (13.3 kohm)
   gave it back with a 6.7 ns time constant, about the length of a deck. At the
   clock edge the tap sat 3.3 to 1.7 mV low while seed 1's flips were bisected
   (2.6 to 6 ns), but only 0.5 mV low to 0.2 mV high during the path's
   pull-down steps (9.3 to 16.8 ns). The pin flips were therefore measured
   against a low reference, and the later pull-down steps saw a higher one.
   The chip calibrates long after its tap has settled, so the per-seed decks
   were the ones in error. An initial condition on every net that hangs on the
   tap (the select node, p, n and both sense nodes) only cut the dip at the
   first read from 5.4 to 3.5 mV, because the supply ramp couples charge out as
   well.

   Fix: the divider is now 2 kohm over 4 kohm (1.33 kohm, 117 uA from VDDQ),
   so the tap settles in 0.67 ns. In seed 1's tt deck it stays within 0.6 mV
   of its settled level through the bisections, and within 0.15 mV by their
   last steps. The path run then agreed with the replay in every step at tt,
   ss and ff (0 of 24 steps outside what both ends of the flip brackets give).
   The flip levels moved up by 1 to 3 mV at tt, so the mean of the two
   polarities now lies 0.5 to 4.0 mV above the reference at tt, 0.5 to 3.5 mV
   at ss and 1.5 to 5.0 mV at ff. This is the part of the mission-mode offset
   that does not swap. The 4-fin against 16-fin comparison of the select above
   was made against the low reference and has not been repeated. The rows
   hold, with pull-up, pull-down and ODT farthest from target at 40.41, 39.22
   and 58.15 ohm at tt, 41.30, 38.83 and 57.97 ohm at ss and 39.10, 38.99 and
   57.72 ohm at ff, 16 seeds each. The bench took 705, 663 and 712 CPU-s. These
   runs were made with ``bench/zq.py --jobs 1`` on the headers and netlists
   that ``signoff sim`` had written for each corner, not through ``signoff
   sim`` itself.

Read slicer trim step against 4 mV and +-60 mV
   The plan's budget asks for +-60 mV in steps of at most 4 mV from 15 steps a
   side. That holds only with a step of exactly 4 mV at every corner. The
   varactor trim gives 3.20, 2.65 and 4.75 mV mean steps at tt, ss and ff,
   because its threshold shift scales with the core's speed.

   First attempt. Every trim varactor doubled. The thresholds at codes -15 and
   +15 are -55.5 and +88.5 mV at tt, -49.5 and +70.5 at ss and -70.5 and
   +148.5 at ff, so the ss step reaches 4.0 mV but the ff step is 7.3 mV.

   Second attempt. The varactors in lvt instead of rvt, so that they stay in
   inversion longer. The mean steps are 3.4, 2.8 and 5.0 mV, and the ff over ss
   ratio stays at 1.79 as with rvt.

   Third attempt. A resistor ladder on the vref side (30 kohm, taps 4/700 of
   VDDQ apart) in place of the varactors, run at codes -15 and +15 with the
   slicer's own trim at 0. The mean steps are 3.95, 3.75 and 4.10 mV, and the
   thresholds -62.2 and +56.2 mV at tt, -59.2 and +53.3 at ss and -65.2 and
   +57.7 at ff, so the range falls short at ss and the step is too large at ff.

   None of these is kept, and ``slicer.sp`` is unchanged. A ladder is the best
   a ratio can do, and its step still follows VDDQ, which moves by 0.735/0.665
   = 1.105 between ff and ss. No block holds an absolute reference, so 15 steps
   a side cannot meet both limits at every corner. A fifth magnitude bit
   (31 steps a side, about 3 mV at tt) would, but ``ms_trim``, the slicer's
   ports and the lane follow the 4-bit code.

DQS receiver over its delay budget
   With its wire loads the receiver took 27.8 ps at tt in
   ``bench/testbenches/dqs_receiver_tb.sp`` against a 25 ps budget. Three gates
   followed the pair: the mirror output, a restoring inverter and the gating
   nor, each with a 0.5 fF net. On a toggling strobe the tail sits near ground
   and the mirror output swings rail to rail, so the inverter is not needed. The
   pair was turned round so that amp falls when ``dqs_t`` rises, amp drives the
   nor directly, and a 1-fin inverter clocks the enable latch from amp off the
   strobe path. With the nor at 3 and 9 fins and the strobe mux below, the
   testbench gives 22.1, 29.8 and 17.4 ps at tt, ss and ff (rise), a duty-cycle
   distortion of 0.46, 0.03 and 1.32 ps, and 91 to 190 uA at tt (toggling,
   idle), 284 uA idle at ff. The deck now loads the mux with the read slave's
   first stage. Before, with the old mux and 0.5 fF behind it, it gave 27.8,
   39.3 and 20.5 ps. From the DQS pads to the slave's input the receiver and
   mux take 34.9, 48.4 and 26.3 ps at tt, ss and ff against 48.3, 70.0 and
   35.1 ps for the old pair of blocks in the new deck.

Strobe mux slower than a line stage
   The mux NANDs had 4-fin stacked NMOS and 2-fin PMOS, the drive of a 2-fin
   inverter, while the line's inverters have 5 and 6 fins. Driven by a 3-fin
   inverter and loaded by the read slave's first stage in
   ``bench/testbenches/strobe_mux_tb.sp``, the mux took 17.7, 26.3 and 12.8 ps
   at tt, ss and ff, 1.26, 1.29 and 1.23 times the stage behind it, so it did
   not scale with the line. Fix: every NAND has 10-fin stacked NMOS and 6-fin
   PMOS, the drive of the delay_stage inverter. The mux now takes 11.9, 17.0
   and 8.9 ps, 1.02, 1.01 and 1.02 times the stage behind it at tt, ss and ff,
   and 0.96 and 0.94 with doubled wire loads at tt and ss.

ZQ divider enable and the path run
   The divider's top leg now closes through a 960-fin PMOS on ``enable_b``. In
   the first bench with it, the path deck drove ``enable_b``, cal and the
   replicas' enable from one kit buffer at its low level, and
   ``signoff sim signoff/slice.toml zq --corner tt`` printed 2 of the 24 path
   steps differing from the replay, where the run before the change printed 0.
   The driver, ODT, codes and trims were unchanged (40.411, 39.22 and
   58.15 ohm). Steps 0, 10 and 17 of seed 1 answered differently from the run
   before the change, although the pin, the replica node and the tap at each
   clock edge agreed with it within 0.15 mV.

   We first took the tap for the cause. At power-up the shared buffer's output
   rises to 510 mV under the large switch gate, and at the first read (2.0 ns)
   the tap is still 1.2 mV low. Short copies of the tt path deck showed that
   this is not it: with the switch held on throughout, and in the deck from
   before the change, the tap is 1.28 mV low at the first read too. The
   node-to-tap difference at the three steps was 17.33, -9.96 and 15.80 mV, at
   most 0.13 mV from the old run. The answers put the flip level below
   15.8 mV with swap low and above -9.96 mV with swap high, where the seed deck
   brackets them at 17 to 18 and -11 to -10 mV. Both moved toward zero, so the
   slicer's own offset moved, not the reference. Full-length copies of the deck
   with only cal moved to its own buffer, or with only ``enable_b`` moved to
   its own buffer, both answered no step differently from the replay.

   Fix: ``zq_enable_b`` and cal are separate logic outputs, so the bench now
   gives each its own kit buffer, in the path deck and, apart from the select,
   in the seed decks. ``signoff sim -j 1 signoff/slice.toml zq --corner tt``
   then printed 0 of 24 path steps differing, 40.411, 39.22 and 58.15 ohm,
   the same codes and trims, and a reference settling of 5.74 ns.

DLL and standby benches
-----------------------

DLL code set below the swept worst step
   The dll bench measured both ends of pair 0 and of the last two whole pairs
   below 5/4 of the lock code, and read 1.25 ps at ss (192 to 193). The settled
   sweep of codes 160 to 211 at ss found 1.41 ps at 197 to 198, inside pair 12.
   The steps bow across a pair, and the peak moves between pairs and edges
   (fine 9 in pair 10, 12 on the rising edge of pair 11, 5 on the falling edge
   of pair 12), so no fixed position stands for a pair.

   Fix: CI measures every code of the last whole pair below 5/4 of the lock
   code, the steps at ``code_m - 1`` and at the read and write slave codes
   (reset K and Kw), and codes 0 and 752. Consecutive codes of a pair run on
   without a closed cycle, one cycle a code, so the 25 codes take 31 or 32
   gated cycles against 24 before. Over codes 160 to 211 at ss this method agrees with
   the settled sweep within 0.011 ps inside every pair and reads up to 0.08 ps
   more on the first step of a pair. At ss the bench now reads 1.406 ps (fall
   edge, 196 to 197), 0.004 ps below the settled sweep's 1.410 ps (197 to 198)
   and equal to the same method's sweep of those codes. At tt and ff it reads
   1.38 and 1.06 ps from 239 to 240 (coarse 14 to 15, the read and the write
   slave code there), against 0.88 and 0.65 ps before. Side by side the bench
   took 608 and 702 CPU-s at tt and ff against 594 and 636 CPU-s for the
   earlier set.

Standby hold not settled at ss, 0 C, 0.735 V
   At the crossing the master locks at 235, and the ``hi_odd4`` NOR of the
   coarse decode has its PMOS stack broken at both ends. Its two stack nodes
   (``hio4_s0``, ``hio4_s1``) charge through femtoampere leakage from 0.07 V
   after power-up to 0.69 V at the end of the 100 us hold, still 86 mV over the
   last 25 us. Every other node moves by less than 1 mV over that time.

   First attempt. The hold's operating point as the DC solution of the standby
   state, with the held voltages as ``.nodeset`` in place of ``.ic``. ngspice
   found singular matrices, dynamic and true gmin stepping and source stepping
   failed, and its transient operating point had not converged after 11 CPU
   minutes, so it was stopped. The nodes have almost no conductance near their
   end point, and Newton's steps there run away.

   Second attempt. A 2 ms hold at up to 2 us from the powered-up state, twenty
   times the hold. It had not ended after 5 CPU minutes (the 100 us hold takes
   about 60) and was stopped.

   Third attempt. A second 100 us hold at up to 100 ns from the end of the
   first, as a chain of holds. Its transient stayed at steps of 0.05 to 0.16 ps
   and had reached 10 ps after 2 CPU minutes, so it was stopped.

   Fix: the exit deck starts from where the moving nodes are heading. Nodes
   that move by more than 1 mV over the last quarter of the hold are
   extrapolated as a decaying exponential from half, three quarters and the
   end of the hold, or sent to the rail they move towards, within the rails.
   At the crossing both nodes go to 0.735 V, 45.8 mV above their held value,
   and ``exit_error_ps`` reads 0.0121 ps. The same hold's state without the
   extrapolation gives 0.0118 ps in a separate exit deck, so the figure does
   not depend on these nodes. Both runs used the working tree's
   ``dqs_receiver`` and ``strobe_mux`` of that hour, and the locked delay was
   274.8 ps against 292.4 ps in the earlier crossed-corner run.

Read strobe path too long at ss with doubled wire loads
   With every wire load doubled the fixed read strobe path at ss grew from
   208.5 to 294.8 ps, and the read slave had about 6 codes left against the 30
   that the plan keeps. Sampling one UI later needs 586 slave codes at ff, past
   the slave's 496, so the path had to lose at least 34 ps. The receiver and
   the mux were 95.6 ps of it, five gates behind the input pair. The changes in
   "DQS receiver over its delay budget" and "Strobe mux slower than a line
   stage" take the restoring inverter out of the path and let the mux drive the
   slave's first stage as hard as a line stage does. In the ``model`` bench at
   ss (``signoff sim``, block runs and bring-up on the model) the path from the
   DQS pads to the sampling instant is 185.3 ps at ``wire = 1`` and 252.8 ps at
   ``wire = 2``, 42.0 ps less than before. The slave's own code-0 figure falls with it
   (106.8 ps against 114.6), because its first stage now sees a sharper edge.
   Bring-up at ss with ``wire = 2`` locks the master at 99 and ends at K = 81,
   so the read slave sits at 43, no longer clamped. In master LSB the path is
   179.0 and 177.8 at the two loads, where it was 201.6 and 207. At
   ``wire = 1`` the ``model`` bench gives 129.5, 185.3 and 96.1 ps at tt, ss and
   ff, 180.2, 179.0 and 179.3 master LSB against 200.3, 201.3 and 197.0 before,
   and bring-up ends at K = 86, 86 and 91. On the tree of run G the ss lane with
   ``wire = 2`` (``bench/crossed.py --wire2 --only ss_wire2 lane``) ran with the
   read slave at 43 and 0 errors both ways, a read eye of 228.7 mV and 0.851 UI
   and a write eye of 177.4 mV and 0.714 UI (schematic).

Read sampling late at tt after the receiver change
   With the receiver and strobe mux above, the tt lane of run G sampled 0.117 UI
   from the read eye's centre, against 0.058 UI before, and ss 0.097 UI against
   0.045 UI (schematic). From the DQS pad crossing to the slicer clock pins the
   lane's read deck took 307.8 and 302.7 ps (strobe_t, strobe_c), while the block
   run, with the read slave's delay at the lane's code added, gave 297.2 and
   295.7 ps, so the model placed K 7 to 11 ps early. The block run drove the
   receiver from ideal 40 ohm sources swinging 0.25 VDDQ to VDDQ with 30 ps
   edges, and the channel delivers smaller and slower ones (0.39 to 0.89 VDDQ at
   the tt pads). The old receiver, with a restoring inverter behind its pair,
   hid most of the difference, and the new one, whose pair drives the output
   nor directly, does not.

   Fix: the read path block run now takes the DQS from the bench DRAM's 40 ohm
   drivers through the channel, into the pad cells with a calibrated 120 ohm
   ODT to VDDQ, and measures edges five to eight, past the channel's settling
   from idle. At tt, on run G's netlist, it gives 118.2 and 111.3 ps where the
   old run gave 110.8 and 109.3 ps, closing 7.4 and 2.0 ps of the 10.7 and
   7.0 ps. The rest is the lane's transistor ODT, jitter and preamble, which the
   block run leaves out.

   In run H (the whole CI on a clean clone) the lane then sampled 0.047 UI from
   the eye centre at tt, 0.102 UI at ss and 0.086 UI at ff. At ss the strobe is
   now early, the fall slicer by about 0.10 UI and the rise slicer by about
   0.06 UI (taken again from run H's read deck with the mean of the two
   slicers' sampling lags), so the channel-fed run overstates the ss path as
   much as the ideal sources understated the tt one. Its ss clock-pin figures
   for the two strobe phases differ by 10.3 ps (169.4 and 159.1 ps). The ss
   miss is 0.002 UI over the 0.1 UI stretch row, which gates nothing, and it is
   on the open list.

   Third attempt. The read path run with the lane's own ODT, a ``pod_driver``
   in ODT mode with two segments at the trained ZQ codes (44 and 39 at ss), in
   place of the 120 ohm resistor, in a copy of the tree. The ``lane`` bench's
   block runs at ss put the strobe insertion at 191.61 ps against run H's
   191.53 ps, and bring-up ended at K = 103 as in run H. The lane's codes, and
   with them its decks and figures, are then run H's, so the lane itself was
   stopped before its decks. The ODT is not the cause. What is left is that
   the block run's two strobe phases reach their clock pins 10.3 ps apart at
   ss while the lane's sampling offsets put them about 0.045 UI (5.6 ps)
   apart. The block run takes edges five to eight after the strobe starts
   from idle, while the DQS baseline is still moving through the channel's
   long tail, and the lane samples over a 16 ns burst. Measuring later edges
   is the next step; it was not run.

   Cause. The early ss strobe came from the logic bench's plant, which training
   runs on, and not from the read path block run. The plant read a sample that
   fell between 0.5 UI and (1 - w/2) UI from a bit's centre as that bit, though
   it lies outside the eye. With the 105.5 ps ss eye, a sample 63 to 70 ps early
   of its bit decided every bit of a training read right, so the K search took
   that stripe into its pass window and placed the strobe early. Fix: between
   two eyes the plant now decides against the bit that the strobe edge is meant
   to sample wherever the two bits differ, and the logic case
   ``read_between_eyes_ss`` fails every K that samples 63 to 70 ps either side
   of the ss eye centre (with the earlier plant all 13 such codes read clean).
   On the logic bench's ss block case, bring-up now ends at K = 109 and
   -0.4 ps from the eye centre, against K = 119 and -10.7 ps with the earlier
   plant (Icarus, one process). In run J (the whole CI on a clean clone, with
   the receiver change below) bring-up on fresh ss block runs ended at K = 91,
   and the ss lane sampled 0.014 UI (rise slicer) and 0.022 UI (fall slicer)
   late of the eye centre (schematic).

Read strobe late at ff
   In run J both ff slicers sample late of the read eye centre, 0.057 and
   0.058 UI (7.2 ps), inside the 0.1 UI stretch row but over the 0.05 UI we aim
   for (tt 0.022 and 0.033 UI, ss 0.014 and 0.022 UI, schematic). The two
   slicers agree to 0.3 ps and the read path run's DCD at ff is 0.21 ps, so
   this is not duty cycle but a common error of about 13 master LSB between
   the strobe insertion the block run measures (99.4 ps, 185.6 LSB) and the
   lane's. K at ff is 93, as in run H, where ff read 0.086 UI. It has had one
   attempt (the receiver change) and is on the open list.

Timing margin about the trained point
   ``margin_ui`` used to be the statistical eye's width at the ideal Vref and
   centre (0.63 to 0.64 UI in run H). Taken about the trained read slave, Vref
   and trims, as a timing margin is, it reads 0.276, 0.235 and 0.265 UI at tt,
   ss and ff in run J (model estimate), with hold the smaller side every time
   (setup 0.352, 0.364 and 0.388 UI; windows 0.628, 0.599 and 0.653 UI). The
   logic trains to the nominal eye centre, half a UI and the series switch's
   delay after the bit's DQS crossing, while the model's statistical eye is
   centred earlier (about 7 ps at ss on the block run of the change). The ss
   figure misses the 0.25 UI stretch row. Training to the model eye's own
   centre would even the two sides, but the transistor lane already samples
   0.014 to 0.058 UI late of its own eye, so that change needs lane runs at
   every corner before it is taken. It was not run.

Segment sweep too coarse for the planted base-leg fault
   To pay for the IBIS I-V run that every model and lane run now makes, the
   block runs' segment sweep went from a 5 ps to a 10 ps step, which moved no
   resistance by more than 1e-4 on the design. In run J the planted fault that
   weakens the pull-down base leg then went uncaught: with the faulty segment
   the sweep read unsettled resistances at 1 of 64 codes at tt and 3 at ff,
   the model bench stopped with an error at both corners, and only ss printed
   the failing bring-up (error 0x22), so the fault's row gave no value at two
   corners. Fix: the sweep is back at 5 ps, its step in run H, where the same
   fault was caught. In run K the ``model`` bench on a copy with the fault's
   patch printed 5.42 and 5.78 us at tt and ff and a failing 16 us at ss, and
   on the tree without it at tt the same codes, bring-up and margin as run J
   (``signoff sim``, schematic block runs and model). The whole CI was not run
   again on the fix.

Shared block decks that were never shared
   The model and lane benches first shared their block decks by a key over
   each deck's lines and the lines of every file it includes. In run M, a
   clean-clone CI of a4dea10 stopped after 24 minutes, the lane printed
   ``block_decks_reused = 0`` at all three corners and the model bench was
   running its decks again beside it. The sign-off writes the bench's name
   into the first line of the netlist it hands each bench ("The cells of bench
   model"), so every deck of one bench had a key of its own. Fix: comment and
   blank lines are left out of the key, which they do not simulate, and a test
   changes only a comment and keeps the key. On run M's tt folders the taps
   and Vref decks of the two benches now have one key each.

Shared block decks removed
   The sharing above was taken out again: benches share no results, and
   ``build/block_decks`` outlived every run and reached every fault copy.
   Every bench now runs its own block decks, and the cost is paid back by
   merging exact parallel copies in every deck (README, run AA).

Merged copies that merged a channel
   The first merge flattened ``channel_dq`` (three instances of subcircuits
   with their own parameters, kept whole) but left those instances out of the
   partition, so the nets between them had no devices and fell into one
   group: the package, board and DRAM package of DQ, DQS_t and DQS_c were
   joined, and the first 2.4 ns of the tt write deck put 324 mV more on
   ``dram_dqs_t`` than the deck as built. Fix: an instance kept whole takes
   part in the partition as a device of its own kind that never merges, so
   its nets stay apart. A test builds such a chain and checks its nets. Run
   again side by side, the same 2.4 ns moved no saved node by more than 1.3
   mV (``write_strobe_t`` at an edge) and took 52 against 109 CPU-s.
