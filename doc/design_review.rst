Design review
=============

The plan was reviewed before any design work, by reviewers who had only the
requirements and the plan, and again later by a second reading of the plan.
Each finding below has the case that failed, its severity, the fix that is now
in the design, and the test or run that covers it. "Pending" means the part
that will cover it is not built yet; every such item also stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A microstrip board adds about 10 ps of far-end crosstalk per
       neighbour, so a read at ss with both neighbours switching closes the
       eye to about 0.42 UI and 55 mV.
     - serious
     - The board is stripline with kC = kL = 0.05, so only the packages add
       FEXT. Aggressors switch in the victim's direction on its UI grid.
     - ``bench/channel.py`` prints loss, NEXT and FEXT; the lane drives both
       aggressors on the victim's grid. The read eye rows at ss are run by
       ``signoff run``. The model's statistical eyes take the neighbours
       aligned and half a UI off and keep the worse.
   * - R2
     - A write slave at a quarter of the master code adds its own code-0
       insertion, so DQS lands 0.16 UI late at tt and 0.23 UI at ss.
     - serious
     - code_w = 3/4 code_m - Kw with the DQS pattern launched one UI early
       (see D3), Kw the insertion difference in master LSBs.
     - The lane prints ``write_dqs_offset_ui``.
   * - R3
     - On a single BL16 read the last nibble needs strobe edges after the
       data, an idle DQS at 0 V differential can add an edge, and writes could
       clock the read FIFO.
     - serious
     - Gated DQS receiver with an idle-low offset, read gate opened in the
       preamble and closed after the postamble, dividers held in reset while
       gated, each decision taken on the next opposite edge, 1.5 tCK
       postamble.
     - The lane's read deck (gated DQS, preamble, postamble, every bit
       compared in the designed nibble order including the last nibble); the
       logic case ``read_write_traffic`` (a single BL16 read, back-to-back
       reads, a write between reads).
   * - R4
     - Five binary ZQ legs behind one shared resistor step 8 to 23% of 240 ohm
       near nominal, so ODT lands at 53 ohm and the driver at 35.9 ohm at ff.
     - serious
     - Every leg has its own series resistor, six binary legs plus a base
       leg, range 0.55 to 2.1 of nominal.
     - ``bench/segment_sweep.py`` prints the worst step near 240 ohm. The zq
       bench prints the worst driver and ODT after calibration.
   * - R5
     - An untrimmed ZQ comparator offset of about 24 mV leaves PU -5% and PD
       -10.5% at ss after swap averaging, and can raise a false error at ff.
     - serious
     - The ZQ comparator has its own trim DAC and is trimmed before ZQ; an
       error is raised only when the averaged code sits at a limit.
     - The ``zq`` bench: ms_zqcal's search and swap averaging on the trimmed,
       mismatched comparator over 16 seeds at every corner. The worst driver
       is 41.1 to 41.4 ohm and the worst ODT 58.0 to 59.1 ohm (schematic,
       ``signoff sim`` of each corner). With mismatch 3 of 16 seeds at tt and
       at ss trim the comparator to the end of its range, listed as
       ``zq-comparator-trim-range``.
   * - R6
     - With CK0 missing the detector rests at 0, the search takes it as the
       edge at once and reports lock.
     - serious
     - A majority of fresh 1s is required at code 0 first; codes are
       clamped; the fine search must see 1 then 0.
     - The logic cases ``no_master_clock`` and ``stuck_detector`` (stuck at 0
       and at 1), each ending in its error code.
   * - R7
     - During standby the ungated CK180 keeps the detector sampling a static
       line, and tracking drifts the strobe 23 to 33 ps off by exit.
     - serious
     - CK180 to the detector is gated with the same enable; codes freeze and
       the majority counter clears around the gate.
     - The logic case ``standby_hold`` (2 us of standby, codes unchanged).
       Pending: the standby bench.
   * - R8
     - The energy estimate left out the DQS pair, one half of which always
       draws current.
     - serious
     - DQS is counted, DQS ODT is 120 ohm on reads, idle slave lines and the
       DQS serialiser stop outside bursts.
     - The lane's ``energy_pj_per_bit`` integrates every controller supply
       and the DRAM termination supply on DQ, DQS_t and DQS_c.
   * - R9
     - The transistor lane may cost 3 to 12 times the assumed CPU second a
       bit, pushing CI past its time.
     - serious
     - Write and read decks run side by side, only the rows' bits are
       simulated, and the bench's time limit comes from a timed run.
     - The lane prints ``cpu_seconds`` and ``cpu_seconds_per_bit``; the timed
       run is in the README.
   * - R10
     - The model's strobe timing left out the strobe_mux, buffers and the
       slicer's sampling instant, so the transistor lane would sample about
       0.3 UI late at ss.
     - serious
     - The model takes one strobe parameter per corner, the delay from the
       DQS pad to the slicer's effective sampling instant.
     - The block runs measure the strobe parameter (``strobe_insertion_ps``)
       at every corner and the lane prints ``sampling_offset_ui`` at the
       slicer's effective sampling instant (see D1).
   * - R11
     - The RTL's serialiser inputs change 105 to 230 ps after CK0, inside the
       CK90 and CK180 windows, and nothing times that path.
     - serious
     - The serialiser retimes all four inputs together on CK270 before
       staggering.
     - The lane's write deck alternates bursts between launch delays of 105
       and 230 ps. The ``flow`` bench constrains the serialiser inputs to
       change 105 to 230 ps after CK0; the routed logic changes them 109.4 ps
       (fast) to 219.4 ps (slow) after it.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - Vref trained before K with K at 0 samples 0.4 UI off centre and no
       code passes.
     - minor
     - K and Kw reset to design values, a coarse K sweep comes first, no
       window is an error.
     - The logic bench's bring-up cases at tt, ss and ff.
   * - m2
     - Slicer trim at reset runs with no slicer clock and Vref at code 0.
     - minor
     - Codes clamped, Vref preset to 0.7 VDDQ for trim, trim again after
       Vref training.
     - The logic bench's bring-up cases; ms_trim runs at the preset Vref and
       again after Vref training.
   * - m3
     - The ``clk_rx`` domain gets no clock in reset, so synchronous resets
       leave unknowns.
     - minor
     - Asynchronous reset on every ``clk_rx`` and ``clk_tx`` flop.
     - The logic case ``reset_unknown`` (no strobe edges, every output
       checked for x and z): ``logic.reset_x_outputs``.
   * - m4
     - A cal switch that tied the pad to vref dragged vref toward VDDQ
       through the ODT.
     - minor
     - Series switch from the pad, shunt to vref behind it.
     - The slicer's series switch is in the lane's read path and the read eye
       is measured behind it.
   * - m5
     - Coarse codes 48 to 63 select no tap.
     - minor
     - Coarse clamped at 47.
     - ``tap_mux`` clamps; the ``dll`` bench measures the range at the top
       valid code: 402.7 ps at ff (schematic).
   * - m6
     - A binary trim search can end on either side of zero.
     - minor
     - Residual budget 5 mV, a full step plus DNL.
     - The ``slicer`` bench follows ms_trim step for step on both read
       slicers over 16 mismatch seeds: worst residual 4.5, 3.5 and 5.5 mV at
       tt, ss and ff (schematic).
   * - m7
     - DQ and DQS jitter are independent.
     - minor
     - The model and budget take the square root of two of it.
     - ``matched_strobe/model``: 1 ps rms on DQ and on DQS, 1.41 ps between
       them, in ``margin_ui``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The read gate can be placed only every 500 ps, so one position falls
       inside the preamble, and a flight time that puts a preamble edge at the
       gate opening lets jitter decide whether a runt gets through; the
       nibble order then slips by two bits between bursts.
     - serious
     - Training finds the latest passing position and opens one ``clk_tx``
       period earlier, in idle-low time at least 1 UI ahead of the preamble.
     - ms_strobe's gate search; the logic case ``flight_sweep`` (eight
       flight times over 500 ps, every one training to the same word order).
       The lane opens its gate where the logic placed it on the model.
   * - S2
     - A self-seeding PRBS checker accepts an all-zero stream from a dead
       strobe and a stream shifted by a few bits.
     - serious
     - During training the checker starts from a known seed at the first bit
       of each burst, counts missing words as errors, and sets the word
       alignment from that pattern.
     - The logic cases ``no_dqs`` (ends in "no pass window") and
       ``strobe_one_ui_off`` and ``data_one_ui_late`` (caught); the logic
       fault ``tests/faults/logic_self_seeding_checker.patch``.
   * - S3
     - Tracking can change a slave code during a burst; the binary coarse
       code passes through tap 0 on its way from 7 to 8 and the strobe
       glitches.
     - serious
     - A slave code is loaded only while that slave's strobe is stopped and
       held through the burst.
     - The logic case ``tracking_in_burst``.
   * - S4
     - With a coarse tap within about 0.5 ps of T, jitter can make the
       second vote after stepping back read 0, and the fine search then runs
       to its time-out.
     - moderate
     - After stepping back, keep stepping back until the detector reads 1,
       then start the fine search.
     - The logic case ``noisy_detector`` (a coarse tap within 0.5 ps of T).

Review of the first lane
------------------------

The first transistor lane was read as netlists, decks and waveforms, with short
decks of the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - K and the printed sampling offset used the slicer's clock pin, but each
       slicer samples through its own clock inverters about 14 ps (tt) to
       19 ps (ss) later, so the lane sampled 0.17 to 0.25 UI after the eye
       centre while it printed 0.05 to 0.09 UI.
     - serious
     - The block runs find the delay from the DQS pad to each slicer's
       effective sampling instant by sweeping a DQ step against the strobe
       with the lane's loads (``strobe_insertion_ps``). The logic places K
       from it on the model, and the lane prints ``sampling_offset_ui`` at
       that instant.
     - ``bench/blocks.py`` in the ``model`` and ``lane`` benches at every
       corner; the lane's ``sampling_offset_ui`` (stretch row).
   * - D2
     - Stepping a running line from code 255 to 256 moved an output edge by
       22 ps, because the tap select passes through a wrong value while it
       settles.
     - serious
     - ms_dllctl loads a slave code only while that slave's strobe is
       stopped and holds it through the burst.
     - The logic cases ``tracking_in_burst`` and ``retrim_hold``. ``bench/testbenches/code_step_tb.sp``
       keeps the hazard visible (``make code-step``): 27.3 ps at 255 to 256
       and 85.9 ps at 512 to 511, tt, schematic.
   * - D3
     - The write strobe sat one UI apart between corners (3/4 of the master
       code at tt and ss, 1/4 at ff), and the shift search of the comparison
       hid the one-bit slip.
     - serious
     - The DQS pattern leaves one UI early and the write slave is
       3/4 code_m - Kw at every corner, Kw a design constant. The bench DRAM
       takes bit 0 on the first DQS_t rising crossing after the preamble, and
       the read comparison checks the designed nibble order, both with no
       shift.
     - The lane's ``prbs`` rows at every corner; ``tests/test_capture.py``
       (a strobe one UI late and a nibble two bits off are caught).
   * - D4
     - The master code came from a line-delay search, but the detector flips
       19 to 32 LSB higher at tt, through its own clock gate and flop buffer.
     - moderate
     - The block runs bisect static-code decks of the gated master line and
       its detector for the flip code, and the logic locks on a plant whose
       detector flips there.
     - ``detector_flip_code`` in ``bench/blocks.py``; the logic bench's
       lock cases.
   * - D5
     - Several block outputs carried no wire load and the receiver's and
       slicer's clock nets carried 0.15 fF where strobe nets carry 0.5 fF.
     - moderate
     - Every block output has its wire load and every strobe-path net
       0.5 fF, among them the receiver's ``out``, ``amp``, ``amp_b``,
       ``gate_b``, ``out_pm`` and ``mirror``, the strobe_mux output, the
       serialiser output and the slicer's ``clock_b`` and ``evaluate``.
     - The block testbenches and the lane; the receiver is now 27.8 ps at tt
       against its 25 ps budget.
   * - D6
     - The README said every strobe-path stage was a master cell, but only
       the read slave is, and the receiver alone spreads K by several LSB.
     - moderate
     - README and datasheet state what is built, with K and the strobe
       insertion in ps and in LSB at every corner.
     - The datasheet's strobe table, from the ``lane`` runs.
   * - D7
     - The lane took its codes from transistor searches at each corner and
       opened the read gate from a fixed bench time.
     - moderate
     - The lane runs on the codes and the read-gate position that the logic
       finds on the corner's block runs and the model (``bench/train.py``).
       The receiver's idle-low read under mismatch belongs to the slicer
       bench.
     - The ``lane`` bench at every corner. The ``slicer`` bench reads the
       receiver at 0 V differential under the same 16 seeds: it reads low
       for every seed, with a worst margin of 7.2 mV at ff, listed as
       ``receiver-idle-low-margin``.
   * - D8
     - The decoupling was a bench element with 0.5 ohm in series (damping
       factor 0.30 and 0.37), and it still took up 11.5 pJ inside the 16-bit
       energy window.
     - moderate
     - ``spice/decap.sp``: 100 pF units with 4.2 ohm each, near critical
       damping with the package, two on VDD and three on VDDQ. The window
       opens four cycles after power-up, holds both bursts from preamble to
       postamble, and the lane prints what the decoupling still takes up.
     - The lane's ``decap_charge_pj`` and ``supply_settling_mv``.
   * - D9
     - A lane deck held about 5,000 devices at a 1 ps step and took 50 to 95
       minutes, so a clean-clone CI ran out of time.
     - serious
     - Master line out of the decks, one kit buffer a level for each block's
       static bits, ZQ complements once a driver, a 2 ps step from a recorded
       comparison, codes from the model with no transistor searches. Then
       bench sources that set no breakpoints (B sources), which take the
       deck's time points down to its fixed step, and every bench but the
       lane at nice 10, so the lane's chain of block runs and decks is not
       kept waiting.
     - The side-by-side runs and the CI time in the README.
   * - D10
     - Measured to the sampling instant, the fixed strobe path at ss left
       about 11 LSB of read-slave code at 3/4 code_m - K.
     - serious
     - Each strobe edge samples the bit two after its own: the read slave is
       5/4 code_m - K, and the gate opens ahead of the preamble. The logic
       clamps the slave codes and every bench stops on a clamped code.
     - The lane at ss. Pending: the doubled-wire runs.
   * - D11
     - A standby bench holding 1 us at a 1 ps step would cost about
       30,000 CPU-s a corner.
     - serious
     - Quiet standby at a coarse step, the exit at 1 ps.
     - The ``standby`` bench: 100 us of standby at a step of up to 100 ns
       (floating nodes settle within 1 mV in 0.63 us at ss, 105 C), the exit
       at 1 ps; 290 to 660 CPU-s a corner. Exit error at the 4th edge 0.006,
       0.033 and 0.005 ps at tt, ss and ff (schematic).
   * - D12
     - Benches were budgeted at 2 CPU-s a bit where a lane deck costs about
       150 CPU-s per simulated ns.
     - serious
     - Every bench is budgeted in devices times simulated time, and each
       mismatch seed is one continuous transient.
     - The ``zq``, ``slicer``, ``dll`` and ``standby`` benches, each timed at
       every corner (``doc/benches_zq_slicer.rst``,
       ``doc/benches_dll_standby.rst``); the CI time in the README.
   * - D13
     - A circuit fault on the agreement rows would rerun the whole lane at
       three corners.
     - moderate
     - The circuit fault that moves a model row is aimed at
       ``training_time`` on the ``model`` bench, and training that ends in an
       error still prints a failing ``train_us``. The other circuit fault
       breaks the master delay line and is aimed at ``dll_range``, which
       reruns one range deck of the ``dll`` bench at ff. The input-swap fault,
       which reran the ``zq`` bench at three corners, runs as ``make
       fault-input-swap``.
     - The faults' runs in ``signoff run`` (all four caught in run V); the
       delay-line fault through ``signoff sim`` in run W
       (``doc/benches_dll_standby.rst``).
   * - D14
     - Eye widths were taken at the eye's own mid level, not at the
       receiver's threshold.
     - moderate
     - The lane and the model take the write width at 0.7 VDDQ and the read
       width at vref.
     - ``tests/test_eye.py`` (a known answer where the two differ); the
       lane's and the model's eye figures.

Crossed corners and doubled wire loads
--------------------------------------

These cases come from the first runs of ``make crossed-corners`` and
``make wire2`` (tables in ``doc/datasheet.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At tt and ss at 0 C and 0.735 V the Vref block run found no operating
       point: the matrix was singular at a select node of one DAC's
       transmission-gate tree and source stepping failed.
     - moderate
     - The run had switched gmin stepping off; it now keeps ngspice's default
       order, which solves both crossings in about 35 CPU-s to the same volts
       at tt, ss and ff.
     - ``make crossed-corners``: bring-up at both crossings (datasheet).
   * - X2
     - With mismatch the ZQ comparator trims to the end of its range for up
       to 3 of 16 seeds at tt, ss and the cold crossings, which ms_trim
       reports as a failure.
     - serious
     - The replicas balance at 2/3 VDDQ against a 20 kohm over 40 kohm
       divider, where the slicer's trim reaches: trim codes -4 to +10, -5 to
       +12 and -3 to +7 at tt, ss and ff, none at a limit.
     - The ``zq`` bench prints ``trim_at_limit`` at every corner.
   * - X3
     - With doubled wire loads the ss write path's three DQS pad crossings
       spread over 19.6 ps, so the ss lane at ``wire = 2`` gave no figures.
     - moderate
     - Not the circuit: for a channel round trip after idle DQS_t swings lower
       than DQS_c, so rising crossings come late and falling ones early. The
       run checks each direction apart and averages one of each.
     - ``tests/test_blocks.py``; the ss ``wire = 2`` block runs (datasheet).
   * - X4
     - Measurement windows of the taps and write-path block runs were too
       short for the slower ss line and write path with doubled wire loads.
     - minor
     - The taps run waits 1.8 ps a code and the write-path run leaves room for
       a 450 ps path.
     - The block runs of run C at every corner; the ss ``wire2`` run reached
       the write path's spread (X3).
   * - X5
     - At ff with R and C +15% the DQS receiver reads high at idle for one
       seed of 16; the resistor corner alone does it, through the tail
       current that a resistor sets.
     - serious
     - A grounded-gate PMOS feeds the bias in place of the resistor, the
       mirror has 16 fins a side and an idle sink conducts only with both
       pins high. Every seed read low with at least 41.9 mV at tt, ss and ff
       and 45.0 mV at ff with R and C +15%. With the quiet detector of T5 the
       least margins are 46.8, 53.3 and 49.8 mV at tt, ss and ff (the R and C
       +15% crossing was not run again).
     - The ``slicer`` bench at every corner; the crossing was run again with
       ``--at rscale=1.15 --at cscale=1.15``.
   * - X6
     - At ss, 0 C, 0.735 V two unselected stack nodes of the master line's tap
       mux are still rising after the standby bench's 100 us hold.
     - minor
     - A DC solution of the standby state, a 2 ms hold and a chained hold
       all failed to run. The exit deck now starts with every node that still
       moves taken to where it heads (a decaying exponential or the rail).
       The error is 0.0121 ps with the nodes moved and 0.0118 ps without, so
       it does not depend on them.
     - The ``standby`` bench prints ``extrapolated_nodes`` at every corner;
       the crossing was run again with ``--at temp=0 --at vdd=0.735``.
   * - X7
     - With doubled wire loads at ss the fixed read strobe path takes 294.8 ps
       and T holds 99 master codes, so the read slave would sit near code 6,
       not the 30 LSB the plan keeps, and the K search settles on a clamped
       slave (K 155).
     - serious
     - The receiver's restoring inverter left the strobe path and the strobe
       mux now has a line stage's drive: the fixed path at ss with doubled wire
       loads is 252.8 ps, 42.0 ps less, and bring-up on the model puts the read
       slave at 43. A training read on a clamped read slave now fails, so no
       search can centre on clamped codes.
     - ``model`` bench at ss with ``--at wire=2``; the logic case
       ``clamped_slave_ss_wire2``; the ss lane with doubled wire loads.
   * - X8
     - With K held from tt and the master relocked, the read sampling instant
       moves by at most 0.011 UI at tt's supply and temperature ends.
     - none
     - The fixed strobe path tracks the line (matched strobe).
     - ``make drift`` (model; datasheet).
   * - X9
     - The zq bench's path run, the worst seed through the select onto real
       replica segments, finds the pull-down flip levels on the replica input
       1 to 3.5 mV above the pin's in both swap polarities, so the pull-down
       code can be one code off.
     - moderate
     - Not found yet; 200 fF on the replica node changed nothing.
     - The ``zq`` bench's ``path_differing_steps``;
       ``zq-replica-input-flip`` in ``signoff/pending``.
   * - X10
     - The dll bench's CI code set read the ss fine step at 1.25 ps where a
       sweep of codes 160 to 211 found 1.41 ps mid-pair.
     - minor
     - CI takes every code of the last whole pair below 5/4 of the lock code,
       the lock step and the slave codes, one cycle a code: 1.406 ps at ss. The
       new set also found a 1.38 ps step at tt at 239 to 240, a coarse carry.
     - The ``dll`` bench at ss and ff; ``make dll-sweep``.
   * - X11
     - Budgets of the plan that blocks missed: the receiver's delay (27.8 ps
       against 25), the strobe mux (1.26 line stages), the pad edges (19.8 ps
       fall at ff, 40.2 at ss), the segment's range (1.61 against 2.1) and the
       slicer's trim (steps 2.65 to 4.75 mV against 4, range -41 to +54 mV).
     - minor
     - Receiver 22.1 ps at tt, mux 1.02 stages, pad edges 25.7 to 37.4 ps by
       a pull-down gate boost on ZQ code bit 5. The segment range and the trim
       are out of reach with their code widths, after three attempts each
       (``doc/design_failures.rst``).
     - ``bench/testbenches``; ``budget-segment-range`` and
       ``budget-slicer-trim`` in ``signoff/pending``.
   * - X12
     - With the new receiver the tt lane sampled 0.117 UI from the read eye's
       centre (stretch row, 0.1 UI): the block run fed the receiver from ideal
       sources with larger, faster edges than the channel gives, so the model
       placed K 7 to 11 ps early.
     - moderate
     - The read path block run takes the DQS through the channel into the pads
       and a 120 ohm ODT and measures edges five to eight. Run H: 0.047, 0.102
       and 0.086 UI at tt, ss and ff, so ss now misses by 0.002 UI, early.
     - ``tests/test_blocks.py``; the lane at every corner (``read_sampling_centre``);
       ``read-sampling-centre`` in ``signoff/pending``.

Logic through the flow
----------------------

These cases come from reading the logic against the flow's constraints and the
demux's timing.

.. list-table::
   :header-rows: 1

   * - case
     - what failed
     - severity
     - fix
     - covered by
   * - L1
     - The FIFO took ``rx_nibble`` on the rising edge of ``clk_rx``, while the
       demux changes its pairs a clock-to-q after ``clkdiv``, so it took the
       pair of the edge before and never the last one. With the plant's demux
       timed after ``spice/demux.sp``, bring-up at tt found no gate position.
     - serious
     - The FIFO takes the nibble on the falling edge, skips the first one
       after the gate opens, and the gate stays open 9 periods.
     - The logic bench's cases on the timed demux, and the flow's
       ``rx_nibble`` checks.
   * - L2
     - The read FIFO was read in ``clk_tx`` with no synchroniser, relying on
       the read gate's timing.
     - serious
     - The fifth write flips a toggle that crosses into ``clk_tx`` through two
       flops; ``clk_tx`` then takes all five entries at once.
     - The logic bench (``read_write_traffic``, ``flight_sweep``) and the
       flow's 500 ps bound on every cross-clock path.
   * - L3
     - ``rst_n`` was released with no reset synchroniser in any domain.
     - moderate
     - Two-flop reset synchronisers for ``clk`` and ``clk_tx``; the ``clk_rx``
       flops leave reset only while ``clk_rx`` is stopped.
     - The reset test (no unknown output after reset) and the flow's recovery
       and removal checks.

Third review: corners, logic and figures
----------------------------------------

The landed design was read again as netlists, RTL, benches and model code, with
short decks and Icarus runs, and the tt and ss lane tables of a clean-clone CI
were re-read with separate code. T1 to T3, T10 and T12 concern the rate as the
product runs it and are not fixed yet; each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Sustained traffic. ``ms_tx`` sends one BL16 a command in seven
       ``clk_tx`` periods with its own preamble and holds ``write_busy`` four
       word cycles, so writes are at least two word cycles apart (4 Gb/s) and
       reads three (2.67 Gb/s). Three writes on consecutive word cycles put
       only 8 bits of each of the first two words on the pin, unflagged. The
       lane runs eight seamless bursts built by the bench.
     - serious
     - Not fixed. Planned: trains of back-to-back bursts, fixed write and
       read latencies, refused commands flagged, the lane driven by the
       logic's own outputs.
     - Pending (``sustained-traffic``).
   * - T2
     - Energy. The lane holds every driver enabled for the whole deck and
       parks DQS_t low into the DRAM's 60 ohm between bursts; one BL16 each
       way prints 1.533 pJ/bit at tt, over the 1.5 pJ/bit row.
     - serious
     - Not fixed. Planned: the row's figure on one BL16 write and one BL16
       read with drivers and ODT enabled only while the logic enables them.
     - Pending (``energy-single-burst``).
   * - T3
     - Read word hand-off. At three-word-cycle read spacing, for flights of
       about 420 to 920 ps, ``clk`` captures a read word on the instant it is
       overwritten; a false path hides it from STA.
     - serious
     - Not fixed (part of T1).
     - Pending (``sustained-traffic``).
   * - T4
     - K at ss. The plant returned the intended bit for a sample between
       0.5 UI and (1 - w/2) UI from its centre, outside the eye. The coarse K
       probe landed in that stripe and bring-up ended at K = 103 where the
       block figures call for 92, so the ss lane sampled 11 ps early.
     - serious
     - Outside the eye, on a transition, the plant decides against the level
       the strobe edge is meant to sample. In run J bring-up at ss ends at
       K = 91 and the ss lane samples 0.014 and 0.022 UI late (rise and fall
       slicers).
     - ``tests/test_logic.py`` (the stripe decides wrong, and did right on the
       old plant); the logic case ``read_between_eyes_ss``; the lane's
       ``sampling_offset_ui`` at ss.
   * - T5
     - DQS receiver duty cycle. Fed through the channel, the receiver and
       mux delayed a rising DQS edge 6.0 to 7.0 ps more than a falling one;
       the idle sink still carried about 12% of the tail at the crossing, so
       one K could not centre both slicers.
     - moderate
     - The idle sink has a third series device, gated by a quiet detector
       (two leg inverters into a NOR) that lets it conduct only while both
       pads idle high, and the input pair is 8:8 fins. The read path block
       run measures the rise less fall insertion (``dcd_ps``) and the model
       takes it in place of its assumed 2 ps.
     - Run J: ``dcd_ps`` 0.68, 2.93 and 0.21 ps at tt, ss and ff; both
       slicers within 0.034 UI of the eye centre at tt and ss, and 0.058 UI
       late at ff (``read-sampling-ff`` in ``signoff/pending``). The read
       path block run prints ``dcd_ps`` and passes it to the model;
       the lane prints ``sampling_offset_rise_ui`` and
       ``sampling_offset_fall_ui``; the slicer bench's idle-low read over 16
       seeds.
   * - T6
     - ``write_dqs_offset_ui`` averaged rising and falling crossings: rising
       -0.040 UI and falling -0.003 UI at tt printed 0.010 UI.
     - moderate
     - Each direction is measured apart and the worse is printed.
     - ``tests/test_lane.py`` (a waveform with a known offset per direction
       that the old mean hides); the lane's ``write_dqs_offset_rise_ui``,
       ``write_dqs_offset_fall_ui`` and ``write_dqs_offset_ui``.
   * - T7
     - ``margin_ui`` was the statistical eye's width at the ideal Vref and
       centre, not a margin about the trained sampling point.
     - moderate
     - ``margin_ui`` is the smaller of the setup and hold margins at 1e-12
       about the trained read slave, Vref and trims; the window is printed
       beside it (``doc/model.rst``).
     - ``tests/test_model_api.py`` and ``tests/test_model_stateye.py``; the
       model bench's ``margin_ui``, ``margin_setup_ui``, ``margin_hold_ui``
       and ``margin_window_ui``. Run J: 0.276, 0.235 and 0.265 UI at tt, ss
       and ff, under the 0.25 UI stretch row at ss (``timing-margin`` in
       ``signoff/pending``).
   * - T8
     - The model's driver came from the committed IBIS file, written outside
       CI at wire = 1, so a corner's or the doubled wire loads' driver never
       reached the model.
     - serious
     - The model bench writes its corner's IBIS tables into its run folder
       from the corner's header and netlist (I-V from a deck in the driver
       block runs, V-t edges from the driver memory deck), reads them back
       through pyibis-ami and builds the driver from them. ``make ibis``
       writes the release file with the same code at the three corners of
       the limits file.
     - ``tests/test_model_ibis_gen.py`` (round trip of a known table, missing
       and garbled files, corners from the limits file); the model and lane
       benches at every corner, whose ``blocks.json`` names the run's own
       IBIS file.
   * - T9
     - The model aligned its write aggressors from the IBIS V-t tables
       without the serialiser's clock-to-out, 48 ps (tt) and 67 ps (ss) off
       the lane; aligned, the model's write height falls 5 to 8%.
     - moderate
     - The write-path block run measures the DQ path's lag from the clock
       phase to the pad (``write_dq_lag_ps``) and the model places its
       aggressors from it.
     - ``tests/test_blocks.py`` and ``tests/test_model_api.py``; the lane's
       ``write_height_ratio``, 1.085, 1.122 and 1.083 at tt, ss and ff in
       run J (1.114, 1.183 and 1.059 in run H).
   * - T10
     - The reset test scanned 64 ``clk_tx`` edges, inside the START state, so
       an output going unknown in trim, ZQ or DLL lock would pass.
     - moderate
     - Not fixed. Planned: every output scanned at every ``clk_tx`` edge
       through a whole bring-up and a read train.
     - Pending (``reset-test-span``).
   * - T11
     - The ZQ replica network and the ZQ pin existed only in the zq bench,
       not as blocks of the IP; the comparator's reference divider drew
       117 uA at all times.
     - minor
     - ``spice/zq_pad.sp``, ``spice/zq_pin.sp`` and ``spice/zq_replica.sp``
       with a reason beside each size; the divider and the replicas are
       switched off by ``zq_enable_b`` outside trim and ZQ.
     - The ``zq`` bench (driver, ODT, path against replay, reference
       settling and the divider's current on and off).
   * - T12
     - The lane opened its read gate from the bench's flight constant, not
       from the logic's gate count after a read command.
     - moderate
     - Not fixed (part of T1).
     - Pending (``sustained-traffic``).
   * - T13
     - RETRIM ran the read slave on CK0 while its code still followed
       tracking, a code step on a running line as in D2.
     - moderate
     - The read code is held from the cycle before ``cal`` rises until it
       falls.
     - The logic case ``retrim_hold`` (three code changes with ``cal`` high
       on the old RTL).
   * - T14
     - The whole CI took about 40,000 CPU-s on eight cores, so a two-core
       machine would take over five hours against CI's 120 minutes.
     - serious
     - Every bench was cut where its CPU bought no figure, the second circuit
       fault reruns one dll range deck in place of three zq benches, the flow
       pads its cells, and every deck now runs with its exact parallel copies
       merged (U2) and the derate fault stops after synthesis (U3). Run V
       took 24,602 CPU-s; run AE took 10,787 CPU-s and 26 minutes
       (``doc/design_failures.rst``).
     - Every bench prints ``cpu_seconds`` and ``.ci/run`` prints the whole
       run's CPU time; run AE in the README.

Fourth review: repairs, CI cost and the house
---------------------------------------------

The landed repairs were read again beside a clean-clone CI, the lane decks were
flattened and their parallel copies counted, and the tree was read as a new
colleague would read it. U7 (the library's imports and the block interface)
and U8 (the IBIS release file as a rebuilt view) are not taken up yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Shared results. The model and lane benches shared block-deck outputs
       through ``build/block_decks``, outside the run folder that the
       sign-off empties, so entries outlived the run and reached every fault
       copy, and a reused deck printed 0 CPU-s.
     - serious
     - The sharing is removed. Every bench runs its own decks in its own run
       folder, so the model bench and the base-leg fault run their block
       decks again.
     - ``tests/test_run_folder.py`` (the segment bench under strace opens
       nothing outside its run folder, inputs, sources, kit and set-up);
       the CI's per-bench CPU in the README.
   * - U2
     - Lane cost. The tt write deck is 3,350 transistors of which 1,446 are
       distinct, the read deck 3,690 of which 2,138, because each
       ``pod_driver``'s enabled segments and predriver slices are exact
       parallel copies fed by the same level nets.
     - moderate
     - Every deck is flattened and its exact parallel copies are simulated
       once at ``m`` times their count (``matched_strobe/netlist.py``). A
       device with its own mismatch or read by name never merges, nor do the
       two sides of a latch. Run AA, the whole tt pair side by side: write
       1,000 to 529 CPU-s, read 1,103 to 708, eyes within 0.02 mV and 0.0001
       UI, energy within 5e-6 pJ/bit, every bit decision the same.
     - ``tests/test_netlist.py`` (known answers: 2 and 3 copies, an existing
       ``m``, six driver segments to one, copies that differ in a net, a
       parameter or a mismatch value, a latch, a garbled line);
       ``make merge-check``; the CI's CPU (run AE: 1,563 s and 10,787
       CPU-s).
   * - U3
     - The derate fault reran the whole flow (2,250 CPU-s) for a figure that
       the constraints fix before placement.
     - moderate
     - The flow bench reads the derate in force after synthesis, prints
       ``derate_pct`` and stops before the floorplan when the early or late
       derate is under 5% (run FB: 22 CPU-s).
     - The derate fault; ``tests/test_flow.py``; the flow's rows (run FA).
   * - U4
     - The lane's 3 ps stall was laid at the bench package's supply node,
       which is overdamped and linear; ngspice names the first unknown out of
       tolerance there.
     - minor
     - The stall falls in the read slicers' evaluate stack: as the clock
       turns the 40-fin tail device on, the Newton iteration of the tail and
       the input device or precharge PMOS on its 0.15 fF nodes runs away
       within the step, and every retry starts from the run-away values. No
       deck option, load or swap tried removes it without changing the
       design (runs TA to TE), so the read decks keep 2 ps (1.5 ps at ff).
     - ``bench/step_probe.py`` (``make step-probe``, run TD: largest clean
       step 2, 3 and 1.5 ps at tt, ss and ff); design failures note.
   * - U5
     - The receiver's idle read after a burst was shown on the lane without
       mismatch only.
     - minor
     - The slicer bench's receiver deck ends with one BL16 read burst and
       600 ps of idle and counts each seed's output edges after the last
       postamble UI. Run SA: 16 of 16 seeds fall once and make no other edge
       at tt, ss and ff.
     - ``slicer`` bench (``receiver_single_fall_seeds``,
       ``receiver_postamble_edges_max``); ``tests/test_slicer_bench.py``.
   * - U6
     - Strobe edges during the supply ramp were called harmless by reading
       only (``read_gate`` resets the demuxes, so ``clkdiv`` cannot move).
     - minor
     - The read deck counts both demuxes' ``clkdiv`` crossings from the deck
       start until the gate opens and prints the count, the highest
       ``clkdiv`` level and the strobe edges in that time. Run AA at tt: 0
       ``clkdiv`` edges (highest 208.7 mV while the supply ramps) against 3
       strobe edges.
     - lane read deck (``clkdiv_edges_before_gate``);
       ``tests/test_lane_power_up.py``.
   * - U9
     - The model's write eye height was 1.084, 1.078 and 1.086 times the
       transistors' (run V), on the same 128 bits with the same neighbours.
     - moderate
     - Two faults fixed. An edge one UI after the last was cut off at its own
       first sample, which dropped the 3% of the swing an isolated bit still
       holds (isolated 0s 13 mV too deep at tt), and the neighbours sat 8 to
       10 ps off the victim because the DQ lag came from the DQS path. The
       write-path run now has its own DQ serialiser and driver. tt is 1.022;
       ss and ff are 1.073 and 1.074 (runs WC and WE, and run AE, the
       clean-clone CI), the rest in the
       driver's pad waveform into the channel, not found.
     - ``tests/test_model_driver.py``, ``tests/test_blocks.py``; lane
       ``write_height_ratio``; pending (``write-eye-model``).
   * - U10
     - The README called every binding row met and gave 1.41 ps as the
       largest DLL step. No document gave the fine decode, the driver enables
       or held ZQ codes.
     - moderate
     - Stated in the README, datasheet and ``signoff/pending``.
     - Documents only.
