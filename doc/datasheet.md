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
| done | digital output | 0 to vdd | high while the loop is closed on the last good code and settled |
| idle | digital input | 0 to vdd | link idle, re-calibration allowed while high |
| interval[3:0] | digital input | 0 to vdd | re-calibration period of 2^(interval + 7) clock cycles |
| load | digital input | 0 to vdd | writes load_code at each rising clock edge where it is high |
| load_code[6:0] | digital input | 0 to vdd | stored trim code |
| code[6:0] | digital output | 0 to vdd | last good trim code |
| limit | digital output | 0 to vdd | code is 0 or 127, the offset may lie beyond the trim range |

clk, rst_n and done pass through sky130_fd_sc_hd__buf_2 cells at the macro's edge. idle, interval, load, load_code, code and limit are ports of the controller alone. They are synchronous to clk, with the same 20 ns budget as the controller's other ports, and take effect from the third rising edge after reset release. The pins ck, rstb, cmp, t0 to t6, cal, strobe and fin of netlist/ninob.spice connect the analog blocks with the controller and are internal to the macro.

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

After the LSB the controller waits 10 cycles and raises done. A calibration therefore ends 203 cycles (20.3 µs) after rst_n rises. A reset during any search restarts the power-up sequence from code 64.

Until done rises, the DAC's centre unit draws one unit's current from trim_down and lowers the output by half a step, so the search ends on the code nearest the reference. When done rises the unit is steered to vdd, and the output moves back by that half step.

## Re-calibration during link idle

After done the controller repeats a short search while idle is high, to follow the drift of the trimmed offset with temperature, and gives the rail back when idle falls. The analog blocks and the decision timing are those of the power-up search.

| Event | Cycles | Time at 10 MHz |
|---|---|---|
| period, from the edge that raises done to the start of a re-calibration with idle high | 2^(interval + 7) | 12.8 µs (interval 0) to 419 ms (interval 15) |
| re-calibration within the window, done low | 3 × 13 + 10 = 49 | 4.9 µs |
| re-calibration with the fall-back, done low | 3 × 13 + 7 × 13 + 10 = 140 | 14.0 µs |
| abort, idle falling to cal falling | at most 1 | 0.1 µs |
| abort, edge sampling idle low to done rising | 10 | 1.0 µs |
| load, last edge with load high to done rising | 10 (112 from reset release when loaded in the power-up wait) | 1.0 µs |

A re-calibration searches the eight codes from base = min(max(code, 4), 124) − 4, so its first trial is the present code. A result strictly inside the window, or at 0 or 127, becomes the new code. A result at another edge of the window keeps that edge code, which lies nearer the best, and the full search from code 64 follows. The window follows a drift of −3 to +2 codes between two re-calibrations. While done is low the DAC's centre unit lowers the output by half a step, and each decision opens the loop, so vout runs towards a rail for 0.8 µs in each of the three to ten decisions.

When idle is sampled low during a re-calibration, that edge lowers cal and strobe, discards the decision in progress and puts code back on trim, and done rises 10 cycles later. idle must therefore fall at least 1.1 µs before the link needs the rail. An aborted re-calibration is tried again one period after done rises. Reset takes priority over load, load over an abort, and an abort over the start of a re-calibration. trim equals code whenever done is high, and limit is high while code is 0 or 127.

Figures of recal, recal_abort and recal_drift in CI on commit 3a4ed2c, with the amplifier, switch network, latch and bias extracted. recal loads the power-up code + 2 after the power-up search, and recal_abort loads code 76 through the power-up wait and drops idle so that the edge ending the first fall-back decision's strobe cycle samples it.

| Corner | Codes: power-up, loaded, after | Offset after a re-calibration (mV) | Re-calibration time (µs) | Settling after the last decision (µs) | Abort: code kept, vout at the abort edge (V), recovery (µs) | Offset at −40 / 27 / 125 °C with code 65 held (mV) | Drift (mV/°C) |
|---|---|---|---|---|---|---|---|
| tt | 65, 67, 65 | +0.166 | 4.90 | 0.058 | 72, 0.156, 0.067 | +0.276 / +0.166 / −0.132 | 0.0030 |
| ss_cold | 64, 66, 64 | −0.126 | 4.90 | 0.064 | 72, 0.294, 0.069 | +0.247 / +0.149 / −0.050 | 0.0020 |
| ff_hot | 66, 68, 66 | −0.001 | 4.90 | 0.057 | 72, 0.089, 0.144 | +0.288 / +0.155 / −0.384 | 0.0055 |

The abort keeps code 72, the window edge that the comparator reached before the fall-back, so the output settles 2.3 to 2.9 mV above the reference until the next re-calibration, which starts from 72. The held Miller charge brings vout back from the low rail within about 30 ns of the loop closing, and the rest is a small overshoot. The drift comes from the drift bench's own search at 27 °C, which reproduces the controller's half-step rule without the controller and finds code 65 at each corner, and it uses nominal devices, so the drift that mismatch adds was not simulated. At 0.0055 mV/°C the window's reach of 2 codes upwards (0.78 mV at the smallest step) covers more than 140 °C between two re-calibrations, so even the slowest period follows any realistic temperature slew while re-calibrations complete.

The model bench runs the same RTL through 33 re-calibrations at each corner (model_sweep in CI on 3a4ed2c):

| Corner | Best code | Code after a re-calibration from 5 below / 5 above the best | Largest code distance over the 33 starts | Longest re-calibration (cycles) | Settling after the last decision (µs) | Recovery after an abort in the first fall-back decision (µs) |
|---|---|---|---|---|---|---|
| tt | 65 | 65 / 65 | 0 | 140 | 0.269 | 0.265 |
| ss_cold | 64 | 64 / 64 | 0 | 140 | 0.272 | 0.227 |
| ff_hot | 66 | 66 / 66 | 0 | 140 | 0.259 | 0.259 |

The model settles more slowly than the transistors after a re-calibration's last decision and after an abort. Its tail after a rail is fitted from model/decks/settle.sp, where the code steps from 0 or 127 back to 64 and the tail decays with about 0.14 µs, while after a re-calibration's decision the transistors' tail has gone within about 0.1 µs. The cause of the difference was not looked into further, and the model lies on the slow side of both rows.

The plot below is drawn by `make curves-recalibration` (doc/curves.mk and scripts/plot_curves.py) from recal and recal_abort at tt, run on commit 281a228 with the drawn blocks extracted.

![one re-calibration and one abort on transistors](curves/recalibration.png)

## Electrical characteristics

Every row of the specification, over the three sign-off corners. Typ is the nominal run at tt, and Min and Max cover every corner, temperature and mismatch sample of the row. Source says what was simulated: the model, the blocks extracted from their layouts (capacitance only) with the others from their schematics, RTL, or the routed controller. The fault rows run on copies of the extracted amplifier with the shift on the named devices' fingers. The last four rows are the drawn blocks' own configurations.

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

## Supply current

The supply current row counts the analog blocks and the 45 µA into the load. The controller runs in d_cosim, which draws nothing, so its current comes from the routed controller instead. OpenROAD's report_power at the typical Liberty corner (25 °C, 1.8 V) with the flow's parasitics and switching activity from an Icarus simulation of the routed gate netlist gives 35.5 µA during a calibration and 34.5 µA after done with idle low, almost all of it the clock tree and the flip-flops' clock pins, which keep running (flow bench, flow/report.py, in CI on commit 3a4ed2c, the same as on 998e65d). The re-calibration mode took the controller from 24 flip-flops to 66 and its current from 12.2 and 10.7 µA (CI on caba58d). With the controller the typical supply current is 432 µA after done (397.7 µA of analog blocks and load in CI on 3a4ed2c), against the specification's 600 µA. The nominal calibration draws 560 µA at ff_hot and 537 µA at ff, 1.62 V, 125 °C, the most of any corner run (make sweeps and make crossings on f0a7abf), mostly in the 51-finger second-stage sink. The gate-level simulation uses the kit's functional cell models with unit delay, so glitch power is not counted, and the parasitics are the flow's nominal extraction.

## Offset before and after trim

Over 30 mismatch samples at each corner (`make sweeps JOBS=4` on commit f0a7abf, schematic with the amplifier extracted, before the other blocks were drawn and before the DAC's unit became I_ref / 68, and not run again since; the statistics from scripts/plot_curves.py in `make curves JOBS=8` on the same commit):

| Corner | Offset | Min (mV) | Mean (mV) | Max (mV) | Std. dev. (mV) |
|---|---|---|---|---|---|
| tt | before trim | −2.391 | −0.458 | 1.485 | 1.014 |
| tt | after trim | −0.187 | 0.022 | 0.175 | 0.115 |
| ss_cold | before trim | −2.434 | −0.359 | 1.829 | 1.089 |
| ss_cold | after trim | −0.209 | −0.017 | 0.188 | 0.116 |
| ff_hot | before trim | −2.885 | −1.034 | 0.781 | 0.977 |
| ff_hot | after trim | −0.242 | −0.055 | 0.158 | 0.108 |

Offset before trim is input-referred at code 64, and offset after trim is the closed-loop output's error from the reference. During the search the DAC's centre unit lowers the output by half a step, so the search ends on the code nearest the reference, and the trimmed offset lies within about half a step (0.21 mV) either side of zero.

![offset before and after trim](curves/offset_samples.png)

## Calibration edge

When cal rises the switch gates leave charge on inm and on the Miller capacitor's floating plate, and it moves the output at the strobe as an input offset would. benches/cal_edge.sp holds the input on the latch's threshold and prints the output error at the strobe that the edge alone leaves, and the step across the Miller capacitor at the hold gate's turn-off. The decision budget allows the edge at most 10 mV at the strobe (doc/design_review.rst, finding 33).

| Corner | −40 °C (mV) | 125 °C (mV) | Plate step at −40 / 125 °C (mV) | Hold gate opens after cal (ns), −40 / 125 °C |
|---|---|---|---|---|
| tt | −1.74 | −2.69 | +0.004 / −0.343 | 18.7 / 20.3 |
| ss_cold | −4.69 | −5.33 | +0.051 / −0.245 | 25.4 / 28.1 |
| ff_hot | −2.56 | −1.33 | +0.186 / −0.122 | 13.5 / 14.6 |

Values from CI on commit 15b3bb0, with the amplifier, switch network, latch and bias extracted. On the schematic switch network (CI on 9e05d91) the error was +0.18 to +3.07 mV at the same points, so the drawn network's wiring moves it by about −2 to −5 mV. With the hold gate's dummy driven from the wrong phase (the planted fault) the error is −18.4 to −40.0 mV at the same six points. Over the 40 combinations of the extremes, each at its own temperature, the error lies within −9.5 to +1.9 mV at 37 of them and reaches −17.1 to −36.1 mV at three cold ones with low passives and sf or ss devices, where the amplifier's gain is high and amp_modes still leaves 68.1 to 84.7 mV of decision margin (make crossings on ad31915).

## Crossings

Outside CI each block's shortest bench, one nominal calibration, one re-calibration, one abort and the drift bench run at the seven crossings of the specification's ranges that the sign-off corners leave out, and amp_ac, amp_modes and cal_edge at all 40 combinations of process (ss, tt, ff, sf, fs), supply (1.62 and 1.98 V), temperature (−40 and 125 °C) and passives (low and high) (doc/crossings.md, `make crossings JOBS=8` on commit ad31915, 230 runs in 34 min 48 s of wall time with the controller's flow, with the amplifier, switch network, latch and bias extracted). Every row of the specification holds there. The worst cases are 66.3 dB of gain and 48.4 mV of decision margin (fs, 1.62 V, 125 °C with high passives), 63.5° of phase margin, 11.4 MHz of bandwidth, 70.6 mV of headroom, 23.3 mV of trim range, a 0.405 mV trim step, a bias start of 4.36 µs from the 5 µs ramp, and a nominal calibration within −0.12 to +0.17 mV drawing up to 533 µA. At the seven crossings a re-calibration from the found code + 2 leaves −0.117 to +0.170 mV and settles in 0.039 to 0.085 µs after its last decision, an abort in the fall-back recovers in 0.042 to 0.189 µs (the slowest at ff_hot with high passives), and the drift with the code held is 0.0020 to 0.0056 mV/°C. amp_psrr, which make crossings does not run, gives 39.08 to 44.88 dB at 100 kHz over the 40 combinations, the worst of trim codes 0, 64, 91, 117 and 127, and is below 40 dB at code 0 at the 11 combinations with high passives at 125 °C or 1.98 V (signoff sim crossings/grid.toml on ad31915).

## Noise

The output noise of the closed-loop buffer at code 64 is an estimate from `.noise` (benches/amp_noise.sp in `make curves JOBS=8` on commit f0a7abf, schematic with the amplifier extracted, not run again since the other blocks were drawn), because ngspice has no periodic noise analysis and the clocked calibration cannot be analysed for noise. After calibration nothing switches, so the estimate describes the buffer in use.

| Corner | Density at 100 kHz (nV/√Hz) | 1 kHz to 100 MHz (µV rms) |
|---|---|---|
| tt | 17.5 | 123.3 |
| ss_cold | 16.0 | 111.7 |
| ff_hot | 20.2 | 153.6 |

At tt the nulling resistor was the largest single contributor, with about 9.5 % of the noise power in ngspice's per-device totals of the same deck on commit 1a567e3; that breakdown was not run again after the amplifier's resizing. Below about 10 kHz the noise is mostly 1/f, so the integrated figure depends on its lower limit.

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

The model bench's figures at the three corners (CI on commit 15b3bb0, four blocks extracted), against the transistors of the same run. The second calibration runs a copy with a 12 mV threshold shift on one input device, and the model takes its input offset at the code where the transistors ended.

| Corner | Code, model / transistors | Code with 12 mV, model / transistors | Offset after trim, model / transistors (mV) | Excursion at ±0.1 LSB, model / amp_modes (mV) | Largest code distance | Largest residual (mV) | Settling from the low rail, model / transistors (ns) | Settling from the high rail, model / transistors (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 65 / 65 | 80 / 80 | +0.166 / +0.1657 | 77.2 / 78.7 | 1 | 0.210 | 439 / 429 | 62 / 84 |
| ss_cold | 64 / 64 | 80 / 80 | −0.126 / −0.1259 | 71.1 / 70.5 | 1 | 0.219 | 446 / 436 | 90 / 76 |
| ff_hot | 66 / 66 | 82 / 82 | −0.001 / −0.0008 | 73.3 / 74.6 | 1 | 0.202 | 422 / 414 | 76 / 106 |

The largest code distance and the largest residual are taken over 241 input offsets from −40 mV to +40 mV, which covers the trim range of about ±24 mV and beyond it on both sides; the residual counts the offsets within the trim range, and the best code is the one with the smallest |input offset + DAC offset| in the trim_dac table. A distance of one is the search's own resolution, since an offset near the middle of two codes may end on either. The latch's resolving threshold from model/decks/latch.sp is 0.5 to 2.6 µV after a high decision and 1 pV after a low one at the three corners. With four units missing from the most significant bit (the planted fault tests/faults/short_msb_units.patch, which CI runs on a patched copy) the model's search misses the best code by four at every corner, while the model still agrees with the transistors, because both see the same faulty DAC. CI judges that fault on model_sweep, a bench that runs the block simulations and the model without the two transistor calibrations, with the same search row (model_sweep_search).

`make model` runs the model alone at the typical parameters in tests/cases/model_tt in a few seconds. `make model-parameters` rewrites those files from the model bench at tt.

![one calibration on transistors and on the model](curves/calibration.png)

## Curves

![loop gain and phase, extracted amplifier](curves/loop_gain.png)

![offset against trim code](curves/trim_codes.png)

The curves are made by `make curves` (doc/curves.mk and scripts/plot_curves.py) with `JOBS=8` on commit f0a7abf, after `make sweeps` on the same commit, which took 10.5 min of wall time on 8 cores. They predate the drawn switch network, latch and bias and the DAC's unit of I_ref / 68, and were not redrawn, because `make curves` reads the 150-minute runs of `make sweeps`; the table of results above holds the current figures. The loop gain comes from benches/amp_ac.sp and the offset against code from benches/trim_dac.sp at the three sign-off corners, the histograms from the runs of `make sweeps`, and the calibration from the model bench at tt.

## Layout

The amplifier, the switch network, the latch and the bias are drawn, each by its own script in layout/ with Magic and the kit's device generators, and every bench of the whole circuit simulates their capacitance-only extraction with each device's fingers merged. The trim DAC and the top level are still schematics with estimated wire loads.

| Block | Script | Size | Area | Devices: schematic, extracted, merged | Wiring capacitance | Own configuration in CI on 15b3bb0 |
|---|---|---|---|---|---|---|
| ninob_amp | layout/ninob_amp.tcl | 147.0 µm × 69.7 µm | 10,246 µm² | 33, 168, 24 | 779.5 fF | SIGNOFF PASS, phase margin 64.8° or more (ff_hot) |
| ninob_switch | layout/ninob_switch.tcl | 71.1 µm × 17.4 µm | 1,238 µm² | 18, 65, 18 | 179.0 fF | SIGNOFF PASS, +0.166 mV after trim at tt |
| ninob_latch | layout/ninob_latch.tcl | 73.8 µm × 27.4 µm | 2,023 µm² | 33, 47, 33 | 136.4 fF | SIGNOFF PASS, +0.166 mV after trim at tt |
| ninob_bias | layout/ninob_bias.tcl | 67.1 µm × 34.9 µm | 2,337 µm² | 23, 31, 16 | 182.2 fF | SIGNOFF PASS, start-up within 4.48 µs (ss_cold) |

The drawn blocks cover 15,844 µm² before they are placed together. Devices counts the schematic's instances, Magic's extracted devices (every finger one, dummies included) and the merged devices that signoff/ninob.toml simulates. Wiring capacitance is signoff's pex figure of the block's own configuration. The layout plots are drawn by layout/plot_layout.py (`make layout_plot`) from the GDS that the scripts of 15b3bb0 draw.

![ninob_amp layout](ninob_amp_layout.png)

![ninob_switch layout](ninob_switch_layout.png)

![ninob_latch layout](ninob_latch_layout.png)

![ninob_bias layout](ninob_bias_layout.png)

The input quad is placed in common centroid, A B B A over B A A B, with dummies at each row end, and the tails and mirror loads are interdigitated with dummies. The switch network's feedback and reference gates are drawn alike onto inm, and the Miller gate, the hold gate and its charge dummy share one short ccout track. The latch is mirror-symmetric about one axis, clocked devices on the axis, with its input networks mirrored on either side. The bias places its NMOS diode among its eight degenerated copies and its PMOS pair as halves a b b a, all between dummies, with dummy segments beside r_b and the start-up branch apart. Every guard ring and dummy reaches its rail in metal.
