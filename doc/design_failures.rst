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
   printed after the rerun and none taken. On a 6.2 ns copy of the deck every other change we tried
   also stalled, each earlier than the deck as built: trapezoidal integration
   (0.94 ns), 2 ohm across the package inductor (2.95 ns), the Sparse solver in
   place of KLU (3.85 ns), 10 aF on every node (2.95 ns), looser abstol and
   vntol (3.61 ns), either pad ESD device left out (3.11 ns); a larger gmin
   left it at 5.605 ns. The stall moves with any change to the deck, so no one
   device or node causes it. The ff read deck now starts at 1.5 ps. A deck that
   stalls all the same is still run again at the next finer step of 2, 1.5 and
   1 ps, which gives its figures for a look, but the error stays in the output
   and the sign-off voids that run. With the bench sources made B sources,
   which set no breakpoints, the 2 ps ff read deck still stalls, now at
   3.24 ns (again at the package node of VDD), so it stays at 1.5 ps.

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
   other crossing read low on all 16 seeds. No fix yet. A bias that does not follow
   the resistor corner, or a larger built-in offset checked against the trip at
   the toggling common mode and the receiver's delay, would remove it.
