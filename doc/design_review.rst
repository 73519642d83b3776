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
       ``signoff run``. The model's half-UI-off case is pending.
   * - R2
     - A write slave at a quarter of the master code adds its own code-0
       insertion, so DQS lands 0.16 UI late at tt and 0.23 UI at ss.
     - serious
     - code_w = 1/4 code_m - Kw, with Kw the insertion difference in master
       LSBs.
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
       compared including the last nibble). The logic bench cases are
       pending.
   * - R4
     - Five binary ZQ legs behind one shared resistor step 8 to 23% of 240 ohm
       near nominal, so ODT lands at 53 ohm and the driver at 35.9 ohm at ff.
     - serious
     - Every leg has its own series resistor, six binary legs plus a base
       leg, range 0.55 to 2.1 of nominal.
     - ``bench/segment_sweep.py`` prints the worst step near 240 ohm. The zq
       rows are pending.
   * - R5
     - An untrimmed ZQ comparator offset of about 24 mV leaves PU -5% and PD
       -10.5% at ss after swap averaging, and can raise a false error at ff.
     - serious
     - The ZQ comparator has its own trim DAC and is trimmed before ZQ; an
       error is raised only when the averaged code sits at a limit.
     - Pending: the zq bench over 16 mismatch seeds.
   * - R6
     - With CK0 missing the detector rests at 0, the search takes it as the
       edge at once and reports lock.
     - serious
     - A majority of fresh 1s is required at code 0 first; codes are
       clamped; the fine search must see 1 then 0.
     - Pending: logic bench cases with CK0 off and a stuck detector.
   * - R7
     - During standby the ungated CK180 keeps the detector sampling a static
       line, and tracking drifts the strobe 23 to 33 ps off by exit.
     - serious
     - CK180 to the detector is gated with the same enable; codes freeze and
       the majority counter clears around the gate.
     - The lane's master detector runs on the gated CK180. The standby bench
       and the logic case are pending.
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
     - The lane prints ``sampling_offset_ui``. The model is pending.
   * - R11
     - The RTL's serialiser inputs change 105 to 230 ps after CK0, inside the
       CK90 and CK180 windows, and nothing times that path.
     - serious
     - The serialiser retimes all four inputs together on CK270 before
       staggering.
     - The lane's write deck alternates bursts between launch delays of 105
       and 230 ps. The flow's port constraints are pending.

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
     - Pending: logic bench.
   * - m2
     - Slicer trim at reset runs with no slicer clock and Vref at code 0.
     - minor
     - Codes clamped, Vref preset to 0.7 VDDQ for trim, trim again after
       Vref training.
     - Pending: logic bench. The lane's own trim search runs at 0.7 VDDQ.
   * - m3
     - The ``clk_rx`` domain gets no clock in reset, so synchronous resets
       leave unknowns.
     - minor
     - Asynchronous reset on every ``clk_rx`` and ``clk_tx`` flop.
     - Pending: the logic's reset test in Icarus.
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
     - ``tap_mux`` clamps; the dll bench is pending.
   * - m6
     - A binary trim search can end on either side of zero.
     - minor
     - Residual budget 5 mV, a full step plus DNL.
     - Pending: the slicer bench.
   * - m7
     - DQ and DQS jitter are independent.
     - minor
     - The model and budget take the square root of two of it.
     - Pending: the model.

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
     - The lane opens its gate in idle-low time 2 UI ahead of the preamble.
       Pending: the read-gate rule in ms_strobe and a bench sweeping the read
       flight time over 500 ps.
   * - S2
     - A self-seeding PRBS checker accepts an all-zero stream from a dead
       strobe and a stream shifted by a few bits.
     - serious
     - During training the checker starts from a known seed at the first bit
       of each burst, counts missing words as errors, and sets the word
       alignment from that pattern.
     - The lane's own comparison counts missing decisions as errors
       (``tests/test_prbs.py``). Pending: ms_prbs and its logic cases.
   * - S3
     - Tracking can change a slave code during a burst; the binary coarse
       code passes through tap 0 on its way from 7 to 8 and the strobe
       glitches.
     - serious
     - A slave code is loaded only while that slave's strobe is stopped and
       held through the burst.
     - Pending: ms_dllctl and a logic case.
   * - S4
     - With a coarse tap within about 0.5 ps of T, jitter can make the
       second vote after stepping back read 0, and the fine search then runs
       to its time-out.
     - moderate
     - After stepping back, keep stepping back until the detector reads 1,
       then start the fine search.
     - Pending: ms_dllctl and a logic case with a noisy detector.
