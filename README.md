# matched-strobe

matched-strobe is the controller side of one DQ/DQS slice of a DDR5-style memory interface: one single-ended POD data pin at 8 Gb/s and its 4 GHz forwarded differential strobe, on ASAP7 FinFETs at 0.7 V. Every analog block is a hand-written SPICE subcircuit in `spice/`, the control logic is SystemVerilog in `rtl/`, and a NumPy statistical-eye model in `matched_strobe/model/` carries training and the long runs. The read strobe is placed by a slave copy of the DLL's master line. The whole fixed strobe path from the DQS pad to the slicer's sampling instant (receiver, strobe mux, slave at code 0, strobe split, the slicer's own clock inverters) measures 200, 201 and 197 master LSB at tt, ss and ff while it takes 144, 208 and 106 ps, so a K trained in LSB places the strobe right at every corner. That is the matched strobe.

```
 write   d0..d3 (2 GHz) -> serialiser (retime on CK270) -> pod_driver (predriver, zq_code, 6 x pod_segment) -> pad -> channel -> bench DRAM (60 ohm ODT)
         DQS 1010, one UI early -> serialiser -> write slave_line (3/4 code_m - Kw) -> strobe_split -> 2 x pod_driver -> DQS_t/DQS_c pads

 read    bench DRAM (40 ohm, PRBS7, edge-aligned DQS) -> channel -> pad + pod_driver ODT (60 ohm DQ, 120 ohm DQS)
         DQ pad -> series cal switch -> slicer (rise) / slicer (fall) against vref_dac -> demux x 2 -> q0 q1 clkdiv -> logic (nibble FIFO, 4:16)
         DQS pads -> dqs_receiver (gated, idle low) -> strobe_mux -> read slave_line (5/4 code_m - K) -> strobe_split -> slicer clocks

 DLL     CK0 -> clock_gate -> master delay_line (code_m) -> flop (phase detector) <- clock_gate <- CK180
         delay_line = 48 x delay_stage -> tap_mux -> phase_mixer (16 units); slave_line = 32 stages, slave_tap_mux, the same mixer

 logic   ms_top: ms_seq bring-up (trim, ZQ, DLL lock, read gate, K, Vref, K, trim), ms_dllctl, ms_strobe, ms_vref, ms_prbs, ms_rx, ms_tx, ms_regs

 channel controller package (45 ohm, 100 ps) | stripline board (40 ohm, 510 ps) | DRAM package (45 ohm, 40 ps), DQ between two PRBS aggressors
```

## Results

The results table is being filled from the verification runs of this revision.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, ngspice with the ASAP7 kit under `$PDK_ROOT`, and Icarus Verilog. Only a last line of `SIGNOFF PASS` from `signoff run signoff/slice.toml` is signed off; today the run ends `SIGNOFF OPEN`, because the rows in `signoff/pending` are not met yet.

Two commands do all the set-up:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment and runs the lane at tt (`CORNER=ss` or `ff` for the others) through `signoff sim`: block runs, model, the logic's bring-up, then the transistor decks |
| `make test` | builds the Python environment, runs the unit tests, then `signoff run signoff/slice.toml` whole |

Other targets: `make model` (block runs, model and training at one corner, no transistor decks), `make logic` (the logic bench), `make channel` (the channel's AC bench and `doc/plots/channel_loss.png`), `make segment-sweep`, `make code-step` (a running delay line stepped across 255/256 and 511/512), `make ibis` (rewrites `model/matched_strobe.ibs` from ngspice). The Python packages come from PyPI into `build/venv`: numpy, scipy, matplotlib, pytest, scikit-rf, pyibis-ami and cocotb; every one of them was served.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, each a subcircuit with the reason for every size beside its devices |
| `rtl/` | the control logic, SystemVerilog (`doc/logic.rst`) |
| `tb/` | the logic's cocotb bench and the plant that answers it from a corner's block figures |
| `bench/` | channel ladders, bench DRAM, the deck builder, block runs, training, the lane, the logic bench |
| `matched_strobe/` | ngspice runner, measurement code (PRBS framing, eye, energy) and the model (`doc/model.rst`) |
| `model/` | the driver's IBIS file, written by `bench/ibis_gen.py` |
| `signoff/` | the sign-off configuration, the locked specification table and the open items |
| `tests/` | unit tests, project-written cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design failures, logic and model notes, plots |
