Statistical-eye model
=====================

The model predicts the DQ lane's write eye at the DRAM pad and read eye at the
slicer input without running transistors. It superposes step responses of the
channel, ended in the lane's own drivers and terminations, so it can run the
very PRBS of the transistor lane for the agreement rows, and it folds the same
responses into a statistical eye for the 1e-12 timing margin. It is NumPy code
in ``matched_strobe/model/``, and it takes its corner from the block figures
(``blocks.json``) that the block runs write.

How it is built
---------------

The channel comes first. ``bench/model_channel.py`` runs two ngspice ``.ac``
decks side by side on the ladders of ``bench/channel.sp``: one drives each near
end of ``channel_dq`` (DQ and its two neighbours) and of ``channel_single``,
the other each far end. Every port sits behind 40 ohm, so one run gives a whole
column of the 6-port S-matrix from 20 MHz to 20 GHz in 20 MHz steps. We take
the line delay out of every entry between opposite ends and fit all 36 entries
with common poles (scikit-rf ``VectorFitting``, 2 real poles and 30 complex pairs on
every fourth point). The fit is made in each process from its own ``.ac`` run
and is never stored.

The write driver comes from an IBIS file of the corner being modelled, which
the block runs write in every model and lane run. After the segment sweep has
found the ZQ codes nearest 240 ohm, ``bench/ibis_gen.py`` runs ``pod_driver``
with its segments, predriver and pad from the run's own corner header and cells
(models, supply, temperature, ``rscale``, ``cscale``, ``wire``). It steps the
pin through -0.7 V to 1.4 V in drive-low, drive-high, high-impedance and ODT
modes for the I-V tables and takes C_comp from the charging current while the
high-impedance pin ramps. The rising and falling V-t waveforms into 45 ohm to
VDDQ (the controller package, the load that an edge first meets) are the
settled edges of the driver memory deck described below, which drives the same
driver into the same load, so they cost no run of their own. Every run is a
transient from a ramped supply, because the operating point of the driver does
not converge at 0 C. The tables go into ``driver.ibs`` in the run folder, in the typ column,
and ``blocks.json`` names that file (``ibis_file``). The model reads the file
back through pyibis-ami's parser for the I-V tables, C_comp and voltage range.
That parser skips ``[Rising Waveform]`` and ``[Falling Waveform]``, so those two
tables are read by ``driver.py`` with the parser's own number rule. A note in
every file (``Corners by column``) tells the reader which corner each column
holds, and a corner the file does not hold is an error.

``make ibis`` writes the release file ``model/matched_strobe.ibs`` with the
same code. It takes the corners from ``signoff/slice.limits.toml`` and runs the
``ibis`` bench at each through ``signoff sim``, so every corner comes from the
header that the sign-off writes. The typical corner goes in the typ column, the
slow one in min and the fast one in max. The release file also holds V-t
waveforms into 60 ohm to VDDQ (the DRAM's ODT), from an edge deck of its own,
and it is for users outside the project. The model only falls back on it for block figures that name no
IBIS file of their own, such as the logic bench's cases in ``tests/cases/``.

The I-V deck is the one run the IBIS file adds to every model and lane run:
five drivers of about 730 devices each over 1.46 ns at an 8 ps step. At tt it
took 49.7 CPU-s, against 68.5 CPU-s for the same deck at 4 ps run beside it
(tables within 2e-4 of full scale, C_comp 0.7% lower at 8 ps). To pay for it,
the driver memory deck went from 5.4 ns to 4.4 ns (five-bit runs from 0.5 ns in
place of six-bit runs from 1 ns) and the segment sweep of the block runs from a
5 ps to a 10 ps step (36.8 to 20.4 CPU-s beside each other, every resistance
within 1e-4, the same codes). The whole model bench at tt, run beside the
revision before on the same machine with one ngspice process each, took
1,163 CPU-s against 1,160 CPU-s, with the same codes, bring-up time and margin
(schematic block runs, model). The segment sweep is back at 5 ps: at 10 ps,
with the planted weak pull-down base leg, it read unsettled resistances at 1 to
3 of its 64 codes and the bench stopped instead of printing a failing
bring-up. From the deck timings above that costs about 16 CPU-s a run more; the
whole bench was not run beside the revision before again. The model's write eye at tt for the lane's
128-bit PRBS moved from 222.2 mV and 0.689 UI on the release file to 223.0 mV
and 0.693 UI on the run's own file (model, from each run's block figures).

The block runs were then cut to about three quarters of their CPU time. Four
decks now run at a 2 ps step: the read strobe path, the write path, the driver
memory deck and, through it, the IBIS V-t edges. The read strobe path runs six
DQS cycles and measures the fifth and sixth, where it ran eight and measured
the fifth to eighth. The pair run measures fine codes 0, 3, 6, 9, 12 and 15 of
its coarse pair and interpolates the codes between. The Vref operating point
skips the plain Newton solve, which never converges on the 64 DACs, and goes
straight to gmin stepping, to the same volts at tt and ff. The taps, pair,
detector, aperture and trim decks keep 1 ps. At 2 ps the line reads 0.45%
long, which put the detector's first guess two codes low and cost three more
detector decks, the trim thresholds moved by up to 2.5 mV, and the aperture
sweeps moved the strobe insertion by 0.48 ps and K by one code.

The table gives each deck's CPU time in the model bench at tt (``signoff sim``,
schematic, one ngspice process each). The first two columns ran side by side:
the tree before the change and the change with the aperture sweeps at 2 ps.
The third is the change as committed, with the aperture sweeps back at 1 ps,
run beside another bench.

.. list-table::
   :header-rows: 1

   * - deck
     - before (CPU-s)
     - aperture at 2 ps (CPU-s)
     - as committed (CPU-s)
   * - taps
     - 57.7
     - 65.6
     - 65.1
   * - pair 15
     - 170.2
     - 58.5
     - 70.2
   * - detector, two decks
     - 66.0
     - 61.5
     - 64.5
   * - read strobe path
     - 152.6
     - 67.7
     - 73.0
   * - aperture, two decks
     - 116.8
     - 52.4
     - 112.7
   * - write path
     - 140.5
     - 91.0
     - 92.9
   * - driver memory
     - 66.2
     - 41.3
     - 41.6
   * - IBIS I-V
     - 47.3
     - 42.4
     - 46.0
   * - segment sweep
     - 35.3
     - 36.2
     - 35.7
   * - Vref
     - 54.6
     - 37.8
     - 41.7
   * - trim, two decks
     - 124.1
     - 116.1
     - 112.9
   * - all block runs
     - 1,031
     - 670
     - 756
   * - the whole model bench
     - 1,068
     - 707
     - 796

On the committed change the block figures at tt moved as follows against the
tree before (schematic): the strobe insertion by +0.10 ps to 133.77 ps, its
duty-cycle distortion from 0.68 to 0.60 ps, the write insertion by +0.30 ps
and the DQ path lag by +0.23 ps, the line table inside pair 15 by at most
0.05 ps, the slave table by the read slave's code-0 delay, +0.06 ps, and the
driver memory steps by at most 0.5% of the swing. Line
code 0, top and every tap, the detector flip (276), the ZQ, ODT and Vref
tables and the trim table are unchanged. Bring-up took the same 5.42 us to
the same master code, K and Kw (276, 96, 58), but trained Vref code 30 in
place of 31. The logic on the old block figures with only the strobe
insertion moved by the same 0.10 ps also trains code 30, because the plant's
diamond eye puts the middle of the passing Vref codes on a half code there.
About that point the timing margin is 0.285 UI, against 0.276 UI at code 31
(model).

At ss the committed change brought up in 5.372 us to master code 169, K 91,
Kw 58 and Vref code 31 with a 0.235 UI margin, as in run J, and the whole
bench took 841 CPU-s, 801 of them in the block runs (one ngspice process, not
beside the tree before). With the planted weak pull-down base leg applied to a
copy, the same bench at ss printed a failing bring-up of 16 us (error 0x22)
in 835 CPU-s.

The model and lane benches each run their own block decks in their own run
folder, and no bench reads a result of another bench or of an earlier run. The
block runs therefore cost the model bench as much as the lane's, and the
planted base-leg fault runs every block deck again in its copy of the project.
Run AB (``signoff sim signoff/slice.toml model --corner tt`` on 220ce87,
schematic block runs with merged copies, model and bring-up) printed the codes
and figures of the run before it to every digit of the bring-up and margin
(master code 276, K 96, Kw 58, Vref code 30, 5.42 us, 0.285 UI). Of the 2,534
numbers in its ``blocks.json`` larger than 1e-6 in their unit, the one that
moved the most was a driver memory tap of 87.9 uV, by 0.048%, and the fine step
moved by 0.007% (1.43720 to 1.43709 ps); the 20 smaller ones moved by at most
0.5 nV.

Each link is the fitted S-matrix ended in its real impedances:

.. list-table::
   :header-rows: 1

   * - link
     - source
     - receiver
     - neighbours
   * - write
     - IBIS driver, its mean pull-up and pull-down resistance at 0.5 VDDQ with
       C_comp, source edge recovered from the V-t waveforms
     - 60 ohm to VDDQ with 250 fF (bench DRAM)
     - 40 ohm drivers at the controller end, 60 ohm at the DRAM end
   * - read
     - 40 ohm with 250 fF, 30 ps linear edges (bench DRAM)
     - ODT of four segments at the ZQ code with the ODT model's C_comp, then a
       2 ps pole for the slicer's series switch
     - 40 ohm drivers at the DRAM end, 60 ohm at the controller end

The source edge behind the IBIS waveforms follows from the fixture:
E = V + R (C_comp dV/dt + (V - V_fixture) / R_fixture). The driver is no linear
source, so E depends on the fixture it was taken from; the model takes the
tables nearest 45 ohm, the impedance the edge drives first. Rising and falling
steps are kept apart, so a stream is built from the low or high level plus one
rising or falling step for every transition.

The slew-controlled legs take longer than a UI to turn on at ss, so an edge that
follows the previous one by one UI starts from a half-switched driver and
crosses early: 19.5 ps for a rise and 8.1 ps for a fall at ss, 5.4 and 1.0 ps at
tt (block runs into 60 ohm, schematic). An IBIS table starts from a settled
driver and cannot hold this. The block runs therefore drive the DQ driver into
45 ohm with an isolated 0 and an isolated 1 between settled runs
(``driver_memory`` in the block figures). An edge after one UI is what the
isolated bit holds beyond the settled edge that began it, so the two add back to
the measured pin waveform as superposed steps do. The model adds that edge's
difference from the settled one to the IBIS edge, aligned at their half-swing
crossings, and gives every transition one UI after the last its own step
response. Such an edge need not start at zero. The isolated 0 of the block run
begins with the first fall after idle, which crosses about 2 ps later than the
settled fall that the model takes for it, so at the rise's boundary the pin still
sits 3% of the swing above the settled fall (tt). That offset belongs to the edge
after one UI, and its source edge is scaled on the settled edge's levels so that
it stays there. The write low level comes from the
pull-down I-V table against the ODT and the channel's series resistance. The
read low level is VDDQ less VDDQ times the DC gain of the read link, about
0.4 VDDQ.

The write neighbours must meet the victim as they do in the lane. There the
aggressor sources centre their edges on the UI boundaries, where the CK phase
sources start to rise, while the DQ pad crosses a whole DQ path later: the
clock buffer, the serialiser's clock-to-out and the driver. The write-path run
measures that path as ``write_dq_lag_ps`` on a DQ serialiser and driver of its
own, clocked with the DQS path, into the 45 ohm to VDDQ of the IBIS tables. The
serialiser sends one cycle of ones and then zeros, and the lag is the mean of the
settled rise and the settled fall from their CK0 source edges to the pin's
half-swing crossing. The IBIS edge, on the other hand, starts at the driver's
input buffer and its pin crosses half its swing ``pin_lag`` later (104.6 ps at
tt in the run's own file), so the model moves the neighbours earlier by
``write_dq_lag_ps`` less ``pin_lag``. Block figures without ``write_dq_lag_ps``
make the write eye fail rather than fall back on the old alignment. The lane
prints both lags (``model_write_dq_lag_ps``, ``model_write_pin_lag_ps``).

The lag used to be taken from the DQS path of the same run (serialiser share plus
the driver's share from the strobe_split to the pads). Those DQS edges follow
each other by one UI, so they cross early, and the strobe_split drives its
drivers with 4 ps edges where the DQ serialiser gives 15 ps. The two effects
left the lag 8.3 ps short at tt (149.1 against 157.4 ps), 7.7 ps at ss (183.7
against 191.4 ps) and about 6 ps at ff (the DQS path of the new deck gives 125.0
against 130.6 ps), and it put the neighbours that far off the victim
("Write eye against the transistor lane" below). The DQ serialiser and driver
make the write-path deck dearer: run side by side at tt (run WE), the deck took
80.6 CPU-s against 51.0 CPU-s before, and the write insertion moved by
+0.35 ps, because the second serialiser loads the clock phases as it does in the
lane. Training gave the same codes at tt, ss and ff.

Deterministic eye
-----------------

``write_eye(blocks, bits)`` and ``read_eye(blocks, bits, vref_v)`` return the
height in volts and the width in UI of the eye of ``bits``. They build the
waveform with the lane's own bench settings: neighbours from PRBS7 seeds 0x33
and 0x4C starting 4 UI ahead on the victim's grid, every stream idling high,
and on reads the DQ bench jitter of 1 ps rms from seed 11. The eye is measured
by the lane's own code (``matched_strobe.measure.eye``) with the receiver's
threshold given, 0.7 VDDQ at the DRAM pad and vref at the slicer. The height is
the widest opening, and the width and centre are those of the span where every
bit stays clear of the threshold. With 30 ps edges and no ISI the width is
1.0 UI at the eye's own mid level but 0.84 UI at a 0.7 threshold, which
``tests/test_model_superpose.py`` checks.

``read_pass(blocks, vref_v, sample_offset_ps, trim_code=None)`` samples the
lane's 128-bit read PRBS at the eye centre plus the offset, against vref plus
the slicer's offset (the trim table at ``trim_code``, else the untrimmed
offset), and passes when every bit but the first and last is right.

The functions that the lane and the logic bench call are these:

.. list-table::
   :header-rows: 1

   * - function
     - returns
   * - ``write_eye(blocks, bits)``
     - height (V) and width (UI) of the write eye at the DRAM pad
   * - ``read_eye(blocks, bits, vref_v)``
     - height (V) and width (UI) of the read eye at the slicer input
   * - ``read_pass(blocks, vref_v, sample_offset_ps, trim_code=None)``
     - whether the read slicer decides the lane's PRBS right
   * - ``margin_ui(blocks, read_slave, vref_code, trims)``
     - the read timing margin at 1e-12 about the trained sampling point, with
       setup, hold, window and assumptions (dict)
   * - ``statistical_write(blocks)``, ``statistical_read(blocks, vref_v=None)``
     - width, height and crosstalk alignment of the statistical eyes

Statistical eye and margin
--------------------------

The statistical eye takes the pulse response of the mean of the rising and
falling steps, samples it one UI apart at 250 phases, and builds the
distribution of ISI and crosstalk by splitting it once for every cursor. It
then adds Gaussian noise and averages over the jitter. The stated impairments
are these:

.. list-table::
   :header-rows: 1

   * - impairment
     - value
   * - slicer noise
     - 1.5 mV rms, Gaussian
   * - random jitter
     - 1 ps rms on DQ and on DQS, so 1.41 ps rms between them
   * - deterministic jitter
     - dual Dirac, peak to peak one DLL step (the largest step of
       ``line_delay_ps``) plus DCD (``dcd_ps`` of the block figures, else the
       DQS receiver's 2 ps limit)
   * - crosstalk
     - both neighbours aligned with the victim, and half a UI off, with the
       worse of the two reported

The width is the run of phases where the error rate at the threshold stays at
or below 1e-12, and the height is the vertical opening at the middle of that
run. The noise and jitter are the ones above, so every figure here is an
estimate. The jitter is applied at the sampling instant, so the channel's
filtering of DQ jitter is not modelled.

A timing margin belongs to the point where the receiver really samples, so
``margin_ui`` is taken about the trained codes. The sampling instant is the one
the logic bench's plant trains on: the strobe insertion at slave code 0 plus
the slave's delay above code 0, less two UI, after the DQS pad crossing of the
bit (the pad crossing sits 2 ps, the series switch, ahead of the victim's
half-swing crossing at the slicer). Each slicer decides against the trained
Vref level plus its offset at its own trim code (``trim_mv``), and both are
taken to sample at the mean strobe insertion. The figures are these:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``margin_setup_ui``
     - how far the trained instant can move earlier before the error rate at
       the trained threshold exceeds 1e-12
   * - ``margin_hold_ui``
     - how far it can move later
   * - ``margin_ui``
     - the smaller of the two, the ``timing_margin`` row
   * - ``margin_window_ui``
     - the whole width of the statistical eye at the trained threshold; an
       instant in its middle would have half of it on each side
   * - ``margin_sampling_offset_ui``
     - the trained instant from the nominal eye centre (half a UI and 2 ps
       after the pad crossing), positive late, as the logic bench's plant sees it
   * - ``read_stat_window_ui`` (model CLI)
     - the width at the Vref code nearest the middle of the eye, at no trained
       point; this was ``margin_ui`` before it was taken about the trained point

Setup and hold are each the worse of the two slicers and of the aligned and
half-UI-off neighbours, so their sum can fall short of the window. A trained
instant outside the open phases gives a negative setup or hold, measured to the
nearest edge of the widest open run, and a threshold at which the eye is shut
gives 0 for both. The model bench prints no margin when bring-up ended in
error, because there is then no trained point. The statistical eye's own centre
is not the nominal one: the read pulse has a slow tail, so the open phases at
vref sit about 7 ps early at tt (case file ``tests/cases/blocks_tt.json``), and
a trained instant at the nominal centre has about 0.12 UI less hold than setup.

Figures
-------

All figures below are from the model, made by
``python -m matched_strobe.model build/blocks/tt/blocks.json`` with the tt
block figures that ``bench/blocks.py`` measured on transistors. No ss or ff
block figures existed when this was run, so those corners are not shown.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - channel loss at 4 GHz, 40 ohm ports (``.ac``)
     - 5.05 dB
   * - fit, rms error of S over 1000 points
     - 5.0e-5
   * - through pulse of the fit against the inverse FFT of S21
     - within 2.1e-5 of the peak
   * - driver pull-up and pull-down at 0.5 VDDQ (IBIS), C_comp
     - 40.5 ohm, 40.8 ohm, 231 fF
   * - ODT (four segments at the ZQ code)
     - 58.2 ohm
   * - write eye at the DRAM pad, width at 0.7 VDDQ (128-bit PRBS7),
       neighbours aligned on the IBIS edge
     - 234 mV, 0.782 UI
   * - read eye at the slicer input, width at vref 0.500 V (128-bit PRBS7)
     - 243 mV, 0.848 UI
   * - write eye at 1e-12 (statistical)
     - 177 mV, 0.592 UI
   * - read window at 1e-12 at the Vref nearest the eye middle (statistical,
       then printed as ``margin_ui``)
     - 0.636 UI, 188 mV at vref 0.500 V

The far-end crosstalk and near-end crosstalk pulses of the fit agree with the
inverse FFT of the ``.ac`` samples within 3e-4 and 7e-4 of their own peaks.
The model build at tt took 11.6 CPU-s in Python, of which 3.8 s is the fit, and
24 CPU-s of ngspice for the two ``.ac`` decks.

The write alignment and the margin about the trained point were first run at
ss. The block figures and codes come from
``signoff sim signoff/slice.toml model --corner ss`` (1,066 CPU-s, training
with master 169, K 92, read slave 119, Vref code 31, both trims 0), and the
figures below were then computed from that run's ``blocks.json`` by the model
functions themselves (model). The bench printed the margin of the code before
these changes, 0.626 UI, which is the read window at the Vref nearest the eye
middle. tt and ff were not run.

.. list-table::
   :header-rows: 1

   * - figure (model, ss)
     - value
   * - DQ path lag ``write_dq_lag_ps`` (block run, schematic), IBIS pin lag
     - 183.4 ps, 120.1 ps, so the neighbours move 63.3 ps earlier
   * - write eye at the DRAM pad, neighbours on the IBIS edge
     - 225.2 mV, 0.737 UI
   * - write eye at the DRAM pad, neighbours on the lane's UI boundaries
     - 204.8 mV, 0.772 UI
   * - ``margin_ui``, ``margin_setup_ui``, ``margin_hold_ui``
     - 0.241 UI, 0.365 UI, 0.241 UI (rise slicer, neighbours aligned)
   * - ``margin_window_ui``, ``margin_sampling_offset_ui``
     - 0.606 UI, +0.002 UI

Write eye against the transistor lane
-------------------------------------

In runs N and V the model's write eye at the DRAM pad was 1.084, 1.078 and
1.086 times as tall as the lane's transistor eye at tt, ss and ff. Both eyes
are taken from the same 128 bits with the same neighbours by the same code
(``measure_eye`` at 0.7 VDDQ), so the statistical eye, which takes the worst of
all patterns, plays no part in the ratio. At tt the statistical write eye is
173.8 mV and 0.589 UI against 203.9 mV and 0.680 UI for the lane's 128 bits
(model, run WE's block figures).

We took the lane apart with short write decks. ``bench/write_probe.py`` builds
the lane's own write deck (``bench/lane.py``, ``write_deck``) from the header,
cells and trained codes of a model bench run, for the lane's PRBS or any
pattern, optionally with the package branches of VDD and VDDQ shorted. It
measures the write eye as ``measure_write`` does and prints the model's eye of
the same bits beside it. The decks ran in ngspice with the project's own
start-up file rather than under ``signoff sim``; the 128-bit tt deck printed
the lane's run N eye to the digits given (199.57 mV, 0.695 UI). The runs were
these:

.. list-table::
   :header-rows: 1

   * - run
     - what was run (schematic)
     - CPU-s
   * - WA
     - ``python3 bench/write_probe.py RUN build/probe/wa --bits 32`` at tt, RUN
       being ``signoff sim signoff/slice.toml model --corner tt`` on 9393499
     - 441
   * - WB
     - WA with ``--ideal-supplies``, run beside WA
     - 443
   * - WC
     - WA with ``--bits 128``
     - 999
   * - WD
     - WA with ``--pattern 11111111011111110000000010000000`` (an isolated 0
       after a long 1, a settled fall, an isolated 1 after a long 0)
     - 421
   * - WE
     - ``signoff sim signoff/slice.toml model`` at tt, ss and ff on cc5d9cd,
       then the probe with ``--bits 128`` at ss and ff on those runs; the
       write-path deck before and after cc5d9cd beside each other at tt
     - 413, 101 (14 of its 15 block decks copied from an ss run of the tree
       before), 498; 924, 1,024; 51, 81

Each row below gives height and width, and in brackets model over
transistors. The model column of 9393499 is the model as run in run V, the
next adds the after-one offset (5f174df), the last the DQ path's own lag
(cc5d9cd). The ff figures before cc5d9cd take the DQS-path lag of run WE's
deck (125.0 ps), since the earlier deck was not run at ff.

.. list-table::
   :header-rows: 1

   * - run
     - transistors
     - model, 9393499
     - model, 5f174df
     - model, cc5d9cd
   * - WA, tt, 32 bits
     - 216.0 mV, 0.695 UI
     - 228.7 mV (1.059), 0.715 UI (1.028)
     - 221.2 mV (1.025), 0.692 UI (0.995)
     - 219.8 mV (1.018), 0.694 UI (0.999)
   * - WB, tt, 32 bits, ideal supplies
     - 216.5 mV, 0.698 UI
     - 228.7 mV (1.056), 0.715 UI (1.025)
     - 221.2 mV (1.022), 0.692 UI (0.992)
     - 219.8 mV (1.015), 0.694 UI (0.995)
   * - WC, tt, 128 bits
     - 199.6 mV, 0.695 UI
     - 216.3 mV (1.084), 0.696 UI (1.002)
     - 209.6 mV (1.050), 0.672 UI (0.967)
     - 203.9 mV (1.022), 0.680 UI (0.979)
   * - WD, tt, isolated bits
     - 189.9 mV, 0.698 UI
     - 206.5 mV (1.088), 0.686 UI (0.983)
     - 199.8 mV (1.052), 0.673 UI (0.965)
     - 194.5 mV (1.024), 0.678 UI (0.972)
   * - WE, ss, 128 bits
     - 190.4 mV, 0.768 UI
     - 205.3 mV (1.078), 0.778 UI (1.013)
     - 199.3 mV (1.047), 0.758 UI (0.987)
     - 204.4 mV (1.073), 0.759 UI (0.988)
   * - WE, ff, 128 bits
     - 234.2 mV, 0.810 UI
     - 254.3 mV (1.086), 0.785 UI (0.969)
     - 252.6 mV (1.079), 0.782 UI (0.965)
     - 251.5 mV (1.074), 0.783 UI (0.966)

What each run showed:

- The supplies are not the cause. With the package shorted (WB) the eye grew
  by 0.56 mV, VDD and VDDQ on the die moved by at most 1.8 and 3.3 mV, and
  the DRAM pad by at most 3.2 mV.
- The channel, the DRAM termination and the neighbours are not the cause.
  Driven by the lane's own DQ pad waveform and the lane's aggressor sources,
  the model's channel gives a far-end eye of 197.9 mV at tt (WC, lane
  199.6 mV), 190.3 mV at ss (190.4 mV) and 241.3 mV at ff (234.2 mV).
- At the controller pad the model's isolated 0s sat 12.6 to 14.3 mV below the
  lane's in WA, while every other bit agreed within about 5 mV. An edge one UI
  after the last started from its own first sample, which threw away the 3% of
  the swing that the isolated bit still holds at the rise's boundary (above).
  In the 45 ohm fixture of the block run the model then missed the block run's
  own isolated 0 by 9.8 mV after the rise's boundary, and after 5f174df it
  follows it within 0.3 mV from 20 ps after that boundary.
- The lane's eye sat 10.6 ps later on the aggressors' grid than the model's
  (WC), because the DQ path's lag was taken from the DQS path (above). After
  cc5d9cd the difference is 2.1 ps at tt, -1.3 ps at ss and 2.4 ps at ff. Near
  the right alignment the tt height moves by 0.7 to 1 mV a picosecond of it.

At tt the ratio is now 1.022 on the lane's 128 bits, inside the 5% we want, and
the width ratio 0.979. At ss and ff it is still 1.073 and 1.074. There the
eye's lowest 1s are isolated 1s after one to four 0s (bits 65, 116 and 125 of
the lane's PRBS), which sit 10 to 25 mV lower at the DRAM pad in the lane than
in the model, and 3 to 12 mV lower already at the controller pad. Since the
channel reproduces the lane from its own pad waveform, what is left lies in the
driver's pad waveform, and it is not yet found. In the 45 ohm fixture of the
block runs the model follows the isolated 1 within 1.3 mV at every corner, so
the difference comes with the channel as the load. Three changes to the model
moved the ss ratio by 0.01 or less: the rising and falling edges shifted apart
by up to 5 ps, the driver resistance 20% either way, and the release file's
V-t tables into 60 ohm in place of 45 ohm. The next candidate is the driver's
nonlinearity at the lane's own levels. In the channel the pad low
settles at 0.275 V at tt (the DRAM's 60 ohm through the channel's 2.9 ohm) and
sat between 0.29 and 0.35 V before the rises of WD, while the 45 ohm fixture of
the tables holds it at 0.333 V.

Run AE, the clean-clone CI of 3870b6d with both fixes, printed height ratios of
1.022, 1.073 and 1.074 and width ratios of 0.978, 0.988 and 0.970 at tt, ss and
ff, with the transistor eyes, codes and margins as in run V (model and
schematic).

Limits
------

The channel, ODT and driver are linear around their levels, and the pulse of
the statistical eye is the mean of the rising and falling steps, so the
statistical eye does not see the driver's duty-cycle distortion, while the
deterministic eye does. The slicer's own input capacitance and the second slicer's
load are left out of the read receiver, apart from the 2 ps pole.
