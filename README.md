# Ninob

Ninob is a self-calibrating 0.9 V reference buffer for the analog front end of an optical-link receiver, built on SKY130 (sky130A). It copies a 0.9 V reference onto the bias and threshold rail of the transimpedance and limiting amplifiers, a load of 5 pF in parallel with 20 kΩ, from one supply of 1.62 V to 1.98 V over −40 °C to 125 °C. At power-up it trims its own offset with a 7-bit successive-approximation search and then holds the rail within ±1.5 mV of the reference.

The amplifier is a two-stage Miller design whose first stage has two NMOS differential pairs, each with its own tail, on one PMOS mirror load. Every input side holds one device of each pair, so a threshold shift in one input device moves the offset only half as far as in a single pair, and shifts in opposite branches cancel.

## Block diagram

```
                 ┌────────────┐ pbias, nbias
                 │ ninob_bias │───────────────┬───────────────────┐
                 └────────────┘               ▼                   ▼
 vref ──┬─────────────────────────── inp ┌───────────┐      ┌───────────┐
        │    ┌──────────────┐ ── inm ──► │           │ trim │           │◄── t[6:0]
        ├───►│ ninob_switch │ ◄── out ── │ ninob_amp │◄────►│ ninob_dac │
        │    │              │ ── ccout ─►│           │ up,  │           │◄── vref
        │    └──────▲───────┘            └─────┬─────┘ down └───────────┘
        │           cal                        │ out
        │    ┌──────────────┐                  ├────────► vout, 5 pF ∥ 20 kΩ
        └───►│ ninob_latch  │ ◄────────────────┘
   strobe ──►│ StrongARM    │ ── cmp ──► ninob_cal ──► t[6:0], cal, strobe, done
             └──────────────┘                ▲   │
                                             │   └────► code[6:0], limit
                                  clk, rst_n through kit buffers,
                                  idle, interval[3:0], load, load_code[6:0]
```

The buffer is verified in three views. The transistors run in ngspice with the controller co-simulated, the real-number model runs the same controller RTL in Verilator with parameters from block simulations of the transistors, and the controller alone goes through the OpenROAD flow.

```
 netlist/*.spice ─────────► benches/*.sp (ngspice) ◄── rtl/ninob_cal.sv (d_cosim, Verilator)
 layout/ninob_*.tcl ─► four blocks extracted ──┘│
                                               ▼
                model/characterise.py: amp_ac, amp_modes, trim_dac, slew, clamps, settle
                                               │ model_params.txt, dac_offsets.txt
                                               ▼
 model/ninob_model.sv + rtl/ninob_cal.sv ─► tb/ninob_search_tb.sv (Verilator): code_distance,
                                            residual, codes of two transistor calibrations,
                                            excursion against amp_modes
 rtl/ninob_cal.sv ─► tb/ninob_cal_reset_tb.sv (Icarus, four-state): unknown_outputs
 rtl/ninob_cal.sv ─► flow/ (OpenROAD-flow-scripts, sky130hd): slack at slow and fast, DRC, power
```

## Results

The table holds every row of the five configurations as `signoff run` gave it in `.ci/run` on a clean clone: signoff/ninob.toml, then the four drawn blocks' own configurations. Source says what each figure was simulated on. The amplifier, the switch network, the latch and the bias are drawn, and every bench of signoff/ninob.toml simulates their netlists extracted from the layouts (capacitance only, fingers merged), with the DAC and the top level from their schematics with estimated wire loads. The fault benches hold copies of the extracted amplifier with the shift on the named devices' fingers. The model rows run the real-number model at each corner with parameters from that corner's block simulations, and compare it with two transistor calibrations (the nominal circuit and a copy with 12 mV on one input device) and with amp_modes' excursion at the strobe. Offset after trim is the closed-loop output's error from the reference, and offset before trim is input-referred at the reset code. The rows after the specification's are the project's own review rows, and the last four are the drawn blocks' own configurations, each with its one block extracted and the other blocks from their schematics.

<!-- table of results: written by scripts/write_datasheet.py -->
Values from CI on commit 3a4ed2c (`.ci/run` on a clean clone, `signoff run` of signoff/ninob.toml and of the four drawn blocks' configurations).

| Parameter | Limit | Min | Typ | Max | Unit | Conditions | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain into 5 pF and 20 kohm, extracted | ≥ 60 | 70.27 | 73.09 | 73.09 | dB | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Phase margin as a unity-gain buffer into the load, extracted | ≥ 55 | 64.74 | 73.32 | 83.54 | deg | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Unity-gain bandwidth into the load, extracted | ≥ 10 | 13.32 | 15.08 | 17.44 | MHz | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met (stretch) |
| Supply rejection of the buffer at 100 kHz, extracted | ≥ 40 | 40.37 | 42.11 | 42.75 | dB | ff_hot, ss_cold, tt, trim codes 0, 64, 91, 117 and 127 | amplifier, switch network and bias extracted, DAC schematic | met (stretch) |
| Input-referred offset at the reset code, over mismatch | ≥ -15, ≤ 15 | -3.184 |  | 2.349 | mV | ff_hot, ss_cold, tt, 90 mismatch samples | amplifier, switch network and bias extracted, DAC schematic | met |
| Trim range below the reset code, input-referred | ≥ 20 | 24.33 | 24.36 | 24.77 | mV | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Trim range above the reset code, input-referred | ≥ 20 | 23.78 | 23.84 | 24.27 | mV | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Largest trim step of the 127, input-referred | ≤ 0.5 | 0.389 | 0.389 | 0.393 | mV | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Phase margin of the trim reference loop | ≥ 55 | 69.73 | 71.14 | 71.14 | deg | ff_hot, ss_cold, tt | amplifier, switch network and bias extracted, other blocks schematic | met |
| Bias start-up from a 5 us supply ramp | ≤ 10 | 3.618 | 3.85 | 4.542 | us | ff_hot, ss_cold, tt | amplifier, switch network and bias extracted, DAC schematic | met |
| Offset after trim, nominal typical run | ≥ -1.5, ≤ 1.5 | 0.1657 | 0.1657 | 0.1657 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Offset after trim, over mismatch | ≥ -1.5, ≤ 1.5 | -0.1517 |  | 0.1777 | mV | ff_hot, ss_cold, tt, 15 mismatch samples | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Calibration done after reset release | ≤ 40 | 20.2 |  | 20.3 | us | ff_hot, ss_cold, tt, 15 mismatch samples | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Supply current including the load current | ≤ 600 | 397.7 | 397.7 | 397.7 | uA | tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Offset after trim, 20 mV shift on one input device | ≥ -1.5, ≤ 1.5 | 0.0235 | 0.0235 | 0.0235 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Offset before trim, 20 mV shift on one input device | none | -10.39 | -10.39 | -10.39 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | measured (stretch) |
| Offset before trim, 20 mV shift on two devices of one branch | none | -20.5 | -20.5 | -20.5 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | measured (stretch) |
| Offset after trim, 20 mV shift on two devices of one branch | none | 0.1766 | 0.1766 | 0.1766 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | measured (stretch) |
| Offset before trim, 20 mV shift on two devices in opposite branches | none | -0.4064 | -0.4064 | -0.4064 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | measured (stretch) |
| Offset after trim, 20 mV shift on two devices in opposite branches | none | 0.169 | 0.169 | 0.169 | mV | tt | amplifier, switch network, latch and bias extracted, DAC schematic | measured (stretch) |
| Searched code against the best of all 128, on the model | ≤ 1 | 1 | 1 | 1 | codes | ff_hot, ss_cold, tt | model | met |
| Settled offset after trim, model less transistors | ≥ -0.6, ≤ 0.6 | -0.0002 | 0.0003 | 0.0003 | mV | ff_hot, ss_cold, tt | model against one transistor calibration (amplifier, switch network, latch and bias extracted, DAC schematic) | met |
| Failures of the self-checking controller bench | ≤ 0 | 0 | 0 | 0 |  | one run, RTL | RTL, Verilator and Icarus | met |
| Unknown controller outputs after reset | ≤ 0 | 0 | 0 | 0 |  | one run, RTL | RTL, Verilator and Icarus | met |
| Worst setup slack of the routed controller, slow and fast | ≥ 0 | 71.67 | 71.67 | 71.67 | ns | one run, slow and fast Liberty with 5% derate | routed controller, OpenROAD | met |
| Worst hold slack of the routed controller, slow and fast | ≥ 0 | 0.1204 | 0.1204 | 0.1204 | ns | one run, slow and fast Liberty with 5% derate | routed controller, OpenROAD | met |
| Routing and DRC violations of the controller | ≤ 0 | 0 | 0 | 0 |  | one run, slow and fast Liberty with 5% derate | routed controller, OpenROAD | met |
| Offset after a re-calibration from the searched code + 2 | ≥ -1.5, ≤ 1.5 | -0.1259 | 0.1657 | 0.1657 | mV | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Settling into 0.5 mV after a re-calibration, from the cal fall of its last decision | ≤ 1 | 0.05697 | 0.05839 | 0.06379 | us | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Settling into 0.5 mV after an abort, from the edge that ends the first fall-back decision at its strobe | ≤ 1 | 0.06711 | 0.06711 | 0.1437 | us | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Second-stage gm, whose lvt sink tracks the tails over corners | ≥ 1.6 | 2.47 | 2.478 | 2.572 | mS | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Smallest vds less vdsat of the amplifier's devices that are not diode-connected | ≥ 50 | 83.81 | 132.9 | 204.5 | mV | ff_hot, ss_cold, tt | schematic copy at the extracted amplifier's ports | met |
| Bias start-up from pbias at vdd and nbias at 0 with the supply up | ≤ 10 | 0.6785 | 0.8152 | 1.021 | us | ff_hot, ss_cold, tt | amplifier, switch network and bias extracted, DAC schematic | met |
| Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way | ≥ 40 | 57.99 |  | 99.17 | mV | ff_hot, ss_cold, tt, temp [-40, 125] | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Largest trim step of the 127 over mismatch samples | ≤ 0.5 | 0.356 |  | 0.426 | mV | ff_hot, ss_cold, tt, 15 mismatch samples | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Searched code on the model less on transistors, nominal and with 12 mV on one input device | ≤ 0 | 0 | 0 | 0 | codes | ff_hot, ss_cold, tt | model against two transistor calibrations (amplifier, switch network, latch and bias extracted, DAC schematic) | met |
| Smaller excursion at the strobe for 0.1 LSB either way, model over transistors | ≥ 0.8, ≤ 1.25 | 0.982 | 0.982 | 1.008 |  | ff_hot, ss_cold, tt | model against amp_modes (amplifier, switch network, latch and bias extracted, DAC schematic) | met |
| Searched code against the best of all 128, on the model from block runs alone | ≤ 1 | 1 | 1 | 1 | codes | ff_hot, ss_cold, tt | model, from block runs alone | met |
| Output error at the strobe that the cal edge's charge alone leaves, input at the latch threshold | ≥ -10, ≤ 10 | -5.328 |  | -1.362 | mV | ff_hot, ss_cold, tt, temp [-40, 125] | amplifier, switch network, latch and bias extracted, DAC schematic | met |
| Largest offset after trim that the search leaves on the model, over the offsets within the trim range | ≤ 1.5 | 0.2017 | 0.2097 | 0.2187 | mV | ff_hot, ss_cold, tt | model | met |
| Offset drift with the code that the search finds at 27 C held, the larger slope to -40 and to 125 C | none | 0.002028 | 0.003036 | 0.005501 | mV/C | ff_hot, ss_cold, tt | amplifier, switch network, latch and bias extracted, DAC schematic | measured (stretch) |
| Code after re-calibrations on the model from loaded codes 5 below to 5 above the best and near both ends, against the best | ≤ 1 | 0 | 0 | 0 | codes | ff_hot, ss_cold, tt | model, from block runs alone | met |
| Phase margin of the drawn amplifier as a unity-gain buffer into 5 pF and 20 kohm, extracted | ≥ 55 | 64.84 | 73.3 | 83.35 | deg | ff_hot, ss_cold, tt | amplifier extracted, other blocks schematic | met |
| Offset after trim, nominal typical run, with the switch network extracted | ≥ -1.5, ≤ 1.5 | 0.1656 | 0.1656 | 0.1656 | mV | tt | switch network extracted, other blocks schematic | met |
| Offset after trim, nominal typical run, with the latch extracted | ≥ -1.5, ≤ 1.5 | 0.1656 | 0.1656 | 0.1656 | mV | tt | latch extracted, other blocks schematic | met |
| Start-up of the drawn bias block from a 5 us supply ramp, extracted | ≤ 10 | 3.591 | 3.84 | 4.49 | us | ff_hot, ss_cold, tt | bias extracted, other blocks schematic | met |
<!-- end of the table of results -->

At the typical corner the nominal calibration ends at code 65 and 20.20 µs after reset release, with +0.166 mV of offset after trim, and the model ends at the same code with the same offset within 0.3 µV. At ss_cold both end at code 64 (−0.126 mV) and at ff_hot at code 66 (−0.001 mV). The 20 mV threshold shift moves the untrimmed offset by −10.4 mV on one input device, by −20.5 mV on two in one branch and by −0.4 mV on two in opposite branches, as the duplicated input stage predicts, and every case trims to within 0.18 mV. Over the 15 mismatch samples of CI the offset after trim lies within −0.152 to +0.178 mV, on both sides of zero, because the DAC's centre unit holds the output half a step low during the search.

The supply current row, 397.7 µA at tt including the 45 µA into the load, leaves out the controller, which runs in d_cosim and draws nothing there. The routed controller draws 35.5 µA during a calibration and 34.5 µA after done, from OpenROAD's report_power at the typical Liberty corner with the flow's parasitics and switching activity from an Icarus simulation of the routed netlist (flow bench in CI on 3a4ed2c, the same as on 998e65d). It was 12.2 µA and 10.7 µA before the re-calibration mode (CI on caba58d), which took it from 24 flip-flops to 66, almost all of the current being the clock tree and the flip-flops' clock pins. With it the typical supply current after done is 432 µA, against the specification's 600 µA.

Every planted fault entry is caught in the same run, each on a patched copy. In signoff/ninob_amp.toml, crossed_gate_straps (the quad's gate straps crossed in the layout) fails LVS, and untied_quad_ring (the quad's guard ring tied to vss only through the substrate) fails the metal-only trace of `make layout`. In signoff/ninob.toml, short_msb_units (four units missing from the DAC's most significant bit) gives a code distance of 4 at every corner on model_sweep, the model from block runs alone, and short_closed_count (the closed phase of each decision one cycle short) gives 5730 failures in the controller bench. The hold gate's dummy driven from the wrong phase, now patched in the switch network's schematic and layout alike, fails cal_edge_charge at all six points (−18.4 to −40.0 mV at the strobe against −1.3 to −5.3 mV without it) as hold_dummy_phase_edge, and the decision margin as hold_dummy_phase (24.2 mV at ss_cold and 125 °C against the 40 mV bar), so that entry is no longer a listed miss.

cal_edge runs the switch network at the cal edge with the amplifier, the DAC at code 64 and the loads, with the input on the latch's threshold. It prints the step that the hold gate's turn-off leaves across the Miller capacitor and the output error at the strobe that the edge alone leaves, which the row cal_edge_charge holds within ±10 mV. That bar is two thirds of the 15 mV that the worst crossing left above the 40 mV decision budget, and the derivation is in doc/design_review.rst.

Each of the five configurations ended in SIGNOFF PASS, with the lock compared against ../shared beside the clone. `.ci/run` on a clean clone of 3a4ed2c, the last run, timed with `/usr/bin/time -v` with nothing else running, took 46 min 45 s of wall time and 17,276 s of user time (288 core-minutes) on 8 cores, 16 min 45 s over the specification's aim of 30 minutes, so ci:time stands in signoff/pending. The sign-off rows of signoff/ninob.toml took 1,980 s, their runs adding up to 14,742 s, and its faults 535 s. Straight after it, `.ci/run` on a clean clone of a0bd2a0, the commit before the DAC's change and the five-code amp_psrr, took 46 min 13 s and 17,745 s (1,999 s and 472 s), so the two circuits cost the same and the machine ran the same work about half as long again as on the day of the run on 998e65d, which took 30 min 41 s and 11,281 s (1,271 s and 348 s, runs adding up to 9,885 s). Side by side on the same machine, with nothing else running, calibrate at tt took 262 s on the parent circuit and 275 s on the present one, and recal at tt 467 and 488 s. The cause of the machine's slowness was not looked into. Earlier runs took 25 min 52 s and 10,022 s on 281a228, 32 min 50 s on 09ded36, when recal and recal_abort started late among the whole circuit's rows (the re-calibration rows now come first among the project's rows, the model's fault first among the faults, and the flow runs beside the drawn blocks' configurations, design_notes.md), 22 min 47 s and 8,392 s on 8423a00 before the re-calibration mode, and 35 min 10 s on 6be0cf3, the first run with four blocks extracted, because Magic extracts every finger as a device (signoff/ninob.toml now simulates the extractions with their fingers merged, doc/design_review.rst, finding 39). Every log of the 3a4ed2c run under build/signoff (255 run logs) was searched for ngspice's "redefinition of .subckt" warning and none holds it, because signoff leaves out a deck's include of a block that is a cell of the configuration and puts the extracted netlist in its place. The commit after 3a4ed2c changes only the documents and the pending list.

Each bench's core time in the run on 15b3bb0 is the CPU time of its processes, read from /proc every half second while it ran: its ngspice runs and, for the command benches, the script, Verilator and the simulations that it starts. The re-calibration benches came later, and their lines give the user time of one run at tt with nothing else running (`/usr/bin/time -v signoff sim ... --samples 0`, on the working tree before 6a914bf), times three corners; in the runs on 281a228 and 998e65d their runs took 179 to 318 s and 252 to 461 s each under full load. amp_psrr's share is from before it swept five trim codes, which take one run at ss_cold from 9 s to 18 s of user time alone (bash's time around signoff sim, on 571a3db and its parent).

| Bench | ngspice runs | Core time (s) |
|---|---|---|
| calibrate | 16 | 2773 |
| model | 27 | 1819 |
| trim_dac | 18 | 863 |
| fault_one, fault_same, fault_opposite | 3 | 563 |
| model_sweep | 21 | 433 |
| amp_offset | 90 | 199 |
| amp_modes | 6 | 175 |
| bias_start | 3 | 129 |
| cal_edge | 6 | 56 |
| amp_ac | 3 | 46 |
| trim_ref, amp_psrr | 6 | 27 |
| logic | 0 | 10 (34 s alone with the mode's checks, on the working tree before 234f7ef) |
| recal (about 3 × 175) | 3 | 525 |
| recal_abort (about 3 × 192) | 3 | 576 |
| recal_drift (about 3 × 31) | 3 | 93 |
| faults: short_msb_units (model_sweep) | 21 | 412 |
| faults: hold_dummy_phase (amp_modes) | 6 | 107 |
| faults: hold_dummy_phase_edge (cal_edge) | 6 | 60 |
| faults: short_closed_count (logic) | 0 | 7 |
| signoff/ninob_switch.toml and ninob_latch.toml: calibrate | 2 | 276 |
| signoff/ninob_bias.toml: bias_start | 3 | 112 |
| signoff/ninob_amp.toml: amp_ac, extraction, DRC, LVS and its faults | 3 | 38 |
| DRC, LVS and extraction of the three small blocks | | 12 |
| build and tests: controller flow, d_cosim library, layouts, pytest | 1 | 100 |

### Model

model/ninob_model.sv is a real-number model of the buffer, the DAC, the switch network and the latch under the unchanged controller RTL. The model bench (model/bench.py) simulates the blocks at each corner (model/characterise.py: amp_ac and amp_modes for the loop and the two stages with cal high, trim_dac for the 128 codes, and the decks slew, clamps and settle in model/decks), writes the parameters, builds the model with Verilator and runs one calibration of the whole circuit on transistors. The model bench also runs a second transistor calibration, of a copy with 12 mV on one input device, and the model must end on the transistors' code in both (model_code_agreement). The model's latch holds its last decision below a resolving threshold measured on ninob_latch (model/decks/latch.sp), and the model's output excursion at ±0.1 LSB is held within 0.8 to 1.25 times amp_modes' at the same corner (model_decision_agreement). In CI on 15b3bb0 the model ends on the transistors' code in both calibrations at every corner (65 and 80 at tt), its settled offset after trim agrees within 0.3 µV, its excursion is 0.982 to 1.009 times the transistors', the searched code lies within one code of the best of all 128 for every one of 241 input offsets from −40 mV to +40 mV, and the largest residual within the trim range is 0.219 mV. The model settles from the low rail in 422 to 446 ns against 414 to 436 ns on transistors, and from the high rail in 62 to 90 ns against 76 to 106 ns. The bench took 1,819 s of core time over the three corners in that run, most of it in the two transistor calibrations. A second bench, model_sweep (model/bench.py --blocks), runs the block simulations and the model without the transistor calibrations, in 433 s of core time over the three corners, and its row model_sweep_search holds the searched code within one of the best as model_search does; the planted DAC fault is aimed at it, so that the faults stage runs no calibration. The model bench also runs the re-calibration mode at each corner, with 33 re-calibrations from loaded codes and an abort in each phase (doc/datasheet.md). doc/datasheet.md describes the model's equations and parameters.

### Controller

tb/ninob_search_tb.sv runs rtl/ninob_cal.sv around the model at the typical parameters in tests/cases/model_tt and checks that done rises exactly 203 cycles after reset release, that every decision keeps 5 closed cycles, 8 with cal high and the strobe in the last, that the code moves only at the end of a decision or the start of a re-calibration, that nothing moves after done while idle is low, that the searched code is within one of the best, and that a reset during the search (24 cases) clears the outputs at once and restarts to the same code. It then runs the re-calibration mode: 33 re-calibrations from loaded codes (5 below to 5 above the best, and codes 0 to 4 and 123 to 127 with the best at 2, at 125 and beyond each end of the range), each starting exactly 2^(interval + 7) cycles after done at intervals 0 to 2 and taking 49 cycles with 3 decisions or 140 with 10, with no fall-back where the window holds the end of the range; aborts at seven edges (closed phase, cal high, the end of a decision, the window's last edge, the first fall-back decision's strobe, the settling cycles), each restoring code at that edge and raising done exactly 10 cycles later, then a start postponed by idle low and a reset inside that re-calibration, which must clear every output at once; and loads in the wait, in the power-up search, after done, held for five cycles, on an edge where idle falls and on the edge where a re-calibration would start. At every edge trim must equal code while done is high, and limit must follow code. tb/ninob_cal_period_tb.sv runs the bare controller through the period at all 16 settings and with interval falling and rising mid-count (839 ms of simulated time in about 3 s). tb/ninob_cal_reset_tb.sv runs the controller in Icarus with rst_n unknown at power-up, cmp unknown until the first strobe, two asynchronous resets in the power-up search, one inside a re-calibration, a load and an abort, and counts the outputs (trim, code, limit, cal, strobe and done) that are ever unknown at a clock edge after release. The planted fault tests/faults/abort_keeps_trial.patch leaves the trial code on trim at an abort, and the logic bench fails on it. flow/ runs the controller through OpenROAD-flow-scripts on sky130hd at 10 MHz, timed at ss 100 °C 1.60 V and ff −40 °C 1.95 V with a 5% derate: 71.7 ns of setup slack (the 20 ns port budgets set it), 0.12 ns of hold slack, and no routing or DRC violation (CI on 3a4ed2c, the same as on 998e65d).

### Layout

Four of the five analog blocks are drawn, each by a short Magic script in layout/ that places the kit's generated devices by its own coordinates and paints its own wires into build/layout at build time. The trim DAC is still simulated from its schematic with estimated wire loads, as is the top level (netlist/ninob.spice keeps its estimated loads until the top is drawn). Every block has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and a capacitance-only extraction in its own configuration, and `make layout` traces each block's taps and dummies through metal alone. signoff/ninob.toml simulates the four extractions with each device's fingers merged into one multi-finger device (scripts/reduce_extracted.py), because Magic extracts every finger as a device and the whole circuit's time points cost a third more that way. At tt the calibration gives the same figures on both, and amp_ac's phase margin, bandwidth and gm2 agree within 0.4% at tt and ff_hot (doc/design_review.rst, finding 39). The blocks' own configurations simulate Magic's netlists.

| Block | Script | Size | Area | Devices: schematic, extracted, merged | Wiring capacitance | Own configuration in CI on 15b3bb0 |
|---|---|---|---|---|---|---|
| ninob_amp | layout/ninob_amp.tcl | 147.0 µm × 69.7 µm | 10,246 µm² | 33, 168, 24 | 779.5 fF | SIGNOFF PASS, phase margin 64.8° or more (ff_hot) |
| ninob_switch | layout/ninob_switch.tcl | 71.1 µm × 17.4 µm | 1,238 µm² | 18, 65, 18 | 179.0 fF | SIGNOFF PASS, +0.166 mV after trim at tt |
| ninob_latch | layout/ninob_latch.tcl | 73.8 µm × 27.4 µm | 2,023 µm² | 33, 47, 33 | 136.4 fF | SIGNOFF PASS, +0.166 mV after trim at tt |
| ninob_bias | layout/ninob_bias.tcl | 67.1 µm × 34.9 µm | 2,337 µm² | 23, 31, 16 | 182.2 fF | SIGNOFF PASS, start-up within 4.48 µs (ss_cold) |

The drawn blocks cover 15,844 µm² before they are placed together. Devices counts the schematic's instances, Magic's extracted devices (every finger one, dummies included) and the merged devices that signoff/ninob.toml simulates. Wiring capacitance is signoff's pex figure of the block's own configuration. The layout plots are drawn by layout/plot_layout.py (`make layout_plot`) from the GDS that the scripts of 15b3bb0 draw.

![ninob_amp layout](doc/ninob_amp_layout.png)

The amplifier's input quad sits in the centre in two rows, A B B A over B A A B, so that the centroids of inp's and inm's devices and of both pairs fall on the array's centre, with a dummy at each row end and the cascodes above their drains. The tails and cascode diodes, and the mirror loads, are interdigitated with dummies. The second stage is to the right, its 51-finger sink in four rows, with the Miller capacitor's two halves beside it and nothing but the plates on metal 3 under them. Each half's top plate takes metal 4 as one centre strap, because Magic counts metal 4 over the bottom plate as capacitance between the plates (finding 35).

![ninob_switch layout](doc/ninob_switch_layout.png)

The switch network has an NMOS row over vss and a PMOS row under vdd. The reference and feedback gates are drawn alike onto inm at the left, with inm on the same strips of each. The Miller gate, the hold gate and its charge dummy sit together on one ccout track, the dummy beside the hold gate, and hold and hold_late reach them on single gate contact rows away from ccout. The cal inverter, the hold delay's inverters, its 50 kΩ resistor and its capacitor follow to the right.

![ninob_latch layout](doc/ninob_latch_layout.png)

The latch's input pair, both regenerative pairs and the precharge devices are mirror images about one vertical axis, with the clocked tail on the axis in two halves and a dummy at each row end. The two input networks (10 kΩ and 1 pF at each gate) are mirrored on either side of the core. outp and outn must cross the axis, so each crosses once on its own track, and their extracted capacitances differ by 0.017 fF. The set-reset stage sits beyond the right-hand capacitor.

![ninob_bias layout](doc/ninob_bias_layout.png)

The bias places the NMOS diode in the middle of its eight degenerated copies between dummies, and the two PMOS devices as halves a b b a between dummies. r_b lies along the bottom between two dummy segments of its own width. The start-up stack, its two PMOS devices and its capacitor sit to the right in rings of their own.

### Crossings and sweeps

doc/crossings.md holds `make crossings JOBS=8` on commit ad31915, 230 signoff sim runs in 34 min 48 s of wall time on 8 cores, which include the controller's flow and, for the first minutes, four runs of another bench beside it, with the amplifier, switch network, latch and bias extracted (fingers merged) and the DAC from its schematic. Every row of the specification is met at the seven crossing corners (ss at 1.62 V and 125 °C, ff at 1.62 V and 125 °C, ff at 1.98 V and −40 °C, tt with high and with low passives, ss_cold with low passives and ff_hot with high passives) and, for amp_ac, amp_modes and cal_edge, at all 40 combinations of process (ss, tt, ff, sf, fs), supply (1.62 and 1.98 V), temperature (−40 and 125 °C) and passives (low and high). The worst figures are 66.3 dB of gain, 48.4 mV of decision margin and 1.98 mS of gm2 (all at fs, 1.62 V, 125 °C with high passives), 63.5° of phase margin (fs, 1.98 V, 125 °C with low passives), 11.4 MHz of bandwidth (ss hot, code 0), 70.6 mV of headroom (ss_cold, code 0), 64.6° in the trim reference loop and a 0.405 mV step (ss_cold with low passives), 23.3 mV of trim range (ff_hot with high passives), a bias start of 4.36 µs from the 5 µs ramp and 1.01 µs from pbias at vdd and nbias at 0, a start already settled when a 1 ms ramp reaches 1.62 V, and a nominal calibration within −0.12 to +0.17 mV drawing up to 533 µA (ff at 1.62 V, 125 °C). The one miss is the project's row cal_edge_charge at three cold combinations (below, and in signoff/pending). The stretch row supply_rejection is not in make crossings. amp_psrr run by hand at the 40 combinations (signoff sim crossings/grid.toml on ad31915) misses 40 dB at code 0 at 11 of them, all with high passives at 125 °C or 1.98 V, down to 39.08 dB at ff, 1.98 V, 125 °C, where ideal current sources in place of the DAC give 39.50 dB, so the miss is the amplifier's own (doc/design_notes.md and signoff/pending). The decision margin at the worst crossing fell from 55.0 mV (schematic switch network and latch, DAC unit I_ref / 64, on f0a7abf) to 48.4 mV, partly because 0.1 LSB is now a 7% smaller input.

doc/sweeps.md holds `make sweeps JOBS=4` on commit f0a7abf, before the switch network, latch and bias were drawn and before the DAC's unit became I_ref / 68; it was not run again. It took 150 min of wall time on 4 cores, with `make crossings JOBS=4` (60 min) beside it for its first hour. Every row was met over 30 mismatch samples. The largest trim step was 0.475 mV at ss_cold and 0.443 mV at ff_hot, with at least 22.1 mV of trim range either way. With the DAC's centre unit the offset after trim lay within −0.242 to +0.188 mV over the 90 calibrations at tt, ss_cold and ff_hot, about half of the worst before it (−0.459 mV, all below zero, make sweeps on 038cfaf); its spread at each corner, 0.36 to 0.40 mV, is still one trim step, as the search's resolution sets it. Every calibration is done within 20.2 µs.

### Pending

signoff/pending holds what is not met or not built yet, and CI prints it. Every row of the specification is built and met in CI. The list holds the project's row cal_edge_charge at the three cold combinations of the extremes where the edge's share of the decision is over its bar, the stretch row supply_rejection at the 11 combinations where the amplifier's own rejection at code 0 is below 40 dB, and the time of CI, 16 min 45 s over its aim in the last full run on a machine that ran the same work about half as long again as before. The high-po resistor width of r_b and r_d, which is to move to one of the kit's fixed widths when the DAC is drawn, is no row of the specification and stands open in doc/design_review.rst (finding 41). The three small blocks' entries went when their layouts and configurations came, and the fault entry hold_dummy_phase went when the drawn switch network made the decision margin catch it.

The list as it stands:

```
crossings:cal_edge_charge   outside CI the cal edge's share of the decision exceeds the row's 10 mV at 3 of the 40 combinations of the extremes, all at -40 C with low passives and sf or ss devices: -36.1 mV at sf, 1.98 V, -20.5 mV at ss, 1.98 V and -17.1 mV at sf, 1.62 V (make crossings on ad31915, four blocks extracted); amp_modes leaves 68.1 to 84.7 mV of decision margin there, so the decision holds, but the budget that the row takes from the worst crossing, which is hot and slow, does not
ci:time   .ci/run on a clean clone of 3a4ed2c took 46 min 45 s of wall time (17,276 s of user time) on 8 cores, 16 min 45 s over the 30 minute aim, and a0bd2a0 before it on the same machine 46 min 13 s (17,745 s), against 30 min 41 s for 998e65d's run; the whole circuit's rows keep all 8 cores busy (14,742 s of runs in 1,980 s), so reordering is spent and the benches' core time must come down, most of it calibrate (4,799 s of runs), recal (1,820 s), trim_dac (1,787 s) and the model bench (1,608 s)
crossings:supply_rejection   outside CI the stretch row supply_rejection misses 40 dB at code 0 at 11 of the 40 combinations of the extremes, all with high passives at 125 C or 1.98 V: 39.08 dB at ff, 1.98 V, 125 C, and 39.96 dB at best of the 11 (signoff sim crossings/grid.toml amp_psrr at each combination on ad31915, amplifier, switch network and bias extracted, DAC schematic); ideal current sources in place of the DAC give 39.50 dB at the worst, so the miss is the amplifier's own rejection with its loads unbalanced, not the DAC's
```

## Commands

`make` builds the controller library, the four drawn blocks' layouts, the fault copies and the controller's OpenROAD flow from source, then runs the typical calibration of the whole circuit and prints its figures.

`make check` is the test command. It runs the tests of the project's scripts (pytest), builds what the benches simulate, then runs the controller's flow beside `signoff run` on the four drawn blocks alone (signoff/ninob_amp.toml, ninob_switch.toml, ninob_latch.toml and ninob_bias.toml), and last `signoff run` on signoff/ninob.toml (every row of the buffer, with the model, logic and flow benches). `.ci/run` installs what is missing, runs `make check` with an empty HOME, prints the pending list, and passes only when each of the five configurations ends in SIGNOFF PASS or SIGNOFF OPEN.

`make model` runs the real-number model alone, in a few seconds, at the typical parameters in tests/cases/model_tt: one calibration of the nominal circuit (its waveform goes to build/model/calibration_model.txt), the settling from each rail, and the search at 241 input offsets against the best of all 128 codes. `MODEL_PARAMETERS=DIR` points it at another pair of parameter files, such as those that the model bench leaves in its run folder at any corner. `make model-parameters` rewrites tests/cases/model_tt from the model bench at tt.

`make logic` runs the controller's bench around the model (Verilator) and its reset test (Icarus), as the logic bench does in CI. `make flow` runs the controller's flow into build/flow, and `python3 flow/report.py` prints its slack, violations and power.

`make layout` draws the amplifier, the switch network, the latch and the bias into build/layout, one GDS each, and traces each block's taps and dummies through metal alone (layout/metal_nets.py), which fails when a guard ring or dummy reaches its rail only through the substrate or a well. `make layout_plot` redraws the four plots doc/ninob_*_layout.png from them. `signoff extract signoff/NAME.toml` writes a block's extracted netlist to build/extracted in seconds.

`make crossings` and `make sweeps` run outside CI. The first runs each block's shortest bench at the crossings of the specification's ranges that the three sign-off corners leave out, the bias start-up variants and amp_ac at codes 0 and 127 at every corner, and amp_ac, amp_modes and cal_edge at all 40 combinations of the extremes of process, supply, temperature and passives. The second runs trim_dac with 30 mismatch samples at ff_hot and ss_cold and calibrate with 30 samples at every corner. Both take `JOBS=N` (default 8) and write doc/crossings.md and doc/sweeps.md through crossings/write_tables.py.

`make curves` redraws the datasheet's plots in doc/curves from amp_ac, trim_dac, amp_noise and the model bench at the sign-off corners, from recal and recal_abort at tt, and from the runs of `make sweeps`, which it reads and does not rerun. `make curves-recalibration` redraws the re-calibration plot alone. `python3 scripts/write_datasheet.py --run "..."` rewrites the table of results in doc/datasheet.md and in this file from the values that `signoff run` leaves in build/signoff.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that everything that failed is on the pending list) |
| ngspice 45 | every bench, with KLU (Sparse 1.3 for .noise) |
| Verilator 5 | the controller's d_cosim library through `ngspice vlnggen`, the model bench and the controller bench |
| Icarus Verilog 13 | the four-state reset test, and the gate-level simulation for the controller's power |
| g++ | compiles the Verilator models (installed by .ci/run when missing) |
| sky130A PDK under $PDK_ROOT | device models (libs.tech/combined), sky130_fd_sc_hd cells, Liberty and Verilog models |
| OpenROAD-flow-scripts under $FLOW_HOME, with Yosys (read_slang) and OpenROAD | the controller's flow on sky130hd |
| GNU time, python3-yaml | used by OpenROAD-flow-scripts (installed by .ci/run when missing) |
| Python 3 with pytest | the scripts and their tests |
| matplotlib | the datasheet's plots (`make curves` installs it when missing) |
| Magic 8.3 | draws the four blocks from the kit's device generators (layout/ninob_*.tcl), and signoff's extraction |
| Netgen, KLayout | signoff's LVS and DRC of the drawn blocks, KLayout's DRC of the routed controller, and the metal-only trace of the drawn blocks' taps (KLayout's Python module) |
| GNU make | the build |

Every package named by the specification was available, so none was replaced.

## Operation

In normal mode (cal low) the switch network closes the feedback gate from out to inm and connects the Miller capacitor to the output, so the amplifier is a unity-gain buffer of vref. The trim DAC draws a steady current difference from the two first-stage nodes, which is the stored correction. The latch is not clocked, so nothing disturbs the reference pin.

Reset holds trim code 64. When rst_n rises, the controller synchronises it and waits 100 cycles in normal mode, so that the bias and the trim reference settle. It then decides one bit per 13 cycles from the MSB down: the trial bit is set with the loop closed for 5 cycles, then cal is raised for 8 cycles (feedback gate open, inm tied to vref, the Miller capacitor's output plate floating), and the latch is strobed in the last of them, 0.7 µs after cal rises. cmp is high when the output is above vref, and the controller then clears the trial bit. After the LSB it waits 10 cycles and raises done, which stays high until the next reset, load or re-calibration. The sequence takes 203 cycles (20.3 µs at 10 MHz). vout is valid only while done is high, and clk must run while done is low and while idle is high.

While done is low, the DAC's centre unit draws one unit's current from trim_down, which lowers the output by half a step. The search therefore ends on the code whose output lies within half a step of the reference, and when done rises the unit is steered to vdd and the output moves back by that half step. The offset after trim lies within about half a step either side of zero, not within one step below it.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vref | input | 0.9 V reference, through 1 kΩ from the bench |
| vout | output | buffered reference, into 5 pF ∥ 20 kΩ |
| clk | input | 10 MHz clock |
| rst_n | input | active-low reset, held low until vdd is in range |
| done | output | calibration finished |
| ck, rstb, cmp | output | buffered clock, reset and decision towards the controller |
| t0 to t6, cal, strobe, fin | input | controller outputs (trim code, calibration mode, latch strobe, done); done also releases the DAC's centre unit |

### Re-calibration during link idle

After done the controller can repeat the search while the receiver reports the link idle, to remove the drift of the trimmed offset with temperature. A period timer restarts when done rises. Once it has counted 2^(interval + 7) cycles (12.8 µs at interval 0 to 419 ms at interval 15, at 10 MHz), the first rising edge with idle high starts a re-calibration and lowers done. It searches a window of eight codes around the present code with three decisions of the same 13 cycles, so its first trial is the present code. A result inside the window, or at the end of the trim range, becomes the new code, and done rises after the 10 settling cycles, 49 cycles (4.9 µs) after it fell. A result at any other edge of the window shows that the best code lies at or beyond that edge. The controller then keeps the edge code and falls back to the full seven-bit search, 140 cycles (14.0 µs) in all. While done is low the rail is disturbed as in the power-up search, because each decision opens the loop and lets vout run towards a rail.

When idle is sampled low during a re-calibration, the same clock edge lowers cal and strobe and puts the last good code back on trim. The decision in progress is discarded. The loop then settles for the 10 cycles of the settling count and done rises, so done still marks a settled rail. idle must therefore fall at least 1.1 µs (one clock period and the settling count) before the link needs the rail. The next attempt waits a full period.

code always holds the last good code (the result of the last complete search, the kept window edge, or the last load), and trim equals code whenever done is high. limit is high while code is 0 or 127, where the offset may lie beyond the trim range. A rising edge with load high writes load_code into trim and code, ends any search, and raises done 10 cycles after the last edge with load high. A load during the power-up wait replaces the search, and done then rises 112 cycles after reset release. The order of priority is reset, load, abort and the start of a re-calibration. idle, interval, load and load_code are synchronous to clk, with the same 20 ns input budget as cmp, and take effect from the third rising edge after reset release.

| Pin | Direction | Function |
|---|---|---|
| idle | input | link idle, re-calibration allowed while high |
| interval[3:0] | input | re-calibration period of 2^(interval + 7) cycles |
| load | input | writes load_code at each rising edge where it is high |
| load_code[6:0] | input | stored code |
| code[6:0] | output | last good code |
| limit | output | code is 0 or 127 |

On transistors with the four drawn blocks extracted (recal, recal_abort and recal_drift in CI on 3a4ed2c), a re-calibration from the power-up code + 2 ends on the power-up code at each corner in 4.9 µs, with −0.126 to +0.166 mV of offset after it, and vout is within 0.5 mV of its settled value 0.057 to 0.064 µs after the last decision. An abort at the strobe of the first fall-back decision, with vout near the low rail, recovers within 0.5 mV in 0.067 to 0.144 µs, inside the 1.0 µs before done rises. With the code found at 27 °C held, the offset drifts by 0.0020 to 0.0055 mV/°C with nominal devices. On the model every one of 33 re-calibrations at each corner ends on the best code (model_sweep). doc/recalibration.md gives the mode's sequence and rows, and the plot below, drawn by `make curves-recalibration`, shows one re-calibration and one abort at tt.

![one re-calibration and one abort on transistors](doc/curves/recalibration.png)

The controller, rtl/ninob_cal.sv, is synthesisable SystemVerilog. In the benches it runs in ngspice through d_cosim as a Verilator library built by `ngspice vlnggen` (rtl/ninob_cal_cosim.sv gives it one input and one output vector).

## Files

| Path | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, and the top netlist/ninob.spice; netlist/ninob_dac.spice is written by scripts/write_dac.py |
| layout/ | one Magic script per drawn block, the drawing procedures that they share (procs.tcl), the metal-only trace of taps and dummies, the make rules and the plot script |
| rtl/ | the search controller, its d_cosim wrapper and the make rules that build the library |
| model/ | the real-number model, the model bench with its block simulations (characterise.py and three decks) and the make rules of `make model` |
| tb/ | the controller's self-checking bench around the model, the bare controller's period bench, its reset test and the script that runs them |
| flow/ | the OpenROAD-flow-scripts configuration, SDC and power run of the controller, and the report script of the flow bench |
| benches/ | plain ngspice testbenches, one per figure group, and the post script benches/trim_steps.py |
| scripts/ | write_dac.py (the DAC's unit array and its loop bench), write_faults.py (the threshold-fault copies of the extracted amplifier, written into build/faults at build time), plot_curves.py and write_datasheet.py |
| signoff/ | the locked limits, the five configurations that add cells, layouts, benches, faults and the project's own rows, and the pending list |
| crossings/ | the configuration of the crossing corners, two start-up benches, the make rules of `make crossings` and `make sweeps`, and the table generator |
| doc/ | the datasheet, recalibration.md (the re-calibration mode's design), design_review.rst, design_notes.md, the generated tables crossings.md and sweeps.md, the plots in doc/curves with their make rules, and the four layout plots |
| tests/ | tests of the project's scripts with their inputs in tests/cases (including the model's typical parameters), and the planted faults in tests/faults |
