matched-strobe datasheet
========================

matched-strobe is the controller side of one DQ/DQS slice: a single-ended POD
data pin at 8 Gb/s (UI = 125 ps) with a 4 GHz forwarded differential strobe
(T = 250 ps), on ASAP7 FinFETs at 0.7 V, VDDQ = VDD. It is a pre-layout design
on predictive models. Every figure below is from the schematic (ngspice with the
kit's BSIM-CMG models, every local net at 0.15 fF and every delay-line and
strobe-tree net at 0.5 fF) and names the deck or bench that made it. Figures
from the statistical-eye model (``doc/model.rst``) are marked as such.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - R and C
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 105 C
     - +15%
   * - ff
     - ff
     - 0.735 V
     - 0 C
     - -15%

Blocks and ports
----------------

Supplies come last on every block, in the order ``vdd vddq vss``.

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - function
   * - serialiser
     - d0..d3 ck0 ck90 ck180 ck270 out
     - 4:1 on quarter-rate clocks; d0..d3 retimed together on CK270, d2 and d3
       re-latched on CK0 and CK90
   * - predriver
     - in oe odt seg_en0..5 pu_b0..5 pd0..5
     - segment gate drive: drive, ODT (pull-ups of enabled segments on) or
       high impedance
   * - pod_segment
     - pu_b pd zq_pu0..5 zq_pu_b0..5 zq_pd0..5 zq_pd_b0..5 pad
     - one 240 ohm segment, base leg and six binary legs a side, each leg with
       its own resistor
   * - zq_code
     - zq_pu0..5 zq_pd0..5 zq_pu_b0..5 zq_pd_b0..5
     - ZQ code complements, one set for the six segments of a driver
   * - pod_driver
     - in oe odt seg_en0..5 zq_pu0..5 zq_pd0..5 pad
     - parent: predriver, zq_code and six segments
   * - pad
     - pad core
     - 200 fF pad with ESD, 1 ohm to the core
   * - vref_dac
     - code0..5 vref
     - 64 steps from 0.50 to 0.95 VDDQ
   * - slicer
     - inp inn clk cal trim0..3 trim_sign q qb
     - StrongARM with SR output, series cal switch and shunt to vref, signed
       5-bit trim
   * - dqs_receiver
     - dqs_t dqs_c en out
     - gated differential receiver, idle (0 V differential) reads low
   * - strobe_mux
     - dqs ck cal out
     - NAND mux, local CK0 in cal mode
   * - delay_stage
     - in out tap
     - inverter pair with tap buffer
   * - tap_mux
     - tap0..47 coarse0..5 even odd
     - even and odd 24:1 pass-gate mux, coarse clamped at 47
   * - phase_mixer
     - even odd w0..15 out
     - 16 tri-state units
   * - delay_line
     - in coarse0..5 fine0..15 out
     - parent: 48 stages, tap_mux, phase_mixer; the master line
   * - slave_tap_mux
     - tap0..31 coarse0..5 even odd
     - even and odd 16:1 pass-gate mux, coarse clamped at 31
   * - slave_line
     - in coarse0..5 fine0..15 out
     - parent: 32 stages, slave_tap_mux, phase_mixer; the read and write
       slaves, top code 496
   * - strobe_split
     - in t c
     - complementary strobe for DQS_t/DQS_c and the two slicer clocks
   * - flop
     - d clk rstb q
     - transmission-gate master-slave flop with asynchronous reset
   * - demux
     - in strobe rstb q0 q1 clkdiv
     - parent: each decision taken on the next opposite strobe edge, divide by
       two held in reset while the strobe is gated
   * - clock_buffer
     - in out
     - restores a bench 2 GHz phase to CMOS
   * - clock_gate
     - ck en out
     - glitch-free gate for CK0 into the master and CK180 into the detector
   * - decap
     - supply
     - 100 pF of on-die decoupling with 4.2 ohm in series; two units on VDD
       and three on VDDQ damp the package resonance near critically

Block figures
-------------

Figures are from the block testbenches and runs named in each row, run by hand
at each corner; they are not signed off by a row of the specification.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - source
   * - pod_segment PU code 0 / 63 (ohm)
     - 433.5 / 149.0
     - 563.1 / 193.6
     - 348.4 / 119.7
     - ``bench/segment_sweep.py``
   * - ZQ code nearest 240 ohm, PU / PD
     - 27 / 27
     - 44 / 40
     - 15 / 17
     - ``bench/segment_sweep.py``
   * - worst step near 240 ohm
     - 1.87%
     - 1.51%
     - 2.31%
     - ``bench/segment_sweep.py``
   * - driver PU / PD at 0.5 VDDQ, six segments (ohm)
     - 40.7 / 40.9
     - 41.3 / 41.0
     - 40.7 / 40.6
     - pod_driver DC deck at the searched codes
   * - DQ ODT, four segments at 0.75 VDDQ (ohm)
     - 59.1
     - 59.1
     - 59.8
     - pod_driver DC deck
   * - pad 20-80% rise / fall into the line (ps)
     - 31.7 / 27.5
     - 38.8 / 40.2
     - 26.7 / 19.8
     - pod_driver into a 40 ohm line, 60 ohm to VDDQ
   * - serialiser worst UI width error (ps)
     - 1.28
     - 2.17
     - 0.78
     - serialiser deck at both launch delays
   * - vref step (mV), settling 0 to 63 (ns)
     - 5.0, 6.9
     - 3.7 to 5.0, 13.5
     -
     - ``bench/testbenches/vref_dac_tb.sp``
   * - slicer decision for 5 mV (ps)
     - 41.9
     - 56.3
     - 32.1
     - ``bench/testbenches/slicer_tb.sp``
   * - dqs_receiver delay, DCD (ps), current (uA)
     - 20.1, 0.46, 83 to 175
     - 26.8, 0.87, 60 to 127
     - 15.9, 0.39, 115 to 242
     - ``bench/testbenches/dqs_receiver_tb.sp``
   * - delay stage (ps)
     - 11.45
     - 16.39
     - 8.56
     - ``bench/dll_search.py`` (range over 47)
   * - DLL largest fine step (ps), four coarse pairs
     - 1.49
     - 1.97
     - 1.16
     - ``bench/dll_search.py``
   * - DLL range, code 752 less code 0 (ps)
     - 538.0
     - 770.4
     - 402.5
     - ``bench/dll_search.py``
   * - D0m, clock_gate and line at code 0 (ps)
     - 70.5
     - 102.8
     - 51.2
     - ``bench/dll_search.py``
   * - strobe_split skew (ps)
     - 0.67
     - 1.25
     - 0.37
     - ``bench/testbenches/strobe_split_tb.sp``
   * - flop aperture (ps), clock-to-q (ps)
     - 0.93, 21.7
     - 1.89, 29.9
     - 0.54, 16.7
     - flop characterisation decks

The DLL rows above are not the specification's DLL rows: those need the dll
bench, which is not built yet (see ``signoff/pending``).

Strobe placement
----------------

The read strobe samples each bit 2.5 UI after the DQS edge that starts it: the
edge that opens bit n samples bit n + 2, with the read slave at
5/4 code_m - K. The write DQS pattern leaves the serialiser one UI early and the
write slave sits at 3/4 code_m - Kw. The master code is where the phase
detector flips. The table is from ``bench/blocks.py`` (schematic) and the codes
from the logic's bring-up on those figures and the model, in the ``lane`` runs
of this revision at each corner (``signoff sim signoff/slice.toml lane``, run A
of the README). Kw is a design constant of 58 LSB: with Kw at 32, run A put the
write DQS 25.8, 24.5 and 26.3 LSB late at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - master LSB (ps), line top code less code 0 over 752
     - 0.719
     - 1.036
     - 0.536
   * - detector flip code (master code)
     - 276
     - 169
     - 396
   * - DQS pad to the slicer's sampling instant, read slave at code 0 (ps)
     - 144.0
     - 208.5
     - 105.5
   * - the same in master LSB
     - 200.3
     - 201.3
     - 197.0
   * - DQS serialiser to the DQS pads, write slave at code 0 (ps)
     - 198.7
     - 277.5
     - 152.5
   * - K trained on the model (LSB)
     - 111
     - 119
     - 107
   * - read slave code
     - 234
     - 92
     - 388
   * - write slave code (Kw = 58)
     - 149
     - 69
     - 239
   * - slave_line code 0 and top code 496 (ps)
     - 56.3, 413.2
     - 81.4, 595.3
     - 41.0, 307.1

What is built from the master line's cells is the read slave: the same stages
and phase mixer behind a 32-stage tap mux. The receiver, the strobe mux, the
strobe split and the slicer's clock inverters are not master cells. Taken
together with the slave at code 0, the fixed path still holds to 197 to 201
master LSB while it runs from 106 to 209 ps, because those stages are inverters
and NAND gates of the same flavour and load as the line's, so it tracks supply
and temperature as the line does. K is trained at each corner. The trained
values spread by 12 LSB, three times the fixed path's spread, because the
search takes the middle of a pass window about 100 LSB wide; at ss it ended
about 10 LSB above the path's own figure.

Calibration, trim, DLL and standby
----------------------------------

Each figure is from ``signoff sim signoff/slice.toml BENCH --corner CORNER`` of
the bench named, on the schematic; the mismatch benches draw 16 fixed seeds with
sigma Vth = 30 mV over the root of the fin count. How each bench follows the
logic, and its CPU time, is in ``doc/benches_zq_slicer.rst`` and
``doc/benches_dll_standby.rst``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - bench, limit
   * - driver pull-up / pull-down after ZQ, worst of 16 seeds
     - 41.11 / 41.25 ohm
     - 40.75 / 41.02 ohm
     - 40.77 / 41.43 ohm
     - ``zq``, 36 to 44 ohm
   * - ODT at 0.75 VDDQ after ZQ, worst of 16 seeds
     - 59.14 ohm
     - 57.97 ohm
     - 58.92 ohm
     - ``zq``, 54 to 66 ohm
   * - read slicer residual offset after trim, worst of 16 seeds, both slicers
     - 4.5 mV
     - 3.5 mV
     - 5.5 mV
     - ``slicer``, at most 12 mV
   * - slicer trim at codes -15 and +15, mean step (no mismatch)
     - -41.3 / +54.8 mV, 3.20 mV
     - -35.3 / +44.3 mV, 2.65 mV
     - -54.8 / +87.8 mV, 4.75 mV
     - ``slicer``
   * - DQS receiver at 0 V differential: seeds read high, smallest margin
     - 0, 20.2 mV
     - 0, 31.2 mV
     - 0, 7.2 mV
     - ``slicer``
   * - master fine step, largest over the CI code set; mixer DNL
     - 0.87 ps; 0.22 ps
     - 1.25 ps; 0.35 ps
     - 0.63 ps; 0.17 ps
     - ``dll``, at most 3 ps at ss
   * - master range, top code less code 0
     - 540.4 ps
     - 777.8 ps
     - 402.7 ps
     - ``dll``, at least 320 ps at ff
   * - strobe delay error at the 4th DQS edge after standby exit
     - 0.006 ps
     - 0.033 ps
     - 0.005 ps
     - ``standby``, at most 4 ps

The CI code set of the ``dll`` bench holds both ends of pair 0, the last two whole
pairs below 5/4 of the lock code and the top code. ``make dll-sweep CORNER=ss
FIRST=160 LAST=211`` measured every code from 160 to 211 at ss and found the
largest step mid-pair, 1.41 ps at 197 to 198, 0.16 ps above the CI figure. With
mismatch, 3 of 16 seeds at tt and 3 at ss trim the ZQ comparator to the end of its
range, which ms_trim reports as a failure; that is on the open list.

Logic flow
----------

``flow/run.sh`` takes the logic through the kit's stock OpenROAD flow in SLVT
cells (``doc/flow.rst``). Routed and extracted, with a 5% derate on every delay:

.. list-table::
   :header-rows: 1

   * - figure
     - slow (WC Liberty)
     - fast (BC Liberty)
   * - worst setup slack
     - +10.6 ps
     - +97.6 ps
   * - worst hold slack
     - +16.8 ps
     - +4.4 ps
   * - route violations
     - 0
     -
   * - serialiser inputs after CK0 (window 105 to 230 ps)
     - 219.4 ps latest
     - 109.4 ps earliest

From ``signoff sim signoff/slice.toml flow`` at four threads, 712 s.

Lane
----

The lane's figures, with the run that made them, are in the README's results
table. The eyes at tt, ``doc/plots/eye_write_tt.png`` and
``doc/plots/eye_read_tt.png``, were drawn by an earlier lane run at tt on the same
blocks with Kw at 32, whose eyes differ from the README's by under 0.2 mV.

Crossed corners
---------------

``make crossed-corners`` runs the ``model`` bench (every block run, the model
and the logic's bring-up), ``zq`` and ``slicer`` once at each crossing of the
specification's ranges (``bench/crossed.py``). The table is from its first run,
on the schematic, which shared the machine with other runs at a load of 10 to
24 and was stopped before it finished; a blank cell was not run or gave no
figures, for the reason below the table. The model run at tt, 105 C, 0.665 V
is from a second run, with the same command, after the fix named below.

.. list-table::
   :header-rows: 1

   * - crossing
     - model: bring-up, master code, K, 1e-12 margin (model)
     - zq: driver PU / PD, ODT, comparator trims at a limit
     - slicer: residual, receiver read high
   * - ss, 0 C, 0.735 V
     -
     - 40.70 / 40.86 ohm, 58.62 ohm, 3 of 16
     - 2.5 mV, 0 of 16
   * - ff, 105 C, 0.665 V
     - 5.42 us, 306, 108, 0.632 UI
     - 40.49 / 41.07 ohm, 58.06 ohm, 0 of 16
     - 5.5 mV, 0 of 16
   * - tt, 105 C, 0.665 V
     - 5.52 us, 235, 108, 0.629 UI
     - 40.75 / 40.76 ohm, 58.28 ohm, 1 of 16
     - 4.5 mV, 0 of 16
   * - tt, 0 C, 0.735 V
     -
     - 41.07 / 41.26 ohm, 59.32 ohm, 3 of 16
     - 4.5 mV, 0 of 16
   * - ff, R and C +15%
     - 5.56 us, 357, 112, 0.638 UI
     - 40.50 / 41.01 ohm, 59.22 ohm, 0 of 16
     - 4.5 mV, 0 of 16
   * - ss, R and C -15%
     - 5.30 us, 196, 107, 0.632 UI
     -
     -

Every crossing that ran kept the driver, the ODT and the slicer residual
inside their rows, and every bring-up that ran completed. The ZQ comparator's
trim reached the end of its range for up to 3 of 16 seeds at the cold and the
typical crossings, as at tt and ss (on the open list). The first ``model`` run at ss,
0 C, 0.735 V ran past its 30 minutes at that load; the one at tt, 105 C,
0.665 V stopped on a table whose stop the deck had rounded to six figures,
which the table reader now accepts, and ran again: bring-up 5.52 us, master
code 235, K 108, margin 0.629 UI (model). At tt and at ss, 0 C, 0.735 V the
Vref block run found no operating point: the matrix was singular at a select
node of one DAC's transmission-gate tree, source stepping failed, and
ngspice's transient operating point had not finished after 20 CPU-minutes, when
we stopped both runs. The same run passes at ff, 0 C, 0.735 V. The ``zq`` and
``slicer`` runs at ss with R and C -15% were not reached. The drift
case (K from tt, then tt at both supply and temperature ends with the master
relocked) and the ``dll`` and ``standby`` benches at the crossings are not run
yet.

Doubled wire loads
------------------

``make wire2`` runs the lane and the block benches at tt and ss with every wire
capacitor doubled (``--at wire=2``). Its first run covered the lane alone. At tt
(``signoff sim signoff/slice.toml lane --corner tt --at wire=2``, schematic, on
the revision before the README's run C, with the same decks) against run C:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - wire = 1 (run C)
     - wire = 2
   * - bit errors, write / read
     - 0 / 0
     - 0 / 0
   * - write eye at the DRAM pad
     - 207.3 mV, 0.712 UI
     - 194.0 mV, 0.664 UI
   * - read eye at the slicer input
     - 241.0 mV, 0.837 UI
     - 240.1 mV, 0.853 UI
   * - write DQS from the eye centre
     - 0.005 UI
     - 0.009 UI
   * - read sampling instant from the eye centre
     - 0.055 UI
     - 0.063 UI
   * - master code, K, read slave code
     - 276, 111, 234
     - 189, 113, 123
   * - energy, write and read bursts (DLL)
     - 1.01 pJ/bit (8.5 pJ)
     - 1.04 pJ/bit (11.6 pJ)
   * - model over transistors, write and read height
     - 1.07, 1.01
     - 1.12, 1.01

With doubled wire loads the master line is 46% slower a code at tt, so the same
T takes 189 codes; K moves by 2 LSB and the strobe stays within 0.063 UI of the
eye centre. At ss the lane stopped in its block runs: first on two measurement
windows that were too short for the slower line and write path, both widened
since, and then on the write path itself, whose three DQS pad crossings spread
over 19.6 ps against the 10 ps that the run accepts, so the ss lane gave no
figures and the 30 LSB of read-slave code that ss must keep with doubled wire
loads is not shown yet. The block benches (zq, slicer, dll, standby) were not
run with doubled wire loads. Both are on the open list.
