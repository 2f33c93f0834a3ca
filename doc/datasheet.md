# Ninob datasheet

Ninob is a self-calibrating 0.9 V reference buffer for the analog front end of an optical-link receiver on SKY130 (sky130A). It copies a 0.9 V reference onto the bias and threshold rail of the transimpedance and limiting amplifiers, modelled as 5 pF in parallel with 20 kΩ. At power-up a successive-approximation search trims the buffer's offset with a 7-bit current DAC, and the output then stays within ±1.5 mV of the reference.

The amplifier is a two-stage Miller design whose first stage holds two NMOS differential pairs, each with its own tail, on one PMOS mirror load. Each input side holds one device of each pair, so a threshold shift in one input device moves the offset only half as far as in a single pair.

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
             └──────────────┘                ▲
                                  clk, rst_n through kit buffers
```

| Block | Contents |
|---|---|
| ninob_bias | beta-multiplier with start-up, pbias and nbias for every block |
| ninob_amp | two-stage Miller amplifier with the duplicated NMOS input stage, drawn in common centroid |
| ninob_dac | 7-bit binary current DAC into the two first-stage nodes, with its own reference loop |
| ninob_switch | transmission gates for feedback, reference and Miller capacitor, and the delayed hold gate |
| ninob_latch | StrongARM latch with an SR output stage, comparing vout with vref |
| ninob_cal | synthesisable SystemVerilog search controller (rtl/ninob_cal.sv) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | analog and controller supply |
| vss | supply | 0 V | ground |
| vref | analog input | 0.9 V | reference, from a source of 1 kΩ |
| vout | analog output | 0.9 V | buffered reference into 5 pF ∥ 20 kΩ, valid while done is high |
| clk | digital input | 0 to vdd | 10 MHz clock, running until done rises |
| rst_n | digital input | 0 to vdd | active-low reset, held low until vdd is in range |
| done | digital output | 0 to vdd | high once the search has ended |

clk, rst_n and done pass through sky130_fd_sc_hd__buf_2 cells at the macro's edge. The pins ck, rstb, cmp, t0 to t6, cal, strobe and fin of netlist/ninob.spice connect the analog blocks with the controller and are internal to the macro.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | −40 | 27 | 125 | °C |
| Reference vref | | 0.9 | | V |
| Reference source resistance | | 1 | | kΩ |
| Load | | 5 ∥ 20 | | pF ∥ kΩ |
| Clock frequency | | 10 | | MHz |

Sign-off corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 °C, low resistors and capacitors).

## Operation

Reset holds trim code 64 with the buffer in normal mode, in which the switch network closes the loop from vout to inm and connects the Miller capacitor. When rst_n rises the controller synchronises it in two cycles and waits 100 cycles for the bias and the trim reference to settle. It then decides one bit per 13 cycles, from the MSB down.

| Cycles of a decision | cal | strobe | State of the buffer |
|---|---|---|---|
| 1 to 5 | low | low | trial code applied, loop closed |
| 6 to 12 | high | low | loop open, inm tied to vref, Miller capacitor out, output runs towards a rail |
| 13 | high | high | latch compares vout with vref, 0.7 µs after cal rises; the trial bit is cleared when vout is above vref |

After the LSB the controller waits 10 cycles and raises done, which stays high until the next reset. A calibration therefore ends 203 cycles (20.3 µs) after rst_n rises. A reset during the search restarts it from code 64.

Until done rises, the DAC's centre unit draws one unit's current from trim_down and lowers the output by half a step, so the search ends on the code nearest the reference. When done rises the unit is steered to vdd, and the output moves back by that half step.

## Electrical characteristics

Every row of the specification, over the three sign-off corners. Typ is the nominal run at tt, and Min and Max cover every corner, temperature and mismatch sample of the row. Source says what was simulated: the model, the schematic with the amplifier extracted from its layout (capacitance only), the extracted amplifier alone, RTL, or the routed controller. The fault rows run on renamed schematic copies of the amplifier.

<!-- table of results: written by scripts/write_datasheet.py -->
Values from CI on commit 65c89ac (`.ci/run` on a clean clone, `signoff run signoff/ninob.toml` and `signoff run signoff/ninob_amp.toml`).

| Parameter | Limit | Min | Typ | Max | Unit | Conditions | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain into 5 pF and 20 kohm, extracted | ≥ 60 | 65.67 | 73.33 | 73.33 | dB | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Phase margin as a unity-gain buffer into the load, extracted | ≥ 55 | 66.13 | 74.38 | 84.41 | deg | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Unity-gain bandwidth into the load, extracted | ≥ 10 | 12.85 | 14.75 | 17.07 | MHz | ff_hot, ss_cold, tt | schematic, amplifier extracted | met (stretch) |
| Supply rejection of the buffer at 100 kHz, extracted | ≥ 40 | 41.82 | 43.65 | 45.45 | dB | ff_hot, ss_cold, tt | schematic, amplifier extracted | met (stretch) |
| Input-referred offset at the reset code, over mismatch | ≥ -15, ≤ 15 | -1.882 |  | 2.883 | mV | ff_hot, ss_cold, tt, 90 mismatch samples | schematic, amplifier extracted | met |
| Trim range below the reset code, input-referred | ≥ 20 | 25.82 | 25.82 | 26.11 | mV | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Trim range above the reset code, input-referred | ≥ 20 | 25.3 | 25.3 | 25.61 | mV | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Largest trim step of the 127, input-referred | ≤ 0.5 | 0.413 | 0.413 | 0.423 | mV | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Phase margin of the trim reference loop | ≥ 55 | 70.34 | 71.76 | 71.76 | deg | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Bias start-up from a 5 us supply ramp | ≤ 10 | 3.401 | 3.681 | 4.324 | us | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Offset after trim, nominal typical run | ≥ -1.5, ≤ 1.5 | -0.1009 | -0.1009 | -0.1009 | mV | tt | schematic, amplifier extracted | met |
| Offset after trim, over mismatch | ≥ -1.5, ≤ 1.5 | -0.4594 |  | -0.0512 | mV | ff_hot, ss_cold, tt, 15 mismatch samples | schematic, amplifier extracted | met |
| Calibration done after reset release | ≤ 40 | 19.1 |  | 19.2 | us | ff_hot, ss_cold, tt, 15 mismatch samples | schematic, amplifier extracted | met |
| Supply current including the load current | ≤ 600 | 348.1 | 348.1 | 348.1 | uA | tt | schematic, amplifier extracted | met |
| Offset after trim, 20 mV shift on one input device | ≥ -1.5, ≤ 1.5 | -0.1166 | -0.1166 | -0.1166 | mV | tt | schematic | met |
| Offset before trim, 20 mV shift on one input device | none | -9.722 | -9.722 | -9.722 | mV | tt | schematic | measured (stretch) |
| Offset before trim, 20 mV shift on two devices of one branch | none | -19.85 | -19.85 | -19.85 | mV | tt | schematic | measured (stretch) |
| Offset after trim, 20 mV shift on two devices of one branch | none | -0.2087 | -0.2087 | -0.2087 | mV | tt | schematic | measured (stretch) |
| Offset before trim, 20 mV shift on two devices in opposite branches | none | 0.2918 | 0.2918 | 0.2918 | mV | tt | schematic | measured (stretch) |
| Offset after trim, 20 mV shift on two devices in opposite branches | none | -0.1093 | -0.1093 | -0.1093 | mV | tt | schematic | measured (stretch) |
| Searched code against the best of all 128, on the model | ≤ 1 | 1 | 1 | 1 | codes | ff_hot, ss_cold, tt | model | met |
| Settled offset after trim, model less transistors | ≥ -0.6, ≤ 0.6 | -0.0001 | -0.0001 | 0.0002 | mV | ff_hot, ss_cold, tt | model against one transistor calibration (schematic, amplifier extracted) | met |
| Failures of the self-checking controller bench | ≤ 0 | 0 | 0 | 0 |  | one run, RTL | RTL, Verilator and Icarus | met |
| Unknown controller outputs after reset | ≤ 0 | 0 | 0 | 0 |  | one run, RTL | RTL, Verilator and Icarus | met |
| Worst setup slack of the routed controller, slow and fast | ≥ 0 | 78 | 78 | 78 | ns | one run, slow and fast Liberty with 5% derate | routed controller, OpenROAD | met |
| Worst hold slack of the routed controller, slow and fast | ≥ 0 | 0.1295 | 0.1295 | 0.1295 | ns | one run, slow and fast Liberty with 5% derate | routed controller, OpenROAD | met |
| Routing and DRC violations of the controller | ≤ 0 | 0 | 0 | 0 |  | one run, slow and fast Liberty with 5% derate | routed controller, OpenROAD | met |
| Second-stage gm, whose lvt sink tracks the tails over corners | ≥ 1.6 | 2.526 | 2.526 | 2.601 | mS | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Bias start-up from pbias at vdd and nbias at 0 with the supply up | ≤ 10 | 0.6212 | 0.7676 | 0.9552 | us | ff_hot, ss_cold, tt | schematic, amplifier extracted | met |
| Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way | ≥ 40 | 47.58 |  | 84.16 | mV | ff_hot, ss_cold, tt, temp [-40, 125] | schematic, amplifier extracted | met |
| Largest trim step of the 127 over mismatch samples | ≤ 0.5 | 0.374 |  | 0.463 | mV | ff_hot, ss_cold, tt, 15 mismatch samples | schematic, amplifier extracted | met |
| Phase margin of the drawn amplifier as a unity-gain buffer into 5 pF and 20 kohm, extracted | ≥ 55 | 66.13 | 74.38 | 84.41 | deg | ff_hot, ss_cold, tt | extracted | met |
<!-- end of the table of results -->

## Supply current

The supply current row counts the analog blocks and the 45 µA into the load. The controller runs in d_cosim, which draws nothing, so its current comes from the routed controller instead. OpenROAD's report_power at the typical Liberty corner (25 °C, 1.8 V) with the flow's parasitics and switching activity from an Icarus simulation of the routed gate netlist gives 18.8 µW (10.4 µA) during a calibration and 16.4 µW (9.1 µA) after done, almost all of it the clock tree, which keeps running (flow bench, flow/report.py, in CI on commit 65c89ac). With the controller the typical supply current is 357 µA after done, against the specification's 600 µA. The gate-level simulation uses the kit's functional cell models with unit delay, so glitch power is not counted, and the parasitics are the flow's nominal extraction.

## Offset before and after trim

Over 30 mismatch samples at each corner (`make sweeps JOBS=8` on commit 038cfaf, schematic with the amplifier extracted):

| Corner | Offset | Min (mV) | Mean (mV) | Max (mV) | Std. dev. (mV) |
|---|---|---|---|---|---|
| tt | before trim | −2.688 | 0.184 | 4.202 | 1.614 |
| tt | after trim | −0.454 | −0.208 | −0.019 | 0.128 |
| ss_cold | before trim | −2.867 | 0.171 | 4.343 | 1.732 |
| ss_cold | after trim | −0.459 | −0.211 | −0.007 | 0.116 |
| ff_hot | before trim | −2.428 | 0.346 | 4.278 | 1.548 |
| ff_hot | after trim | −0.455 | −0.302 | −0.051 | 0.112 |

Offset before trim is input-referred at code 64, and offset after trim is the closed-loop output's error from the reference. The search stops at the last code whose output lies below the reference, so the trimmed offset lies within one step (about 0.42 mV) below zero.

![offset before and after trim](curves/offset_samples.png)

## Crossings

Outside CI each block's shortest bench and one nominal calibration run at the seven crossings of the specification's ranges that the sign-off corners leave out, and amp_ac and amp_modes at all 40 combinations of process (ss, tt, ff, sf, fs), supply (1.62 and 1.98 V), temperature (−40 and 125 °C) and passives (low and high) (doc/crossings.md, `make crossings JOBS=4` on commit f0a7abf, schematic with the amplifier extracted). Every row holds there. The worst cases are 66.1 dB of gain and 55.0 mV of decision margin (fs, 1.62 V, 125 °C with high passives), 64.9° of phase margin, 10.97 MHz of bandwidth, 69.6 mV of headroom, 24.6 mV of trim range, a 0.436 mV trim step, a bias start of 4.32 µs from the 5 µs ramp, and a nominal calibration within −0.20 to +0.05 mV drawing up to 537 µA.

## Noise

The output noise of the closed-loop buffer at code 64 is an estimate from `.noise` (benches/amp_noise.sp in `make curves JOBS=4` on commit 1a567e3, schematic with the amplifier extracted), because ngspice has no periodic noise analysis and the clocked calibration cannot be analysed for noise. After calibration nothing switches, so the estimate describes the buffer in use.

| Corner | Density at 100 kHz (nV/√Hz) | 1 kHz to 100 MHz (µV rms) |
|---|---|---|
| tt | 17.4 | 121.8 |
| ss_cold | 15.9 | 111.0 |
| ff_hot | 20.0 | 151.1 |

At tt the nulling resistor is the largest single contributor, with about 9.5 % of the noise power in ngspice's per-device totals of the same deck. Below about 10 kHz the noise is mostly 1/f, so the integrated figure depends on its lower limit.

![output noise density](curves/noise.png)

## Model

model/ninob_model.sv is a real-number SystemVerilog model of the buffer, DAC, switch network and latch under the unchanged rtl/ninob_cal.sv. Its parameters are read at time zero from two files that the model bench writes from block simulations at the same corner:

| Parameters | Simulation |
|---|---|
| loop gain, unity-gain frequency, second pole | benches/amp_ac.sp, Tian probe in normal mode |
| first-stage gain and pole, second-stage gain and pole, decision offset | benches/amp_modes.sp, cal high |
| 128 settled offsets, one per code | benches/trim_dac.sp, operating points |
| slew rate up and down | model/decks/slew.sp, 0.4 V step on the reference |
| clamps of the first-stage node and the output | model/decks/clamps.sp, cal high, 20 mV either way |
| offset tail after each rail | model/decks/settle.sp, one decision's closed phase after 600 ns at code 0 or 127 |
| share of the held step that the first-stage node takes when the loop closes | model/decks/settle.sp, trim_up and ccout saved |
| latch resolving threshold after each decision | model/decks/latch.sp, ninob_latch strobed after the opposite decision |
| centre step while done is low | benches/trim_dac.sp, centre_step_mv |

In normal mode the model is a two-pole loop whose integrator (the Miller capacitor's charge) is slew limited. With cal high the first-stage node moves towards its gain times the remaining offset with its own pole and clamps, and the output follows through the second stage into its rails while the Miller capacitor holds its charge. When the loop closes, the first-stage node takes about 0.65 of the held step at once, as on transistors, and the rest returns through the slew-limited integrator, so the output's return from a rail is limited by the slew rate. When the output leaves the low rail, the second stage's sink comes out of triode and kicks nbias, which the bias block restores in about 120 ns; the model carries this as an offset tail. The latch decides on vout against vref at the strobe, and holds its last decision when the difference is below the resolving threshold measured on ninob_latch (0.5 to 2.6 µV after a high decision, below 1 nV after a low one). While done is low the DAC's centre unit lowers the output by centre_step, half a step.

The model bench's figures at the three corners (CI on commit 65c89ac), against the transistors of the same run:

| Corner | Searched code, model | Searched code, transistors | Offset after trim, model (mV) | Offset after trim, transistors (mV) | Largest code distance | Settling from the low rail, model / transistors (ns) | Settling from the high rail, model / transistors (ns) |
|---|---|---|---|---|---|---|---|
| tt | 63 | 63 | −0.1010 | −0.1009 | 1 | 365 / 363 | 50 / 95 |
| ss_cold | 63 | 63 | −0.1180 | −0.1180 | 1 | 356 / 367 | 56 / 102 |
| ff_hot | 62 | 62 | −0.3488 | −0.3490 | 1 | 353 / 348 | 78 / 118 |

The largest code distance is taken over 241 input offsets from −40 mV to +40 mV, which covers the trim range of about ±26 mV and beyond it on both sides. The search ends on the last code whose output lies below the reference, which is one code from the code nearest zero for some offsets, so a distance of one is the search's own resolution. With four units missing from the most significant bit (the planted fault tests/faults/short_msb_units.patch, which CI runs on a patched copy) the distance is 4 to 5 codes at the three corners, while the model still agrees with the transistors, because both see the same faulty DAC.

`make model` runs the model alone at the typical parameters in tests/cases/model_tt in a few seconds. `make model-parameters` rewrites those files from the model bench at tt.

![one calibration on transistors and on the model](curves/calibration.png)

## Curves

![loop gain and phase, extracted amplifier](curves/loop_gain.png)

![offset against trim code](curves/trim_codes.png)

![ninob_amp layout](ninob_amp_layout.png)

The curves are made by `make curves` (doc/curves.mk and scripts/plot_curves.py) with `JOBS=4` on commit 1a567e3 (the uncommitted changes then were to documents and scripts/write_datasheet.py only). The loop gain comes from benches/amp_ac.sp and the offset against code from benches/trim_dac.sp at the three sign-off corners, the histograms from the runs of `make sweeps`, and the calibration from the model bench at tt.

## Layout

The amplifier core is drawn by layout/ninob_amp.tcl with Magic and the kit's device generators (147.0 µm × 69.7 µm, 10,246 µm²). The input quad is placed in common centroid, A B B A over B A A B, with dummies at each row end, and the tails and mirror loads are interdigitated with dummies. It passes DRC (KLayout and Magic) and LVS (Netgen) in signoff/ninob_amp.toml, and every bench that holds the amplifier simulates its extracted netlist. The other blocks are schematics with estimated wire loads.
