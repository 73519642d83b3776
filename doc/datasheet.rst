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
     - parent: predriver, zq_code and six segments. A write needs ``oe``
       with all six segments (40 ohm), and a read needs ``odt`` with
       ``seg_en0..3`` on DQ (60 ohm) and ``seg_en0..1`` on each DQS pin
       (120 ohm), as the lane decks drive them. ``ms_top`` drives neither
       ``odt`` nor ``seg_en0..5``, so the integrator must switch them, because
       static ties leave the DQ pin either a 40 ohm ODT or a 60 ohm driver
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
     - gated differential receiver with a transistor-fed bias, idle (0 V
       differential) reads low through a sink that rests while DQS toggles
   * - strobe_mux
     - dqs ck cal out
     - NAND mux at a line stage's drive, local CK0 in cal mode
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
     - parent: 48 stages, tap_mux, phase_mixer; the master line. Code
       16c + f takes c in binary on ``coarse0..5`` and f as the first n of
       ``fine0..15`` high, with n = f at an even c and 16 - f at an odd c,
       because the mixer's odd input carries tap c at an odd c and tap c + 1
       at an even c. ``ms_top`` gives f in binary, and this decode lies
       outside it
   * - slave_tap_mux
     - tap0..31 coarse0..5 even odd
     - even and odd 16:1 pass-gate mux, coarse clamped at 31
   * - slave_line
     - in coarse0..5 fine0..15 out
     - parent: 32 stages, slave_tap_mux, phase_mixer; the read and write
       slaves, top code 496, with the code and fine decode of ``delay_line``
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
   * - input_swap
     - a b swap p n
     - transmission-gate swap of the ZQ comparator's inputs
   * - zq_comparator
     - pin replica pull_down_mode swap clk cal enable_b trim0..3 trim_sign out
     - parent: select between the ZQ pin (pull-up search) and the replica
       node (pull-down search), input_swap, and a slicer with its own trim
       against a 2/3 VDDQ divider that is on while ``enable_b`` is low
   * - zq_pad
     - pin
     - 200 fF ZQ pad with ESD, no series resistor
   * - zq_pin
     - enable_b zq_pu0..5 zq_pu_b0..5 zq_pd0..5 zq_pd_b0..5 pin
     - parent: zq_pad and two pull-up replica segments, on while ``enable_b``
       is low
   * - zq_replica
     - enable_b zq_pu0..5 zq_pu_b0..5 zq_pd0..5 zq_pd_b0..5 replica
     - parent: two pull-up replica segments against one pull-down replica
       segment, on while ``enable_b`` is low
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
     - 32.8 / 37.4
     - 35.5 / 27.2
     - 29.0 / 25.7
     - ``make pad-edges`` (``bench/pad_edges.py``): pod_driver into a 40 ohm
       line, 60 ohm to VDDQ, at the codes nearest 240 ohm; pull-down code
       bit 5, set at ss alone, boosts the gate drive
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
   * - dqs_receiver rise / fall delay (ps), current toggling to idle (uA)
     - 20.5 / 22.3, 92 to 205
     - 27.7 / 30.4, 64 to 130
     - 15.9 / 17.0, 133 to 306
     - ``bench/testbenches/dqs_receiver_tb.sp`` (ideal 40 ohm sources), into
       the strobe mux and the read slave's first stage
   * - read strobe DCD, channel-fed, rise less fall insertion to the slicers'
       sampling instants (ps)
     - 0.68
     - 2.93
     - 0.21
     - read path block run (``dcd_ps``, schematic), the ``lane`` bench's
       block runs in run J; the earlier receiver's ss clock pins were 10.3 ps
       apart
   * - strobe_mux DQS to out (ps), in line stages
     - 11.9, 1.02
     - 17.0, 1.01
     - 8.9, 1.02
     - ``bench/testbenches/strobe_mux_tb.sp``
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

The DLL rows above are from the block search of ``bench/dll_search.py`` on an
earlier revision, not from the ``dll`` bench, whose figures are below.

Strobe placement
----------------

The read strobe samples each bit 2.5 UI after the DQS edge that starts it: the
edge that opens bit n samples bit n + 2, with the read slave at
5/4 code_m - K. The write DQS pattern leaves the serialiser one UI early and the
write slave sits at 3/4 code_m - Kw. The master code is where the phase
detector flips. The table is from ``bench/blocks.py`` (schematic) and the codes
from the logic's bring-up on those figures and the model, in the ``lane`` runs
of run J of the README at each corner. Kw is a design constant of 58 LSB: with
Kw at 32, run A of an earlier revision put the write DQS 25.8, 24.5 and 26.3 LSB
late at tt, ss and ff.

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
     - 133.7
     - 190.8
     - 99.4
   * - the same in master LSB
     - 185.9
     - 184.2
     - 185.6
   * - DQS serialiser to the DQS pads, write slave at code 0 (ps)
     - 198.0
     - 266.5
     - 153.2
   * - K trained on the model (LSB)
     - 96
     - 91
     - 93
   * - read slave code
     - 249
     - 120
     - 402
   * - write slave code (Kw = 58)
     - 149
     - 69
     - 239
   * - read slave_line at code 0, measured in its lane behind the strobe mux
       (ps), and its master line's code 0
     - 53.84, 53.78
     - 77.82, 77.68
     - 39.33, 39.35
   * - read slave_line at code 496 (ps), the master's table moved by the
       code-0 difference
     - 410.82
     - 591.67
     - 305.43

What is built from the master line's cells is the read slave: the same stages
and phase mixer behind a 32-stage tap mux. The receiver, the strobe mux, the
strobe split and the slicer's clock inverters are not master cells. Taken
together with the slave at code 0, the fixed path holds to 184.2 to 185.9
master LSB while it runs from 99 to 191 ps, because those stages are inverters
and NAND gates of the same flavour and load as the line's, and the strobe mux
has a line stage's drive, so it tracks supply and temperature as the line does.
Before the receiver and mux changes of ``doc/design_failures.rst`` ("DQS
receiver over its delay budget", "Strobe mux slower than a line stage") it
spread over 197 to 201 LSB and took 106 to 209 ps. The DQS of the read path
run comes from the bench DRAM through the channel into the pads and a 120 ohm
ODT, as in the lane; with ideal sources at the pads (run G) the path read 129.5,
185.3 and 96.1 ps. K is trained at each corner and ends at 96, 91 and 93 in
run J. Run H's K of 103 at ss came from the logic bench's plant, which used to
read a sample between two eyes as the bit it was meant for, so the K search
took a stripe outside the eye into its pass window (``doc/design_failures.rst``).
The ss write path at code 0 is
11 ps shorter than before, because the pull-down code's bit 5 now boosts the
driver's gate drive at ss.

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
     - 40.41 / 39.22 ohm
     - 41.30 / 38.83 ohm
     - 39.10 / 38.99 ohm
     - ``zq``, 36 to 44 ohm
   * - ODT at 0.75 VDDQ after ZQ, worst of 16 seeds
     - 58.15 ohm
     - 57.97 ohm
     - 57.72 ohm
     - ``zq``, 54 to 66 ohm
   * - ZQ comparator trim codes over 16 seeds; path run steps that differ
     - -4 to +10; 0 of 24
     - -5 to +12; 0 of 24
     - -3 to +7; 0 of 24
     - ``zq``, none at the end of the range
   * - read slicer residual offset after trim, worst of 16 seeds, both slicers
     - 4.5 mV
     - 3.5 mV
     - 4.5 mV
     - ``slicer``, at most 12 mV
   * - slicer trim at codes -15 and +15, mean step (no mismatch)
     - -41.3 / +54.8 mV, 3.20 mV
     - -35.3 / +44.3 mV, 2.65 mV
     - -54.8 / +87.8 mV, 4.75 mV
     - ``slicer``
   * - DQS receiver at 0 V differential: seeds read high, smallest margin
     - 0, 46.8 mV
     - 0, 53.3 mV
     - 0, 49.8 mV
     - ``slicer``
   * - DQS receiver after a read burst: seeds that fall once and make no other
       edge; latest fall after both pins are back at VDDQ
     - 16 of 16; 170.5 ps
     - 16 of 16; 256.3 ps
     - 16 of 16; 109.0 ps
     - ``slicer`` (run SA)
   * - master fine step, largest over the CI code set (codes); mixer DNL
     - 1.38 ps (239 to 240); 0.12 ps
     - 1.41 ps (196 to 197); 0.16 ps
     - 1.06 ps (239 to 240); 0.14 ps
     - ``dll``, at most 3 ps at ss
   * - master range, top code less code 0
     - 540.7 ps
     - 778.3 ps
     - 402.8 ps
     - ``dll``, at least 320 ps at ff
   * - strobe delay error at the 4th DQS edge after standby exit
     - 0.002 ps
     - 0.012 ps
     - 0.006 ps
     - ``standby``, at most 4 ps

Every figure in the table is from run J of the README (``signoff run``, the
whole CI on a clean clone), except the ZQ trim code ranges, the ``dll``
column at tt and the receiver after a read burst. That row is run SA,
``signoff sim signoff/slice.toml slicer`` at tt, ss and ff on commit 463b83e
(schematic). It printed the residual offsets, the seeds reading high and the
smallest idle-low margins of the table to the digits given. The ZQ trim ranges
are run H's: run J prints no code at the end of the range (``trim_at_limit`` 0
at every corner) but not the ranges themselves.
CI does not run the ``dll`` bench at tt, and that column is from
``signoff sim signoff/slice.toml dll --corner tt`` on the blocks of run H. The CI code set of the ``dll`` bench takes codes 0 and 752, the lock
step, the read and write slave codes at the reset K and Kw, and every code of
the last whole pair below 5/4 of the lock code (``doc/benches_dll_standby.rst``).
``make dll-sweep CORNER=ss FIRST=160 LAST=211`` measured every code from 160 to
211 at ss, settled, and found the largest step mid-pair, 1.41 ps at 197 to 198;
the CI set reads 1.406 ps at 196 to 197. At tt and ff the largest step is at 239
to 240, a coarse carry, which the earlier set never measured. The ZQ replicas
balance at 2/3 VDDQ, where the comparator's trim covers every seed. The
comparator's divider (2 kohm over 4 kohm) and the replicas are on only while
the logic trims the comparators or runs ZQ (``zq_enable_b`` low). Then the
comparator draws 116.7 uA from VDDQ, and outside calibration 0.17 uA at tt and
3.1 uA at ss, 105 C (schematic, the zq bench's reference deck in run J). The replicas carry about
1.9 mA on each of their two paths at balance (2/3 VDDQ across 240 ohm), and
nothing outside calibration.

``ms_zqcal`` finds the ZQ codes at bring-up and on ``CONTROL.restart`` and then
holds them. Part of each leg's resistance is transistor, so a held code moves
with temperature and supply, and ``CONTROL.restart`` must be written after
either has moved. The ZQ rows above hold after a calibration at the corner
itself.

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
     - +13.4 ps
     - +87.9 ps
   * - worst hold slack
     - +23.8 ps
     - +3.3 ps
   * - route violations
     - 0
     -
   * - serialiser inputs after CK0 (window 105 to 230 ps)
     - 216.6 ps latest
     - 108.3 ps earliest

The slacks are run V's ``flow`` bench (the clean-clone CI of f14f113, four
threads), with every cell padded by one site in placement. The serialiser
input times are run X's, the ``signoff sim`` run of the same settings, whose
slacks run V repeated to the digits printed (``doc/flow.rst``). The fast hold
slack, 3.3 ps, is thin but positive; it is the earliest ``tx_data[2]`` change
against the serialiser window's 105 ps after CK0.

Lane
----

The lane's figures, with the run that made them, are in the README's results
table. The eyes at tt, ``doc/plots/eye_write_tt.png`` and
``doc/plots/eye_read_tt.png``, were drawn by an earlier lane run at tt on the same
blocks with Kw at 32, whose eyes differ from the README's by under 0.2 mV.

The strobe nodes can move while the supplies ramp, before the read gate opens
(in run J ``strobe_t`` and ``strobe_c`` rose once at tt and ff and twice at
ss). The read gate is each demux's ``rstb`` and the divider's flops reset
asynchronously, so ``clkdiv`` must stay low until the gate opens. The read
deck counts the crossings of half the supply from the start of the deck to the
gate's opening, on both demuxes' ``clkdiv`` (``clkdiv_edges_before_gate``,
which must be 0) and on ``strobe_t`` and ``strobe_c``
(``strobe_edges_before_gate``), and prints the highest ``clkdiv`` level in that
time (``clkdiv_before_gate_max_mv``). An edge at the very instant the gate
opens counts as before it. In run AC of the README (the whole CI on a clean
clone of f64a189, schematic) neither ``clkdiv`` moved before the gate opened
at tt, ss or ff, while the strobe legs crossed half the supply 3, 7 and 3
times, and the highest ``clkdiv`` level before the gate was 208.7, 231.9 and
200.9 mV, under half the corner's supply.

Crossed corners
---------------

``make crossed-corners`` runs the ``model`` bench (every block run, the model
and the logic's bring-up), ``zq``, ``slicer``, ``dll`` and ``standby`` once at
each crossing of the specification's ranges (``bench/crossed.py``, where
``--only NAME`` picks crossings). Every figure is from the schematic except the
model column, which is the logic and the model on that crossing's block runs.
The table is from the revision before the present receiver, strobe mux, driver
slew boost, ZQ comparator and dll code set, and was not run again on them; the
two crossings that failed were run again on the new blocks (below). The table
joins two runs, both on a machine shared with other runs. The first,
at a load of 10 to 24, was stopped before it finished. The second, at a load of
23 to 45 and on the revision with the Vref fix below, ran what the first had
left: ``model`` at both 0 C, 0.735 V crossings, ``zq`` and ``slicer`` at ss with
R and C -15%, and ``dll`` and ``standby`` at all six crossings, two or three
benches at once. It also ran ``model`` at tt, 105 C, 0.665 V again for the case
below, and printed the same figures as the first run's rerun after the table
fix named below.

.. list-table::
   :header-rows: 1

   * - crossing
     - model: bring-up, master code, K, 1e-12 margin (model)
     - zq: driver PU / PD, ODT, comparator trims at a limit
     - slicer: residual, receiver read high
     - dll: fine step, range
     - standby: error at the 4th edge
   * - ss, 0 C, 0.735 V
     - 5.52 us, 235, 108, 0.633 UI
     - 40.70 / 40.86 ohm, 58.62 ohm, 3 of 16
     - 2.5 mV, 0 of 16
     - 0.95 ps, 614.0 ps
     - 0.017 ps
   * - ff, 105 C, 0.665 V
     - 5.42 us, 306, 108, 0.632 UI
     - 40.49 / 41.07 ohm, 58.06 ohm, 0 of 16
     - 5.5 mV, 0 of 16
     - 1.36 ps, 499.8 ps
     - 0.003 ps
   * - tt, 105 C, 0.665 V
     - 5.52 us, 235, 108, 0.629 UI
     - 40.75 / 40.76 ohm, 58.28 ohm, 1 of 16
     - 4.5 mV, 0 of 16
     - 0.96 ps, 616.2 ps
     - 0.020 ps
   * - tt, 0 C, 0.735 V
     - 5.56 us, 312, 108, 0.637 UI
     - 41.07 / 41.26 ohm, 59.32 ohm, 3 of 16
     - 4.5 mV, 0 of 16
     - 1.30 ps, 491.6 ps
     - 0.002 ps
   * - ff, R and C +15%
     - 5.56 us, 357, 112, 0.638 UI
     - 40.50 / 41.01 ohm, 59.22 ohm, 0 of 16
     - 4.5 mV, 1 of 16
     - 0.66 ps, 439.0 ps
     - 0.0004 ps
   * - ss, R and C -15%
     - 5.30 us, 196, 107, 0.632 UI
     - 40.47 / 41.11 ohm, 56.12 ohm, 3 of 16
     - 2.5 mV, 0 of 16
     - 1.90 ps, 700.9 ps
     - 0.034 ps

Every crossing keeps every row that these benches print inside the
specification's limits: driver 36 to 44 ohm, ODT 54 to 66 ohm, slicer residual
at most 12 mV, bring-up within 8 us, fine step at most 3 ps, range at least
320 ps and the standby error at most 4 ps (in CI the DLL rows are held at ss
and ff alone). The closest are the ODT at ss with R and C -15%, 2.1 ohm inside
its limit, and the fine step there, 1.90 ps against 1.25 ps at ss, with a mixer
DNL of 0.72 ps. The ZQ comparator's trim reached the end of its range for up to
3 of 16 seeds at the cold crossings, at tt, 105 C, 0.665 V and at ss with R and
C -15%, as at tt and ss (on the open list). The dll and standby benches find
the same lock codes as the logic's bring-up on the model at every crossing.

One block failed at a crossing. At ff with R and C +15% the DQS receiver read
high for one seed of 16 (seed 3) with both pins at VDDQ, where it must read
low. No row of the specification holds this, but the read gate opens ahead of
the preamble and relies on it. Two more ``slicer`` runs at ff isolate the
cause. With ``--at cscale=1.15`` alone seed 3 reads low with a 7.6 mV margin,
and with ``--at rscale=1.15`` alone it reads high. The receiver's tail current
is set through a resistor and falls on the resistor corner, which we take to
shrink its built-in offset (``doc/design_failures.rst``, "DQS receiver reads
high at idle with R +15%"). The receiver now takes its bias from a
grounded-gate PMOS, with a 16-fin mirror and an idle sink, and the ``slicer``
bench at ff with ``--at rscale=1.15 --at cscale=1.15`` reads every seed low with
at least 45.0 mV (seed 3 at 112 mV), on the schematic of this revision.

At ss, 0 C, 0.735 V the standby hold did not settle in its 100 us. The
unselected stack nodes of two leaves of the master line's tap mux
(``xmaster.xmux.hio4_s0`` and ``hio4_s1``) rose from 0.07 and 0.16 V at the
start of the hold to 0.69 V, 86 mV of it over the last 25 us. The 0 C corners
settle slowest (66.7 us at ff, 73.7 us at tt, 0 C, 0.735 V), as their leakage is
smallest. These nodes are in the master line, which the exit error does not
pass through, since it is taken on the read strobe path. At the other crossings
the hold settled within 1 mV after 0.4 to 74 us. The ``standby`` bench now takes
every node that still moves by more than 1 mV over the hold's last quarter to
where it heads before the exit deck. At this crossing, on the new receiver and
mux, it moves the two nodes 45.8 mV to 0.735 V and reads 0.0121 ps, against
0.0118 ps from the held state, so the figure does not hang on them
(``doc/design_failures.rst``, "Standby hold not settled at ss, 0 C, 0.735 V").

In the first run the ``model`` bench at ss, 0 C, 0.735 V ran past its 30
minutes at that load, and the one at tt, 105 C, 0.665 V stopped on a table
whose stop the deck had rounded to six figures, which the table reader now
accepts. At tt and at ss, 0 C, 0.735 V the Vref block run found no operating
point (``doc/design_failures.rst``, "Vref DAC with no operating point at 0 C,
0.735 V"). With ngspice's gmin stepping kept, both ran in the second run, in
653 and 671 CPU-s.

CPU time of the second run, one corner each: ``model`` 653 to 1,037 CPU-s,
``zq`` 369, ``slicer`` 454, ``dll`` 505 to 723 and ``standby`` 310 to 430.

The read strobe with K held from tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

K is trained once, at bring-up. When supply and temperature then move, the
master relocks and the read slave follows it at 5/4 of its code less K, but K
itself stays. We take K = 111 from tt and the master code that the logic's
bring-up finds at each tt crossing. A transistor lane at a crossing costs about
100 CPU-minutes, so the offset is computed from each crossing's block runs
(model). It is the sum on which the logic bench trains K: the delay from the
DQS pad to the mean of the two slicers' effective sampling instants with the
read slave at code 0, plus the slave's delay at its code less that at code 0,
less 2 UI and the model's eye centre, taken in UI. A positive offset samples
late. ``bench/drift.py`` prints it from the second run's ``model`` runs and a
``model`` run at tt on the same revision, which found run C's codes.

.. list-table::
   :header-rows: 1

   * - figure (model)
     - tt, trained
     - tt, 105 C, 0.665 V
     - tt, 0 C, 0.735 V
   * - master code
     - 276
     - 235
     - 312
   * - read slave code with K = 111
     - 234
     - 183
     - 279
   * - sampling offset with K = 111
     - -0.019 UI
     - -0.007 UI
     - -0.013 UI
   * - the same, less the offset at tt
     -
     - +0.011 UI (1.4 ps)
     - +0.006 UI (0.7 ps)
   * - K trained at the crossing, sampling offset
     - 111, -0.019 UI
     - 108, +0.012 UI
     - 108, +0.003 UI

Holding K moves the sampling instant by at most 0.011 UI, because the fixed
strobe path is made of the same kind of stages as the line and tracks it (see
Strobe placement). The model's own offset at tt differs from the transistor
lane's (0.055 UI in run C) by where each finds the eye centre, so the shift is
the figure to carry over. Added in full to the lane's tt figure it gives about
0.066 UI, inside the stretch row's 0.1 UI. This is an estimate; no transistor
lane was run at a crossing.

Doubled wire loads
------------------

``make wire2`` runs the lane and the block benches at tt and ss with every wire
capacitor doubled (``--at wire=2``), which stands in for the layout. Every figure
below is from the schematic. The wire = 1 columns are run C's, which the README's run E repeats within 1.2 mV and 0.003 UI on the lane, except
the tt DLL figures, which come from the block table above, because run C runs
the ``dll`` bench at ss and ff only. The wire = 2 columns are from ``signoff sim
signoff/slice.toml BENCH --corner CORNER --at wire=2``. The tt lane ran on the
revision before run C with the same decks. Every other wire = 2 run was made on
commit 0b4d0d6 with the write-path check described below, before the bench
sources became B sources.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, wire = 1
     - tt, wire = 2
     - ss, wire = 1
     - ss, wire = 2
     - limit
   * - bit errors, write / read, of 128 each
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - no lane (clamped read slave)
     - 0
   * - write eye at the DRAM pad
     - 207.3 mV, 0.712 UI
     - 194.0 mV, 0.664 UI
     - 136.5 mV, 0.501 UI
     - no lane
     -
   * - read eye at the slicer input
     - 241.0 mV, 0.837 UI
     - 240.1 mV, 0.853 UI
     - 225.8 mV, 0.841 UI
     - no lane
     - 110 mV, 0.5 UI at ss
   * - write DQS from the write eye centre
     - 0.005 UI
     - 0.009 UI
     - 0.015 UI
     - no lane
     - 0.1 UI (stretch)
   * - read sampling instant from the eye centre
     - 0.055 UI
     - 0.063 UI
     - 0.046 UI
     - no lane
     - 0.1 UI (stretch)
   * - energy over eight seamless bursts each way, every driver and ODT
       enabled for the whole deck (DLL alone)
     - 1.01 pJ/bit (8.5 pJ)
     - 1.04 pJ/bit (11.6 pJ)
     - 0.95 pJ/bit (7.7 pJ)
     - no lane
     - 1.5 pJ/bit at tt over one write and one read burst, which fails at
       1.533 pJ/bit (README)
   * - model over transistors, write and read height
     - 1.07, 1.01
     - 1.12, 1.01
     - 1.20, 1.02
     - no lane
     - 0.8 to 1.2
   * - master code, K, read slave code
     - 276, 111, 234
     - 189, 113, 123
     - 169, 119, 92
     - 99, 155, -31 (clamped to 0)
     - read slave at least 30 at ss with wire = 2
   * - fixed strobe path, DQS pad to the sampling instant
     -
     -
     - 208.5 ps
     - 294.8 ps
     -
   * - master fine step, largest over the CI code set; mixer DNL
     - 0.87 ps; 0.22 ps
     - 1.10 ps; 0.21 ps
     - 1.25 ps; 0.35 ps
     - 1.62 ps; 0.40 ps
     - 3 ps at ss
   * - master range, top code less code 0
     - 540.4 ps
     - 712.8 ps
     - 777.8 ps
     - 1070.4 ps
     - 320 ps at ff
   * - strobe delay error at the 4th DQS edge after standby
     - 0.006 ps
     - 0.049 ps
     - 0.033 ps
     - 0.038 ps
     - 4 ps
   * - read slicer residual after trim, worst of 16 seeds; trim step
     - 4.5 mV; 3.20 mV
     - 3.5 mV; 2.65 mV
     - 3.5 mV; 2.65 mV
     - 2.5 mV; 2.15 mV
     - 12 mV
   * - driver pull-up / pull-down after ZQ, worst of 16 seeds
     - 41.11 / 41.25 ohm
     - 41.11 / 41.25 ohm
     - 40.75 / 41.02 ohm
     - 40.75 / 41.02 ohm
     - 36 to 44 ohm
   * - ODT at 0.75 VDDQ after ZQ, worst of 16 seeds
     - 59.14 ohm
     - 59.14 ohm
     - 57.97 ohm
     - 57.97 ohm
     - 54 to 66 ohm

Every block figure stays inside its limit with doubled wire loads. The master
line is 46% slower a code at tt and 38% at ss (1.03 to 1.42 ps at ss), so the
DLL locks at 189 and 99 codes in place of 276 and 169. The phase mixer's steps
grow with the LSB. Its largest step is 1.62 ps at ss, about half the limit, and
its DNL stays under 0.4 ps. The range grows by 26 to 38%. At ff, where the range
row is held, the ``dll`` bench with doubled wire loads gives 505.8 ps against
402.7 ps, with a 1.09 ps fine step and a 0.31 ps DNL.

The driver and the ODT are DC figures, and ZQ settles on the same codes, so they
do not move. The ZQ comparator's offset figure (``comparator_offset_mv``) rises
by 2 mV at both corners, to 5.5 mV at tt and 6.5 mV at ss, and 3 of 16 seeds
still end at a trim limit, as before. The slicer's trim step shrinks by 17 to
19% with the slower clock edges, and the residual stays under one step. After
standby the strobe is within 0.05 ps by the fourth DQS edge. The first edge is
further off (3.7 ps at ss against 1.8 ps), which no row holds.

After the receiver and strobe mux changes (``doc/design_failures.rst``, "Read
strobe path too long at ss with doubled wire loads") the fixed path at ss with
doubled wire loads is 252.8 ps, 42.0 ps shorter, and the ``model`` bench there
locks the master at 99 and ends at K = 81 with the read slave at 43, where the
plan asks for at least 30. The ss lane with ``wire = 2`` then ran on the tree of
run G (``bench/crossed.py --wire2 --only ss_wire2 lane``, 3,037 CPU-s) with 0
errors both ways, a read eye of 228.7 mV and 0.851 UI, a write eye of 177.4 mV
and 0.714 UI, a write DQS offset of 0.060 UI, a read sampling offset of 0.116 UI
and 1.03 pJ/bit (schematic). That tree's read path block run still fed the
receiver from ideal sources, which placed the tt lane's strobe late as well
(``doc/design_failures.rst``, "Read sampling late at tt after the receiver
change"), and the model's write height is 1.28 times the lane's, because the
model's driver comes from the IBIS file at ``wire = 1``. The rest of this
section is the earlier revision's, before those changes.

The read strobe at ss was the miss. The fixed strobe path grows from 208.5 to
294.8 ps at ss (receiver and strobe mux 64.5 to 95.6 ps, the read slave at code
0 83.2 to 114.6 ps, the strobe split 35.8 to 53.4 ps, and the slicer's own
clock inverters the rest). In master LSB it stays near 200 (201.6 and 207),
which is the matched strobe at work, but T now holds 99 codes and 109 ps of
code-0 delay, so the fixed path takes almost all of the 2.5 UI that the strobe
waits. By the block
figures, with the sampling instant as far behind the DQS pad crossing as in the
ss lane at wire = 1 (303.8 ps), the read slave would sit near code 6. The
logic's bring-up on the model ended at K = 155 against 5/4 of 99 = 124. Every K
above 124 clamps the slave at code 0, so 155 is no eye centre. We take it that
the K search found a passing run reaching into the clamped codes and took its
middle there, but we have not traced the search. The lane refuses a clamped
code, so the ss lane with doubled wire loads gave no eye, error or energy
figures. The plan asks for at least 30 LSB of read-slave code at ss with doubled
wire loads, and the block figures leave about 6, so this is missed. Either of
two changes would restore it. Sampling one UI later (code_s = 7/4 code_m - K) adds half the
master code, 49 codes at ss, but at ff it asks for about 586 codes, past the
32-stage slave's top code of 496, so the slave would need its 48 stages back.
Shortening the fixed path by at least 34 ps at ss with doubled wire loads (24
LSB) keeps the present rule.

The ss lane first stopped in its block runs, on the DQS write path, whose pad
crossings the run now takes rising and falling apart (``doc/design_failures.rst``,
"Write path spread at ss with doubled wire loads"). With that fixed it stopped
on the read-path run. The strobe reaches the second slicer's clock pin 257 ps
after each falling DQS crossing, and the run's window ends 242 ps after the
third one. The ss master code, K, read-slave code and fixed path above are from
a copy of the tree whose read-path run lasts 100 ps longer, as the run now
does. The run measures only the first crossings after the first, so the longer
window leaves every figure at wire = 1 as it was.

CPU time, one corner each: ``zq`` 313 and 371 CPU-s at tt and ss, ``slicer``
429 and 487, ``dll`` 521, 511 and 783 at tt, ss and ff, ``standby`` 281 and
362. The ss lane's block runs, model and bring-up took 971 CPU-s (6.5 minutes on
three processes) and stopped before any transistor deck.
