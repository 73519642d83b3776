# matched-strobe

matched-strobe is the controller side of one DQ/DQS slice of a DDR5-style memory interface: one single-ended POD data pin at 8 Gb/s and its 4 GHz forwarded differential strobe, on ASAP7 FinFETs at 0.7 V. Every analog block is a hand-written SPICE subcircuit in `spice/`. The read strobe is placed by a slave copy of the DLL's master line, and every stage between the DQS pad and the slicer's sampling instant is built from the master line's own cells, so the strobe placement tracks voltage and temperature in master LSBs (the matched strobe).

```
 write   d0..d3 (2 GHz) -> serialiser (retime on CK270) -> pod_driver (6 x pod_segment) -> pad -> channel -> bench DRAM (60 ohm ODT)
         1010 -> serialiser -> write slave delay_line (1/4 code_m - Kw) -> strobe_split -> 2 x pod_driver -> DQS_t/DQS_c pads

 read    bench DRAM (40 ohm, PRBS7, edge-aligned DQS) -> channel -> pad + pod_driver ODT (60 ohm DQ, 120 ohm DQS)
         DQ pad -> series cal switch -> slicer (rise) / slicer (fall) against vref_dac -> demux x 2 -> q0 q1 clkdiv
         DQS pads -> dqs_receiver (gated, idle low) -> strobe_mux -> read slave delay_line (3/4 code_m - K) -> strobe_split -> slicer clocks

 DLL     CK0 -> clock_gate -> master delay_line (code_m) -> flop (phase detector) <- clock_gate <- CK180
         delay_line = 48 x delay_stage -> tap_mux (even/odd) -> phase_mixer (16 units)

 channel controller package (45 ohm, 100 ps) | stripline board (40 ohm, 510 ps) | DRAM package (45 ohm, 40 ps), DQ between two PRBS aggressors
```

## Results

The lane carries PRBS7 through pads and channel on transistors: eight seamless BL16 bursts each way, 128 bits written and 128 read, 256 in all. That is the fewest whole bursts that cover the specification's 254-bit rows, and we simulate no more because each bit costs about a CPU minute. Every figure below is from the schematic (ngspice, ASAP7 BSIM-CMG, wire loads on every net); none is from the model, which is not built yet. The lane's codes (ZQ, Vref, trim, master, K, Kw) come from the bench's own searches on transistors at each corner, not yet from the logic.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| write bit errors / bits | 0 / 128 | not measured (run ran out of memory) | 0 / 128 | |
| read bit errors / bits | 0 / 128 | 3 / 128 (first burst, vref still settling) | 0 / 128 | |
| bit errors / bits, write and read | 0 / 256 | | | prbs_typical, prbs_typical_bits: met at tt |
| read eye at the slicer input | 244 mV, 0.85 UI | 231 mV, 0.84 UI | 258 mV, 0.85 UI | read_eye_height, read_eye_width (ss) |
| write eye at the DRAM pad | 215 mV, 0.79 UI | | 246 mV, 0.81 UI | |
| read sampling point from the eye centre | 0.049 UI | 0.087 UI | 0.052 UI | read_sampling_centre (stretch) |
| write DQS from the write eye centre | 0.033 UI | | 0.032 UI | write_strobe_centre (stretch) |
| energy, write and read bursts | 1.37 pJ/bit | | | energy (tt) |
| master code, K, Kw | 252, 78, 32 | 145, 76, 32 | 373, 79, 76 | |

All figures are schematic, from the waveforms of one pre-submission CI run (`.ci/run` on a clean clone, 2026-12-20), read by the lane's own measurement code (`bench/lane.py`). The whole `signoff run` took 61 minutes on eight cores. It ended SIGNOFF FAIL: the ss write deck was killed when six decks that saved every node ran the machine out of memory, and the tt read measurement stopped on an eye-centre estimate that picked the edge of a wide open eye. Both were fixed afterwards (decks save only the measured vectors, the estimate takes the middle of the open run), and the tt, ss and ff figures above were measured again from that run's saved waveforms with the fixed code. The read deck now also starts vref at its code's level. K stays within 76 to 79 LSB over the corners, which is the matched strobe at work: the strobe path is built from the master line's cells, so its insertion tracks the master code.

CPU time was set from a timed 16-bit run at tt (16 bits each way, one BL16 burst, `bench/lane.py --bits 16` with the codes of an earlier search): both decks together took 1814 CPU-s, 56.7 CPU-s a bit, while eight ngspice runs shared the eight cores; the searches add about five minutes. The 128-bit lane therefore needs about 50 CPU-minutes a deck at tt, and its `minutes` is 100 to leave room for ss. That 16-bit run had 0 errors in 32 bits, a 261 mV and 0.92 UI read eye and a 227 mV and 0.82 UI write eye.

Open rows and unbuilt parts are listed in `signoff/pending`, which CI prints. The block figures are in `doc/datasheet.rst`.

![write eye at the DRAM pad, tt](doc/plots/eye_write_tt.png) ![read eye at the slicer input, tt](doc/plots/eye_read_tt.png)

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, and ngspice with the ASAP7 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run signoff/slice.toml` is signed off; today the run ends `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.

Two commands do all the set-up:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment and runs the transistor lane at tt (`CORNER=ss` or `ff` for the others) through `signoff sim` |
| `make test` | builds the Python environment, runs the unit tests, then `signoff run signoff/slice.toml` whole |

`make channel` runs the channel's AC bench and redraws `doc/plots/channel_loss.png`, and `make segment-sweep` prints the pod_segment code sweep. The Python packages come from PyPI (numpy, scipy, matplotlib, pytest, scikit-rf) into `build/venv`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, each a subcircuit with the reason for every size beside its devices |
| `bench/` | channel ladders, bench DRAM, stimulus, lane decks and block searches |
| `matched_strobe/` | ngspice runner and the measurement code (PRBS comparison, eye, energy) |
| `signoff/` | the sign-off configuration, the locked specification table and the open items |
| `tests/` | unit tests of the measurement and stimulus code |
| `doc/` | datasheet, design review table, design failures and plots |
