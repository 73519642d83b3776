# matched-strobe

matched-strobe is the controller side of one DQ/DQS slice of a DDR5-style memory interface: one single-ended POD data pin at 8 Gb/s and its 4 GHz forwarded differential strobe, on ASAP7 FinFETs at 0.7 V. Every analog block is a hand-written SPICE subcircuit in `spice/`, the control logic is SystemVerilog in `rtl/`, and a NumPy statistical-eye model in `matched_strobe/model/` carries training and the long runs. The read strobe is placed by a slave copy of the DLL's master line. The whole fixed strobe path from the DQS pad to the slicer's sampling instant (receiver, strobe mux, slave at code 0, strobe split, the slicer's own clock inverters) measures 186, 184 and 186 master LSB at tt, ss and ff while it takes 134, 191 and 99 ps (run J), so a K trained in LSB places the strobe right at every corner. That is the matched strobe.

```
 write   d0..d3 (2 GHz) -> serialiser (retime on CK270) -> pod_driver (predriver, zq_code, 6 x pod_segment) -> pad -> channel -> bench DRAM (60 ohm ODT)
         DQS 1010, one UI early -> serialiser -> write slave_line (3/4 code_m - Kw) -> strobe_split -> 2 x pod_driver -> DQS_t/DQS_c pads

 read    bench DRAM (40 ohm, PRBS7, edge-aligned DQS) -> channel -> pad + pod_driver ODT (60 ohm DQ, 120 ohm DQS)
         DQ pad -> series cal switch -> slicer (rise) / slicer (fall) against vref_dac -> demux x 2 -> q0 q1 clkdiv -> logic (nibble FIFO, 4:16)
         DQS pads -> dqs_receiver (gated, idle low) -> strobe_mux -> read slave_line (5/4 code_m - K) -> strobe_split -> slicer clocks

 DLL     CK0 -> clock_gate -> master delay_line (code_m) -> flop (phase detector) <- clock_gate <- CK180
         delay_line = 48 x delay_stage -> tap_mux -> phase_mixer (16 units); slave_line = 32 stages, slave_tap_mux, the same mixer

 ZQ      ZQ pin (240 ohm to ground, two pull-up replica segments) or replica node (two pull-up, one pull-down) -> select on zq_pull_down_mode -> input_swap -> slicer with trim (zq_comparator) <- 2/3 VDDQ divider; ms_zqcal sets zq_pu/zq_pd

 logic   ms_top: ms_seq bring-up (trim, ZQ, DLL lock, read gate, K, Vref, K, trim), ms_dllctl, ms_strobe, ms_vref, ms_prbs, ms_rx, ms_tx, ms_regs

 channel controller package (45 ohm, 100 ps) | stripline board (40 ohm, 510 ps) | DRAM package (45 ohm, 40 ps), DQ between two PRBS aggressors
```

## Results

Every figure names the run that made it and says whether it is from the schematic (ngspice, ASAP7 BSIM-CMG, wire loads on every net) or from the model. The lane carries PRBS7 through pads and channel on transistors, 128 bits written and 128 read at each corner (eight seamless BL16 bursts each way), on the codes that the logic found when it was brought up on that corner's block runs and the model. A short run proves no low error rate; the 1e-12 margin is a model estimate.

| figure | tt | ss | ff | source, row |
|---|---|---|---|---|
| bit errors, write / read (of 128 each) | 0 / 0 | 0 / 0 | 0 / 0 | schematic, run N; `prbs`, `prbs_typical` |
| read eye at the slicer input, width at vref | 237 mV, 0.854 UI | 221 mV, 0.842 UI | 253 mV, 0.853 UI | schematic, run N; `read_eye_height`, `read_eye_width` (ss) |
| write eye at the DRAM pad, width at 0.7 VDDQ | 200 mV, 0.695 UI | 190 mV, 0.768 UI | 234 mV, 0.810 UI | schematic, run N |
| write DQS from the write eye centre, rising / falling crossings | -0.030 / +0.010 UI | -0.030 / -0.012 UI | -0.021 / +0.014 UI | schematic, run N; `write_strobe_centre` (stretch) takes the worse |
| read sampling instant from the eye centre, rise / fall slicer | +0.025 / +0.035 UI | +0.014 / +0.022 UI | +0.057 / +0.058 UI (over the 0.05 UI we aim for; `signoff/pending`) | schematic, run N; `read_sampling_centre` (stretch) takes the worse |
| demux `clkdiv` edges before the read gate opens, during the supply ramp | 0 | 0 | 0 | schematic, runs AC and AE (the strobe legs cross half supply 3, 7 and 3 times meanwhile) |
| read strobe DCD, rise less fall insertion | 0.60 ps | 2.86 ps | 0.10 ps | schematic, read path block run in run N; to the model as `dcd_ps` |
| energy, one BL16 write and one BL16 read | 1.533 pJ/bit, over the 1.5 pJ/bit of the `energy` row, which fails (`signoff/pending`) | not run | not run | schematic, the one-burst decks of review row T2, on the lane before run J; `energy` (tt) |
| energy, eight seamless BL16 bursts each way with every driver and ODT enabled for the whole deck, which the logic cannot send | 1.02 pJ/bit | 1.00 pJ/bit | 1.17 pJ/bit | schematic, run N; the figure `signoff` judges against `energy` |
| energy by supply over the eight bursts: write VDD / VDDQ / DRAM VDDQ, read VDD / VDDQ, DLL | 0.052 / 0.078 / 0.466 / 0.034 / 0.354 / 0.033 pJ/bit | 0.064 / 0.079 / 0.442 / 0.045 / 0.343 / 0.030 pJ/bit | 0.055 / 0.104 / 0.545 / 0.035 / 0.393 / 0.038 pJ/bit | schematic, run N |
| model over transistors: write height, width | 1.022, 0.978 | 1.073, 0.988 | 1.074, 0.970 | model and schematic, run AE; `model_write_*` (we aim for 5% in height; `signoff/pending`) |
| model over transistors: read height, width | 1.03, 0.99 | 1.04, 0.98 | 1.02, 0.99 | model and schematic, run N; `model_read_*` |
| bring-up from reset (trim, ZQ, DLL lock, gate, K, Vref, K, trim) | 5.42 us | 5.37 us | 5.78 us | logic on the model, run N; `training_time` |
| read timing margin at 1e-12 about the trained point (setup / hold, whole window) | 0.285 UI (0.365 / 0.285, 0.650) | 0.235 UI (0.364 / 0.235, 0.599; under the 0.25 UI stretch row, `signoff/pending`) | 0.264 UI (0.390 / 0.264, 0.654) | model estimate, run N (1.5 mV rms noise, 1.41 ps rms random jitter between DQ and DQS, dual-Dirac DLL step and the measured DCD); `timing_margin` (stretch) |
| master code, K, Kw, Vref code | 276, 96, 58, 30 | 169, 91, 58, 31 | 396, 93, 58, 30 | logic on the model, run N |
| driver pull-up / pull-down after ZQ, worst of 16 seeds | 40.4 / 39.2 ohm | 41.3 / 38.8 ohm | 39.1 / 39.0 ohm | schematic, run N; `driver_pull_up`, `driver_pull_down` |
| ODT at 0.75 VDDQ after ZQ, worst of 16 seeds | 58.2 ohm | 58.0 ohm | 57.7 ohm | schematic, run N; `odt` |
| read slicer residual offset after trim, worst of 16 seeds | 4.5 mV | 3.5 mV | 4.5 mV | schematic, run N; `slicer_residual_offset` |
| DLL largest fine step / range |  | 1.97 ps, the largest step measured (four coarse pairs, `bench/dll_search.py` on an earlier revision of the line); 1.41 ps over the CI code set (run N) | 402.8 ps | schematic; `dll_fine_step` (ss) on the CI code set, `dll_range` (ff) |
| strobe delay error at the 4th DQS edge after standby | 0.002 ps | 0.012 ps | 0.006 ps | schematic, run N; `standby_exit` |
| logic bench | 19 cases, 0 failures, 0 unknown outputs after reset | | | Icarus and cocotb, run N; `logic_*` |
| logic flow: setup slack slow / fast, hold slack slow / fast | 13.4 / 87.9 ps, 23.8 / 3.3 ps, 0 route violations, 5% derate | | | routed, kit WC and BC Liberty, run V; `flow_*` |

Run N is the clean-clone `.ci/run` of commit 258396e on this machine with an empty HOME, 2026-12-21: `signoff run -j 24 signoff/slice.toml` ran every bench at tt, ss and ff (the dll bench at ss and ff, where its rows are). The spec group met all 30 items in 3,223 s, the four planted faults were caught in 930 s, and the run ended `SIGNOFF PASS`. The lane ran on the codes that the logic found when it was brought up on each corner's block runs and the model; the ff read deck ran at 1.5 ps and every other deck at 2 ps. The energy by supply splits each deck's supply energy over the 256 bits: the DRAM's VDDQ in the write deck is the DRAM's own 60 ohm termination, and the controller's VDDQ in the read deck carries its ODT. Against run J, the clean-clone CI before the block runs were cut (commit 3f36ade), the tt Vref code went from 31 to 30: the cut block runs put the strobe insertion 0.10 ps later at tt, and on that the Vref search lands one code lower, which moves the tt margin from 0.276 to 0.285 UI and the tt read eye width at Vref from 0.838 to 0.854 UI (`doc/model.rst`). The tt read sampling offsets moved with it (0.022 and 0.033 UI in run J). The DCD read 0.68, 2.93 and 0.21 ps in run J and the ff margin 0.265 UI. The model's write eye moved the most: its height over the transistor eye's was 1.085, 1.122 and 1.083 in run J and is 1.084, 1.078 and 1.086, and its width ratio 0.999, 1.037 and 0.969 against 1.002, 1.013 and 0.969, and the model takes its driver edges and write lag from the driver memory and write path decks, which now run at 2 ps (not run apart to show which of the two moved it); the transistor write eyes did not move. Every other figure of the table is run J's to the digits printed. Run V, the clean-clone CI of f14f113 (2026-12-22), printed every figure of every bench as run N did, to all the digits printed, except the flow's, whose floorplan changed (run V in the table). Run AE, the clean-clone CI of 3870b6d with every deck's parallel copies merged, printed every transistor figure of the table as run V did, to the digits printed; the model's write eye is run AE's, after two fixes to the model (`doc/model.rst`), and the `clkdiv` count is new. The block figures, the strobe placement, the crossed corners and the doubled wire loads are in `doc/datasheet.rst`.

![write eye at the DRAM pad, tt](doc/plots/eye_write_tt.png) ![read eye at the slicer input, tt](doc/plots/eye_read_tt.png) ![read margin scan, model, tt](doc/plots/margin_scan_tt.png)

### Beyond the three corners

`make crossed-corners` ran the block runs, the model and bring-up, zq, slicer, dll and standby once at each crossing of the specification's ranges (ss cold at 0.735 V, ff and tt hot at 0.665 V, tt cold at 0.735 V, and R and C 15% against the transistors), on the revision before the present receiver, strobe mux, driver slew boost and ZQ comparator. Every row these benches print stayed inside its limit at every crossing (schematic; bring-up and margin on the model). Two findings there are now fixed and were run again at their crossings on the new blocks: the DQS receiver, which read high at idle for one seed of 16 at ff with R and C +15%, now reads every seed low with at least 45.0 mV (its bias no longer rests on a resistor), and the standby bench, whose hold had not settled at ss cold, now takes the nodes that still move to where they head and reads 0.0121 ps there. With K held from tt and the master relocked, the read sampling instant moves by at most 0.011 UI at tt's supply and temperature ends (`make drift`, model).

With every wire capacitor doubled (`make wire2`), the stand-in for layout, every block bench stayed inside its rows at tt and ss, and the tt lane ran with 0 errors (write eye 194 mV and 0.664 UI). At ss the fixed read strobe path had grown to 294.8 ps while T holds 99 master codes, leaving the read slave near code 6 against the 30 LSB the plan keeps. The receiver now drives its output gate straight from its pair and the strobe mux has a line stage's drive, which takes 42 ps off that path: the ss lane with doubled wire loads runs with the read slave at 43 and 0 errors both ways (read eye 228.7 mV and 0.851 UI, write eye 177.4 mV and 0.714 UI, schematic). A training read on a clamped read slave now counts as failing, so the K search can no longer settle on clamped codes. Both tables are in `doc/datasheet.rst`.

### Open items

The energy row fails on the traffic it names. One BL16 write and one BL16 read take 1.533 pJ/bit at tt against the row's 1.5 pJ/bit (schematic, review row T2), because DQS_t sits low into the DRAM's 60 ohm outside the burst. The 1.02 pJ/bit that `signoff` judges is over eight seamless bursts each way with every driver and ODT enabled for the whole deck, which the logic cannot send, so the run's `SIGNOFF PASS` does not cover this row. `signoff/pending`, which CI prints, lists it with the rest. Two block budgets are out of reach with their code widths after three recorded attempts each (`doc/design_failures.rst`): the pod_segment's range (0.55 to 1.61 of the nominal conductance at tt against 2.1, with a 2.31% step at ff) and the slicer's trim (steps of 2.65 to 4.75 mV against 4 mV, range -41 to +54 mV at tt against 60 mV); a seventh ZQ code bit and a fifth trim bit would meet them. The timing margin, now taken about the trained sampling point, is 0.235 UI at ss in runs J and N against its 0.25 UI stretch row, because the logic trains to the eye's nominal centre while the model's statistical eye sits earlier. Both ff slicers sample 0.057 UI late, inside the 0.1 UI stretch row but over the 0.05 UI we aim for. Over the slicer bench's 16 mismatch seeds the DQS receiver falls to idle low exactly once after a burst's postamble and makes no other edge at tt, ss and ff (run SA, schematic), and the strobe legs that rise during the supply ramp with the read gate closed move neither demux's `clkdiv` (0 edges in run AA at tt, schematic). The rate as the product runs it is not built yet: the logic takes a write only every two word cycles and a read every three, the lane's bursts and read gate are drawn by the bench, and the reset test scans only the first 64 `clk_tx` edges (`doc/design_review.rst`, T1 to T3, T10 and T12). CI took 26 minutes and 10,787 CPU-s on eight cores in run AE, inside the 30 minutes and 14,000 CPU-s we aim for (below). The model's write eye stands 7% above the transistors' at ss and ff against the 5% we aim for.

### What a lane costs

A lane deck of the first lane held about 5,000 BSIM-CMG devices at a 1 ps step. The decks now leave out the master line (the DLL's energy comes from a master-only deck at the same code, integrated over both deck windows), drive each block's static code bits from one kit buffer a level, make the ZQ code complements once a driver (`zq_code`) rather than once a segment, use the 32-stage `slave_line` for both slaves, and run at a 2 ps step. The write deck is down from 4,955 devices to 3,260 and the read deck from 5,315 to 3,580.

| run (tt, 128 bits, on one machine side by side) | write deck CPU-s | read deck CPU-s |
|---|---|---|
| first lane's decks, 1 ps | 4,663 | 4,930 |
| master out, shared code buffers, zq_code, 48-stage slaves, 2 ps, three warm-up cycles | 2,010 (43%) | 1,927 (39%) |

In a second side-by-side run (16-bit write decks at tt) the 32-stage slave took the write deck from 708 to 675 CPU-s (4.7% less), a looser Newton tolerance (`reltol=2e-3`, twice the default) 1% more, and the trapezoidal method 2.4% more; neither option was taken. The final decks add one warm-up cycle (the decoupling settles) and one tail cycle (the read gate stays open for the last word), 5% more simulated time, so the write deck stood at about 43% and the read deck at about 39% of the first lane's, against a target of 40%. A 2.5 ps step would take another 23% off, but the 16-bit read deck stalled at it (time step too small). The ff read deck stalls at 2 ps as well (at 5.605 ns, and at 3.24 ns with the sources below), so it runs at 1.5 ps (`doc/design_failures.rst` has the search for the cause; the sign-off voids a run whose output carries an ngspice error, so a rerun after a stall cannot stand in). The step was chosen from 16-bit lanes at tt run side by side at 1, 2 and 2.5 ps (schematic, same codes):

| step | CPU-s, three decks | write eye | read eye | write DQS offset | read sampling offset | energy |
|---|---|---|---|---|---|---|
| 1 ps | 1,963 | 223.4 mV, 0.716 UI | 256.7 mV, 0.825 UI | 0.028 UI | 0.030 UI | 1.543 pJ/bit |
| 2 ps | 1,166 | 223.1 mV, 0.727 UI | 255.8 mV, 0.825 UI | 0.045 UI | 0.005 UI | 1.544 pJ/bit |
| 2.5 ps | (799 when the read deck stalled) | | | | | |

At 2 ps the eyes move by at most 1.5%, energy by 0.06%, and the strobe offsets by 2 to 3 ps; the 16-bit energy carries the preamble and postamble of a single burst.

Most of a deck's time points came from its sources rather than from its step. ngspice lands on every corner of a PWL or pulse source and restarts at a tenth of the step after it, so the 2 ps write deck of run C took 17,739 time points for its 20.5 ns where 10,250 would do, and the read deck 13,631. Every bench source is now a B source, whose pwl(time) sets no breakpoint, and the 2 ps decks take 10,378 to 10,475 time points (the ff read deck, at 1.5 ps, 13,741). Side by side on the first 4 ns of run C's tt decks (both versions at once on one machine), the write deck went from 331 to 233 CPU-s and the read deck from 297 to 245 CPU-s, and no saved node at either pad moved by more than 2.3 mV. Scaled by those ratios, the write deck stands at about 30% and the read deck at about 32% of the first lane's, inside the 40% target. The whole decks were not rerun side by side with the first lane's; in run D, on a shared machine, the tt write deck took 1,316 CPU-s and the read deck 1,430, 28% and 29% of the first lane's 4,663 and 4,930. The whole lanes with these sources (block runs, bring-up and the three decks, on a loaded machine, so not side by side with run C) took 3,603, 3,546 and 4,471 CPU-s at tt, ss and ff against run C's 4,970, 4,906 and 5,921, on the same codes, with the eyes within 1.2 mV and 0.003 UI of run C's.

Looser Newton tolerances do not pay on whole decks. With `vntol=1e-4` and `abstol=1e-9`, run side by side with the decks as built on run N's tt deck texts, the read deck took 1,641 against 1,695 CPU-s (3.2% less) and the write deck 1,696 against 1,791 (5.3% less), with the eyes within 0.03 mV and 0.0001 UI, the strobe offsets within 0.0003 UI and the energy within 0.002% (run Y, ngspice, schematic). With `reltol=2e-3` as well the write deck saved 6.1% and its eye lost 0.5 mV. Both fall short of the 8% we asked of a change to the deck options, so the decks keep theirs. The write deck's stop cannot come forward either, because the energy window runs to 20.25 ns for both decks and the write deck still draws 1.4% of the lane's energy after its last DQS edge reaches the DRAM (`doc/design_failures.rst`).

Run Q, `signoff sim signoff/slice.toml lane --corner tt` on 1ec7585 on a machine shared with other runs, printed the codes and figures of run J at tt to the digits given above (write eye 199.6 mV and 0.695 UI, read eye 237.0 mV and 0.838 UI, 1.018 pJ/bit, 0 errors in 256 bits) and 4,887 CPU-s, which its `.cpu` files split as follows:

| part of the tt lane, run Q | BSIM-CMG devices | time points | CPU-s |
|---|---|---|---|
| write deck, 20.5 ns at 2 ps | 3,086 | 10,472 | 1,765 |
| read deck, 20.5 ns at 2 ps | 3,426 | 10,389 | 1,898 |
| master deck, 4.3 ns at 2 ps | 539 | 2,165 | 84 |
| block runs, IBIS tables, model and bring-up | | | 1,140 |

A deck's time goes into loading its devices: ngspice's own accounting (`rusage all`) on the first 8 ns of the read deck puts 86% of it there and 2% in the matrix solution, at 3.6 Newton iterations a time point. With every device, the 128 bits each way and the warm-up and tail cycles kept, only the time points and the iterations are left, and neither moved far. A 3 ps step stalls, a coarser channel lowers the eyes by 2%, and looser Newton tolerances, which took 10% off the first 6 ns of the read deck, took only 3 to 5% off the whole decks in run Y (`doc/design_failures.rst`, "Lane decks at a third of their CPU"). The master deck now settles for three cycles and averages two, which takes it from 83.3 to 50.0 CPU-s beside each other with the DLL's energy unchanged to 0.001% (run Q, tt, schematic). The three decks therefore still take about 3,700 CPU-s at tt, against the 1,300 we aim for.

Most devices of a lane deck are exact parallel copies: the six segments and predriver slices of a `pod_driver` enabled alike and fed from the same level nets, an ODT driver's enabled and disabled segments, the mixer units of a slave line by weight. The deck runner (`matched_strobe/netlist.py`, called by `matched_strobe/spice.py` for every deck of every bench) flattens each instance of a subcircuit made of transistors, resistors, capacitors and instances, then merges devices of one model and one set of parameters on the same nets into one device at `m` times their count, and nets that only such copies drive from the same inputs into one net, until nothing changes. That is the coarsest partition in which every net of a group sees the same devices, so the merged deck solved once gives the whole deck's solution, with equal waveforms on the nets of a group. Two nets of a group that one device joins (the two sides of a latch) are kept apart, and so is a device with its own mismatch (`delvtrand`) or one that the deck reads by name. Every deck's `NAME.devices` file gives its transistors in the design and as simulated, and the lane prints both for its decks. The tt write deck is 3,350 transistors of which 1,446 are simulated, the read deck 3,690 of which 2,138. Run AA ran the whole tt deck pair (decks of 220ce87 on the codes of run AB's bring-up, the same as run N's) with its copies apart and merged, all at once on one machine (schematic):

| tt deck, 128 bits, run AA | copies apart, CPU-s | merged, CPU-s |
|---|---|---|
| write | 1,000 | 529 (47% less) |
| read | 1,103 | 708 (36% less) |
| master only | 32 | 26 |

The write eye moved from 199.565 to 199.580 mV and from 0.69531 to 0.69539 UI, the read eye by 0.0006 mV and 2e-7 UI, the write DQS offsets by at most 0.00005 UI and the read sampling instants at the clock pins by at most 0.00002 UI, the energy from 1.01785 to 1.01785 pJ/bit (5e-6 pJ), and all 256 bit decisions are the same. `make merge-check` runs the same comparison at any corner. Flattening alone costs nothing: the taps and fine-trim block decks of run AB took 36.1 and 38.2 CPU-s hierarchical and 34.6 and 39.5 flattened, side by side (run AD).

### What CI costs

Run AE, the whole `.ci/run` on a clean clone of 3870b6d with an empty HOME (2026-12-22, this machine's eight cores, nothing else running), ended `SIGNOFF PASS` in 1,563 s (26 minutes) and 10,787 CPU-s: the 699 unit tests, the spec group's 30 items in 1,204 s and the four faults in 180 s. That meets the 30 minutes and 14,000 CPU-s we aim for. Every bench runs its own decks, so the model bench and the base-leg fault run all their block decks again, and every deck runs with its parallel copies merged. Run AE printed every transistor figure of the table above as run V did, to the digits printed, and the bring-up, codes and margins of the model; the model's write eye moved with its two fixes (`doc/model.rst`). Run AC, the clean-clone CI of f64a189 before those fixes, on the same machine while two other simulation jobs ran, took 2,424 s and 11,319 CPU-s. Run V, the clean-clone CI of f14f113, took 4,216 s and 24,602 CPU-s, but not on this host: in run AA the tt write and read decks with their copies apart took 2,103 CPU-s together on this machine against 3,264 in run V, so about a third of the drop from run V is the host and the rest the changes below. Each bench printed its own CPU time (user and system of its children):

| bench, run AE (run V) | tt | ss | ff |
|---|---|---|---|
| lane (block runs, model, bring-up, decks) | 1,474 (4,016) | 1,426 (4,100) | 1,678 (4,813) |
| lane write and read decks | 1,089 (3,264) | 1,044 (3,407) | 1,264 (4,070) |
| model (own block runs, model, bring-up) | 352 (33, shared) | 341 (71, shared) | 379 (151, shared) |
| zq | 344 (880) | 339 (864) | 360 (956) |
| slicer | 269 (544) | 275 (561) | 264 (534) |
| dll | | 203 (444) | 61 (109) |
| standby | 134 (296) | 125 (259) | 179 (297) |
| logic | 17 (29) | | |
| flow | 1,013 (2,107) | | |
| fault: weak pull-down base leg, model bench | 354 (239, shared) | 344 (229, shared) | 383 (254, shared) |
| fault: delay-line stage input, dll bench | | | 67 (111) |
| fault: swapped derate, flow bench | 19 (2,250) | | |
| fault: self-seeding checker, logic bench | 12 (23) | | |

The spec group's benches took 9,297 CPU-s and the faults 1,179; the set-up and the unit tests took the remaining 310 CPU-s or so (the whole run's figure less the benches', not measured apart). The wall time is set by the spec group, whose 19 bench runs all start at once; the ff lane, whose chain of block runs and decks is the longest at 1,678 CPU-s, took 20 minutes.

The cuts, each measured side by side with the tree before it, with every figure the rows and the model use unchanged or within its recorded accuracy (`doc/model.rst`, `doc/benches_zq_slicer.rst`, `doc/benches_dll_standby.rst`, `doc/flow.rst` give the runs):

- Every deck of every bench runs with its exact parallel copies merged (above, run AA): 47% off the tt write deck and 36% off the read deck side by side, and the I-V deck of the IBIS tables and the driver memory deck drop from 3,670 and 762 transistors to 858 and 176.
- The derate fault reads the derate that OpenSTA applies right after synthesis and stops before the floorplan (run FB, `doc/flow.rst`), 19 CPU-s in run AE in place of a whole flow.
- The block runs take each deck's own step (2 ps for the read strobe path, write path and driver memory; 1 ps for the line, detector, aperture and trim decks), measure six fine codes of the pair and interpolate the rest, and run the read strobe path for 6 DQS cycles.
- The dll bench measures the fine step at ss and the range at ff, where their rows are, from a shorter rough line table, and the standby bench takes its master code from the same short taps deck.
- The slicer bench runs the 16 DQS receivers in one deck of their own at 5 ps and stops each seed deck at its decision times with checked stops.
- The zq bench runs its path in two decks (pull-up steps on the ZQ pin, pull-down steps on the replica node) with shorter steps for the two largest code bits.
- The flow stops at ORFS's final report without the GDS merge and skips the metrics reports and IR-drop analysis that no row reads. Every cell is padded by one site, which takes pin access from about 350 to 65 CPU-s (run X, `doc/flow.rst`).
- The lane's master-only deck settles for three cycles and averages two.
- The second circuit fault breaks the DLL's delay line and reruns one range deck of the dll bench at ff. The input-swap fault it replaced reran the zq bench at three corners (3,040 CPU-s in run N) and runs on demand as `make fault-input-swap` (`doc/benches_zq_slicer.rst`, `doc/benches_dll_standby.rst`).

Looser Newton tolerances on the lane's whole decks took 3 to 5% off and were not taken (run Y, above), and above 2 ps at tt and 1.5 ps at ff the read deck stalls while a read slicer decides (`doc/design_failures.rst`, `make step-probe`). On two cores run AE's CPU time would take about 90 minutes of simulation (an estimate, not run), inside CI's 120. Every bench's slowest run took at most 34 minutes in run AC, on the shared machine (zq at ff and dll at ss), and 20 minutes in run AE (the ff lane), and every bench's `minutes` is at least twice the longer: lane 150, zq 180, dll 140, standby 130, model and slicer 120, flow 110, logic 60.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, ngspice with the ASAP7 kit under `$PDK_ROOT`, and Icarus Verilog. Only a last line of `SIGNOFF PASS` from `signoff run signoff/slice.toml` is signed off; run V, the clean-clone CI of f14f113, ended so. `signoff/pending` lists the project's own open items: the energy row, which fails on one burst each way, findings of the benches and the flow, budgets the blocks miss, and the parts of the traffic not built yet.

Two commands do all the set-up:

| command | what it does |
|---|---|
| `make lane` | builds the Python environment and runs the lane at tt (`CORNER=ss` or `ff` for the others) through `signoff sim`: block runs, model, the logic's bring-up, then the transistor decks |
| `make test` | builds the Python environment, runs the unit tests, then `signoff run signoff/slice.toml` whole |

Other targets: `make model` (block runs, model and training at one corner, no transistor decks), `make logic` (the logic bench), `make flow` (the logic through the kit's OpenROAD flow), `make channel` (the channel's AC bench and `doc/plots/channel_loss.png`), `make segment-sweep`, `make step-probe` (the read slicers at 3, 2.5, 2 and 1.5 ps over five strobe phases, which steps stall), `make code-step` (a running delay line stepped across 255/256 and 511/512), `make ibis` (rewrites the release file `model/matched_strobe.ibs` from the `ibis` bench at every corner of `signoff/slice.limits.toml`; the model and lane benches write and read their own corner's file in every run), `make pad-edges` after it (the driver's pad edges into the 40 ohm line at tt, ss and ff), `make dll-sweep CORNER=ss FIRST=160 LAST=211` (every master code in a range), `make fault-input-swap CORNER=ss` (the input-swap fault on a copy of the tree, zq bench at one corner), `make crossed-corners` (the benches at the crossings of the specification's ranges), `make drift` (the read sampling offset at tt's supply and temperature ends with K held from tt, model) and `make wire2` (the lane and block benches with doubled wire loads). The Python packages come from PyPI into `build/venv`: numpy, scipy, matplotlib, pytest, scikit-rf, pyibis-ami and cocotb; every one of them was served.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, each a subcircuit with the reason for every size beside its devices |
| `rtl/` | the control logic, SystemVerilog (`doc/logic.rst`) |
| `tb/` | the logic's cocotb bench and the plant that answers it from a corner's block figures |
| `bench/` | channel ladders, bench DRAM, the deck builder, block runs, training, the lane, the zq, slicer, dll, standby, logic and flow benches |
| `matched_strobe/` | ngspice runner, measurement code (PRBS framing, eye, energy) and the model (`doc/model.rst`) |
| `model/` | the driver's IBIS release file, written by `bench/ibis_gen.py` (`make ibis`) |
| `flow/` | the script, settings and constraints that take the logic through the kit's OpenROAD flow (`doc/flow.rst`) |
| `signoff/` | the sign-off configuration, the locked specification table and the open items |
| `tests/` | unit tests, project-written cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design failures, logic and model notes, plots |
