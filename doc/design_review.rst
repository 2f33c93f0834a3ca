Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit was designed: once for ordinary operation, limits, mode changes and budgets, and once more on the plan and the specification alone. Later reviews of changes to the architecture are kept below in the same form. Each finding is a failing case worked through the plan. The table gives the fix that the circuit or benches carry, the test or run that covers it, and its current result. Results of the first two reviews are schematic figures from `signoff run signoff/ninob.toml` in CI on commit b627557 unless the entry names another run. The third review's results are from CI on commit 8ed3abd, where the amplifier is extracted, and the fourth review's from CI on caba58d, which also gives the results of entries 2, 5, 7, 18 and 20 now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 1
     - Trim step at tt: 2 × 80 nA / 300 µS = 0.53 mV, over the 0.5 mV limit; the 0.40 mV design centre needed Gm = 400 µS.
     - serious
     - Gm stated once (300 µS, about 320 µS as built). The unit is I_ref/64 with I_ref = vref/R_d = 4.0 µA and R_d a ratio of R_b segments (I_ref/68 since finding 40).
     - trim_dac step_max_mv at every corner, with step_max_code.
     - Met: 0.411 to 0.416 mV, worst at ss_cold (code 1).
   * - 2
     - Decision at ss_cold after a railed trial: τ1 is 0.3 to 0.8 µs, not 75 ns, so a 0.9 µs wait repeats the previous decision.
     - serious
     - Each decision starts 5 cycles closed, then 7 open and 1 strobed, the strobe 0.7 µs after cal rises (findings 22 and 23). A hold gate keeps the Miller capacitor on out for the first 13 to 28 ns of each open phase, so the second stage takes up the gates' charge (finding 18 and design_notes.md).
     - calibrate at ss_cold with 5 samples. amp_modes tau1_us and decision_min_mv at every corner. The model bench's search at 241 offsets (model_search).
     - Met in CI on caba58d: offset after trim −0.184 to +0.158 mV over the 15 samples of the three corners. tau1 0.55 to 0.85 µs. decision_min_mv 77.0 mV or more.
   * - 3
     - No block bench measured the amplifier with cal high, so a model could not take its open-loop poles from a block run.
     - serious
     - amp_modes runs the amplifier in both modes: open-loop gain and first pole with cal high, and the decision transient from the closed-loop point.
     - amp_modes (open_gain_db, open_pole_khz, tau1_us, a1_open_db). The model bench itself is not built yet and is pending.
     - Measured: open_pole_khz 221.7 (tt) to 510.2 (ff_hot). Model pending.
   * - 4
     - Phase margin with the loop broken at inm leaves out the feedback gate's pole, worth 7 to 12° at 16 MHz.
     - serious
     - Tian probe in series between the feedback gate and the amplifier's inm, so the gate's on-resistance and the input capacitance stay inside the loop while the Miller loop is not broken. Feedback gate 1.1 kΩ at ss_cold.
     - amp_ac phase_margin_deg at every corner, with overshoot_pct of a closed-loop 10 mV step.
     - Met: 65.3° (ff_hot) to 84.6°, overshoot 0.08 to 1.34%.
   * - 5
     - Gain at ff_hot: a short second-stage driver gives 59 to 64 dB against the 60 dB row.
     - serious
     - Cascoded quad drains and a cascoded lvt sink, long loads at a low current density, a driver narrow enough that the loads stay out of their knee hot (finding 21), A2 near 28 dB into 20 kΩ.
     - amp_ac dc_gain_db with a1_db, a2_db, gm2_ms, gds2_us, gmsink_ms and gdssink_us.
     - Met in CI on caba58d: 70.2 dB at ff_hot (73.0 dB at tt), with A1 at 42.1 dB at ff_hot, and 66.1 dB or more at all 40 combinations of the extremes (make crossings on f0a7abf).
   * - 6
     - ss_cold power-up with rst_n released within the supply ramp: the first trials run before the bias and trim reference are up, and the code ends near 120.
     - serious
     - 100-cycle wait in normal mode after the synchroniser. The reference OTA drives one pass gate, the unit gates have their own driver, and rst_n stays low until vdd is in range.
     - calibrate at every corner, from a supply ramp of 2 µs and rst_n released at 4 µs. bias_start dac_start_us.
     - Met: codes 58 to 67 over all 16 runs, offset after trim within −0.44 mV. Unit gates within 2 mV by 10.4 µs after the ramp starts (ff_hot), before the wait ends near 14 µs.
   * - 7
     - ss_cold: a pfet_01v8 diode needs about 1.26 V, leaving the quad's drains out of saturation.
     - serious
     - Every PMOS in the analog path is pfet_01v8_lvt. Every device keeps Vds − Vdsat ≥ 50 mV at ss_cold.
     - amplifier_headroom (amp_ac headroom_min_mv ≥ 50 mV, the smallest vds − vdsat of the devices that are not diode-connected) at every corner, with headroom_<device>_mv for each (finding 29), and amp_offset over 30 samples.
     - Met in CI on caba58d: amplifier_headroom 83.7 mV worst (the quad at ss_cold).
   * - 8
     - ss_cold: a pfet_01v8 pass device needs its gate near 0.25 V and carried 16 pF of unit sources, so I_ref collapses and the range falls to about ±5 mV.
     - serious
     - pfet_01v8_lvt pass device. A matched copy feeds an nfet_01v8 diode from which the unit sinks are mirrored.
     - trim_dac trim_down_mv and trim_up_mv at ss_cold, with i_ref_ua and ota_out_v.
     - Met: 25.67 and 25.12 mV at ss_cold, I_ref 3.66 µA, OTA output 0.62 V.
   * - 9
     - ss_cold: a standard-device transmission gate at 0.9 V has both halves below threshold, so the Miller capacitor is cut off; a 1.8 V bridge level would hide it.
     - serious
     - Gates of nfet_01v8_lvt with pfet_01v8_lvt. Every controller output passes through a kit buffer on vdd, and bridge levels follow {vdd}.
     - amp_ac phase_margin_deg at ss_cold with ron_fb_ohm, ron_ref_ohm and ron_miller_ohm.
     - Met: 1.12 kΩ, 1.13 kΩ and 348 Ω at ss_cold.
   * - 10
     - CI time: 19 calibrations of 3 core-minutes each, and uncounted model and layout runs, reach 30 to 37 minutes.
     - minor
     - A calibration takes at most 2 core-minutes. KLU, sixteen reference units instead of 64 (seventeen since finding 40) and a relative tolerance of 2e-3 took it there.
     - Time of one calibrate run at tt, and of the whole CI.
     - Met: 91 s of one core for the nominal calibrate run at tt (signoff sim, alone on the machine). The whole CI took 9 min 36 s on 8 cores (71 core-minutes) on commit b627557.
   * - 11
     - A mismatch draw of +0.5 LSB at the MSB transition with a 0.47 mV step gives a 0.70 mV step.
     - minor
     - Superseded by finding 17 of the second review.
     - trim_dac over mismatch (finding 17).
     - See finding 17.
   * - 12
     - A start-up that works only by capacitive kick passes a 5 µs ramp but fails a 1 ms one, and one that never turns off passes a 1 µA threshold.
     - minor
     - bias_start prints the start-up branch current after start, and the start time is the entry into 10% of the settled current for good. The start-up is a DC path.
     - bias_start startup_current_ua at every corner. The 1 ms ramp and the all-zero start ran once outside CI; their make target is not written yet.
     - Met: at most 0.035 µA after start (ff_hot). 1 ms ramp: the core reached 1 µA at vdd = 0.77 V (one ss_cold run, before the last R_b change).
   * - 13
     - The clock stops during calibration: cal stays high and vout stays at a rail until the next reset.
     - minor
     - vout is valid only while done is high, and clk must run until done.
     - A case with the clock stopped mid-search in the logic bench, which is not built yet.
     - Stated in README.md. Logic bench pending.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 14
     - The second-stage sink is a standard-threshold nfet_01v8 biased from an lvt gate voltage, so it runs below threshold and its current moves 2 to 3 times between corners and between implants.
     - serious
     - The sink is nfet_01v8_lvt at the bias diode's length and current density, cascoded for gain.
     - second_stage_transconductance (amp_ac gm2_ms ≥ 1.6 mS) at every corner, and calibrate supply_current_ua.
     - Held for the plan: a w = 328 µm, l = 2 µm nfet_01v8 on nbias carries 22 µA at tt, 11.7 µA at −40 °C and 42 µA at 125 °C, where the nfet_01v8_lvt sink carries 209 to 212 µA (one operating point per corner). Met as built: gm2 2.53 to 2.62 mS.
   * - 15
     - bias_start never starts from the dead state: with all nodes at 0 V the PMOS mirror has full gate drive, and the 1 µA threshold counts a passing surge as a start.
     - serious
     - A second transient from pbias = vdd, nbias = 0 with the supply up, and start time defined as the entry into 10% of the settled current for good.
     - bias_start_from_zero_current (bias_start dead_start_us ≤ 10 µs) at every corner, and bias_start start_time_us.
     - Met: 0.62 to 0.95 µs from the dead state, 4.63 to 4.80 µs from the ramp.
   * - 16
     - amp_ac omits the bias block and the trim DAC, whose capacitance on both first-stage nodes costs about 4° of margin, and a fixed nbias hides the real bias current's spread.
     - serious
     - ninob_bias and ninob_dac with their estimated wire loads are in amp_ac and amp_offset at code 64, and in amp_psrr at codes 0, 64, 91, 117 and 127.
     - amp_ac phase_margin_deg at every corner, and amp_ac at codes 0 and 127 at every locked and crossing corner (doc/crossings.md).
     - Met at code 64: 66.1° worst (extracted amplifier, CI on 8ed3abd). At codes 0 and 127: 66.1° worst (make crossings on 7c2b0c6).
   * - 17
     - The DAC matching budget of ±0.3 LSB at 3σ already breaks 0.5 mV at the MSB transition, and the step row had no mismatch samples.
     - serious
     - Units of six w = 0.5 µm, l = 20 µm segments (σ about 0.4% each), aiming at ±0.15 LSB at 3σ and a nominal step within 0.43 mV.
     - trim_step_over_mismatch (trim_dac step_max_mv ≤ 0.5 mV over 5 samples) at every corner.
     - Met: 0.365 to 0.460 mV, worst at ss_cold. The global step spreads about 5% (1σ), mostly from the nbias diode's own mismatch, which the budget did not count.

Findings of the third review
----------------------------

The third review ran the landed circuit outside CI, at the crossings of the specification's ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 18
     - Calibration decision at ss, 1.62 V, 125 °C: decision_min_mv = 25.2 mV against the 40 mV budget (tau1 0.75 µs), while CI saw 41.5 mV at ff_hot. Gate charge at the cal edge left a step of about 3 mV on the first-stage node, and with the amplifier drawn the figure fell to 0.1 mV at ff, 1.62 V, 125 °C.
     - serious
     - A 6 µm pfet hold gate keeps the Miller capacitor on out for 13 to 28 ns after cal rises, with a pfet dummy of its own; the nfet dummy was removed. amp_modes runs at reltol 1e-4.
     - calibration_decision (amp_modes decision_min_mv ≥ 40 mV) at every corner and at −40 °C and 125 °C, and the planted fault hold_dummy_phase. The other crossings in doc/crossings.md.
     - Met in CI on caba58d: 77.0 to 125.1 mV over tt, ss_cold and ff_hot at −40 °C and 125 °C (extracted amplifier), and 55.0 mV or more at all 40 combinations (make crossings on f0a7abf). The fault hold_dummy_phase is no longer caught at the locked corners (finding 33).
   * - 19
     - The controller in d_cosim draws no current, so supply_current (348 µA at tt) counts only the analog blocks and the kit buffers.
     - minor
     - README.md states that the figure leaves the controller out. The routed controller's power comes from its flow.
     - calibrate supply_current_ua at tt, and the flow bench's controller_current_cal_ua and controller_current_done_ua.
     - Closed in CI on 65c89ac: the routed controller draws 10.4 µA during a calibration and 9.1 µA after done at the typical Liberty corner, so the typical total after done is 357 µA against 600 µA. README.md and doc/datasheet.md add it.
   * - 20
     - One decision's closed phase after the output has sat at the low rail: out is back within 10 mV in 20 ns but then carries a 4 mV tail with a time constant near 120 ns, because the second stage's sink leaves triode and kicks nbias. It settles within 0.2 mV in 348 to 367 ns of the 400 ns closed phase.
     - minor
     - None in the circuit at first; with the 51-finger sink of finding 21 the closed phase became 5 cycles (finding 23). About 0.14 mV of the tail was left when cal rose, and the first stage integrates it during the open phase, which is worth roughly 0.1 LSB at the strobe near a threshold. The model carries the tail in both phases, fitted from model/decks/settle.sp, so that its search sees the same effect.
     - model bench at every corner (settle_from_low_ns on transistors and model_settle_from_low_ns on the model), and model_search.
     - Met in CI on caba58d: 418 to 442 ns on transistors and 426 to 451 ns on the model, within the 500 ns closed phase, and the searched code within one of the best at every corner.

Findings of the fourth review
-----------------------------

The fourth review ran the landed circuit outside CI at every combination of the extremes of process (ss, tt, ff, sf, fs), supply (1.62 and 1.98 V), temperature (−40 and 125 °C) and passives (low and high), and read the calibration's residuals and the real-number model against the transistor results. Unless an entry names another run, results are from CI on commit caba58d, and crossing results from `make crossings JOBS=4` on commit f0a7abf (doc/crossings.md; the one uncommitted change then was to the Locked column of crossings/write_tables.py).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 21
     - Gain at fs, 1.62 V, 125 °C: 59.96 dB against the 60 dB row, A1 32.7 dB. The mirror load's output device sits at the driver's source-gate voltage, which falls to about 0.35 V where the pfets are fast and hot, so the load works at its knee.
     - serious
     - The driver narrowed to w = 176 µm (its source-gate voltage rises without more gate capacitance), the load at a lower density (w = 80 µm, l = 2 µm), and the sink widened to 51 fingers to give gm2 back. The drawn amplifier was redrawn (147.0 µm × 69.7 µm).
     - amp_ac dc_gain_db at the 40 combinations in doc/crossings.md, and the dc_gain row at the sign-off corners.
     - Met at all 40 combinations: 66.1 dB worst, at fs, 1.62 V, 125 °C with high passives, against 59.96 dB before (extracted amplifier). Over the same runs the phase margin is 64.9° or more, the bandwidth 11.0 MHz or more and gm2 1.96 mS or more. The wider sink raised the nominal supply current at ff_hot to 560 µA (make sweeps), within the 600 µA limit. In CI the gain is 70.2 dB at ff_hot (65.7 dB on 65c89ac), with A1 at 42.1 dB there (37.3 dB before), and the drawn amplifier passes DRC and LVS.
   * - 22
     - Decision margin at ff, 1.98 V, 125 °C with high passives: 36.1 mV against the project's 40 mV. High passives cut the bias current from 7.1 to 5.1 µA, so gm1 falls and τ1 grows to 0.36 µs.
     - serious
     - The gain change of finding 21 raises A1 hot, and the strobe comes 0.7 µs after cal rises (8 cycles with cal high in place of 6), which alone took the schematic case from 42.9 to 53.1 mV. The bias current still follows the resistor corner, because the trim step rests on gm tracking 1/R_b. The model, the logic bench and the datasheet follow the 13-cycle decision.
     - calibration_decision (amp_modes decision_min_mv ≥ 40 mV) at the sign-off corners at −40 and 125 °C, and amp_modes at the 40 combinations in doc/crossings.md.
     - Met at all 40 combinations: 55.0 mV worst, at fs, 1.62 V, 125 °C with high passives, and 67.7 mV at ff, 1.98 V, 125 °C with high passives against 36.1 mV before (extracted amplifier). The pending row went. In CI: 77.0 to 125.1 mV over tt, ss_cold and ff_hot at −40 and 125 °C.
   * - 23
     - The closed phase after a rail with the wider sink: settle.sp gave 418 to 454 ns from the low rail to within 0.2 mV against a 400 ns closed phase, because the larger sink gate takes a larger share of the kick on nbias.
     - serious
     - Five closed cycles per decision in place of four; a calibration takes 203 cycles (20.3 µs).
     - The model bench's settle_from_low_ns on transistors at every corner, and the logic bench, which checks 5 closed cycles (the planted fault short_closed_count makes them 4).
     - Met in CI: 418 to 442 ns from the low rail on transistors at the three corners, within the 500 ns closed phase; the logic bench passes, and the planted fault short_closed_count is caught.
   * - 24
     - The trim residual is one-sided: the search ends on the highest code below the reference, so all 90 samples of make sweeps on 038cfaf lay between −0.459 and −0.007 mV.
     - serious
     - A centre unit in ninob_dac (one whole unit, six segments) draws from trim_down while done is low, lowering the output by half a step during the search, and is steered to vdd when done rises.
     - trim_dac centre_step_mv and centre_unit_margin_mv at every corner, calibrate over mismatch in CI, and the calibrate sweep of make sweeps (doc/sweeps.md).
     - Met: over 30 samples at each of tt, ss_cold and ff_hot the offset after trim lies within −0.242 to +0.188 mV, with means of +0.022, −0.017 and −0.055 mV (make sweeps JOBS=4 on f0a7abf), against −0.459 to −0.007 mV before. The worst residual is about half of what it was; the spread at each corner (0.36 to 0.40 mV) is one trim step, as the search's resolution sets it. In CI: −0.184 to +0.158 mV over the 15 samples; trim_dac centre_step_mv −0.199 mV at tt against a step of 0.414 mV.
   * - 25
     - The model's agreement row could not see a wrong code: with the model's decision offset at 0.35 mV the model chose code 64 against the transistors' 63, and agreement_mv was +0.39 mV, inside ±0.6 mV.
     - serious
     - The model bench runs a second transistor calibration of a copy with 12 mV on one input device, and compares the model's code with the transistors' in both calibrations; the model's input offset for the copy is taken at the transistors' end code.
     - model_code_agreement (model code_difference ≤ 0) at every corner. Recorded runs with the model's decision offset at 0.35 and 0.55 mV gave code_difference 1 and 3 (model bench at tt, outside CI).
     - Met in CI: code_difference 0 at every corner (codes 64 and 79 at tt, 64 and 79 at ss_cold, 66 and 81 at ff_hot, on the model and on transistors alike).
   * - 26
     - The model's latch was an ideal sign detector: with A1 = 6, A2 = 2.5 and the first-stage pole ten times lower, the model's excursion at ±0.1 LSB fell from 62.6 to 0.06 mV and the search still found the right code.
     - serious
     - The model's latch holds its last decision below a resolving threshold measured on ninob_latch (model/decks/latch.sp), and the model bench prints the model's excursion at ±0.1 LSB beside amp_modes' decision_min_mv at the same corner. The untrue comment about the latch's offset went.
     - model_decision_agreement (model decision_ratio 0.8 to 1.25) at every corner. A recorded run with the weak amplifier gave decision_ratio 0.0009 (model bench at tt, outside CI).
     - Met in CI: decision_ratio 0.992 to 0.997 (model 85.6 to 97.6 mV against amp_modes 86.3 to 98.4 mV at the corner's own temperature). The latch's threshold is 0.5 to 2.6 µV after a high decision.
   * - 27
     - Slew acted only on the held Miller state: the model settled from the high rail in 43 to 52 ns with any slew rate, against 95 ns on transistors, and the best code came from a 150 ns transient per code, so a slow slew gave a false code distance of 51.
     - minor
     - When the loop closes, the first-stage node takes about 0.65 of the held step and the rest is slewed back through the integrator. The best code comes from the table (smallest |input offset + DAC offset|), and the bench prints the worst residual over the 241 offsets.
     - model_search and model_residual (model residual_max_mv ≤ 1.5 mV) at every corner. Recorded runs: slew 1e5 V/s gave model_search 2, and an MSB of 68 units gave a residual of 1.77 mV (model bench at tt, outside CI).
     - Met in CI: code distance 1 and residual_max_mv 0.209 to 0.225 mV at every corner; from the high rail the model settles in 58 to 86 ns against 82 to 113 ns on transistors.
   * - 28
     - make model stopped on a fresh clone, because nothing created build/ before Verilator wrote there.
     - minor
     - The rule makes its folder first.
     - make model, make logic and make layout on a fresh clone.
     - Met: each ran to the end on a fresh clone of f0a7abf.
   * - 29
     - Headroom was cited but printed by no bench, and the amplifier's comment gave the quad about 0.2 V at every corner where it has 0.16 V at ss_cold.
     - minor
     - amp_ac prints vds − vdsat of every device of the signal path (headroom_<device>_mv) from a schematic copy held at the drawn amplifier's ports, with gds2_us, gmsink_ms and gdssink_us. The schematic's quad and cascode fingers now match the drawn 4 µm fingers. The comment was corrected.
     - amplifier_headroom (amp_ac headroom_min_mv ≥ 50 mV) at every corner.
     - Met in CI: 83.7 mV worst, the quad at ss_cold, with the quad cascodes at 312 and 362 mV, the loads at 724 mV, the sink cascode at 271 mV and the sink-bias pfet at 240 mV there.
   * - 30
     - crossings/bias_start_zero.sp started every node at 0 V through uic, which gives the PMOS mirror full gate drive and is not a dead start.
     - minor
     - It starts from pbias at vdd and nbias at 0 V with every other node at 0 V.
     - bias_start_zero at the three sign-off and seven crossing corners (doc/crossings.md).
     - Met: 0.63 to 0.99 µs at the ten corners (make crossings).
   * - 31
     - The input quad's p-tap guard ring and its dummies were tied to vss only through the substrate, which Magic's extraction and LVS cannot see, since they merge every p-tap into one node.
     - minor
     - Both sides of the ring are tied to the tails' ring in metal 1.
     - layout/metal_nets.py traces every drawn block's taps and dummies through metal alone in `make layout`, and the planted fault untied_quad_ring (the two ties left out) must fail it; LVS in signoff/ninob_amp.toml.
     - Met: every tap and dummy of the four blocks reaches vdd or vss in metal, and the planted fault is caught (CI on 15b3bb0).
   * - 32
     - Style: scripts/write_dac.py opened with a stale summary docstring (64 reference units against 16), and netlist/ninob_latch.spice repeated one comment beside ten devices.
     - minor
     - The docstring went, and the latch's devices carry group labels.
     - Reading the two files.
     - Done.
   * - 33
     - The planted fault hold_dummy_phase (the hold gate's dummy driven from the wrong phase) is no longer caught: after findings 21 and 22 it leaves 42.3 mV of decision margin at ss_cold and 125 °C, the worst locked corner, above the 40 mV bar. At fs, 1.62 V, 125 °C with high passives, the worst crossing, it leaves 27.6 mV against 55.0 mV without it, so the slip still matters where CI does not look. No bench measured the charge that the cal edge leaves on the floating Miller plate.
     - serious
     - benches/cal_edge.sp runs the switch network at the cal edge with the amplifier, the DAC at code 64 with done low, the idle latch and the loads, with the input on the latch's threshold. It prints the plate's step across the hold gate's turn-off (plate_step_mv) and the output error at the strobe, 0.7 µs after cal rises, that the edge alone leaves (edge_strobe_mv). The row cal_edge_charge holds the latter within ±10 mV at −40 °C and 125 °C at every corner. Budget: the decision needs 40 mV of excursion at ±0.1 LSB, and the worst crossing leaves 55.0 mV, 15 mV to spare. The edge may take two thirds of that spare, 10 mV, and the rest is kept for mismatch and for the switch network's wiring once it is drawn. At that crossing the slipped dummy moves the strobe error from +2.3 to −29.6 mV and the plate step from −0.44 to +1.24 mV (signoff sim cal_edge on the design and on a patched copy of 9e05d91), 19 mV of strobe error per mV of plate step, so 10 mV is 0.53 mV of plate step. The strobe error is judged rather than the plate step, because hot the plate is still moving when the hold starts to open and its step changed by up to 0.07 mV with the time step (design_notes.md). A second fault entry, hold_dummy_phase_edge, applies the same patch against this row; the first entry stays as a listed miss.
     - cal_edge_charge at tt, ss_cold and ff_hot at −40 °C and 125 °C, and the fault hold_dummy_phase_edge. cal_edge at the 40 combinations of the extremes, outside CI (make crossings runs it there).
     - Met in CI on 9e05d91: 0.18 to 3.07 mV on the design. The patched copy fails the row at all six points: −15.8 and −34.2 mV at tt, −11.7 and −34.8 mV at ss_cold, −23.7 and −29.3 mV at ff_hot (at −40 and 125 °C, the fault item's values). The first entry is still not caught (42.3 mV at ss_cold and 125 °C in the same run). Outside CI the design exceeds the row at 4 of the 40 combinations, all at −40 °C with sf or ss (−13.0 to −40.9 mV), where amp_modes leaves 88.0 to 106.2 mV of decision margin; they stand in signoff/pending. With the switch network drawn, the first entry is caught too (finding 37).
   * - 34
     - CI time: the whole of CI took 42.4 min on 8 cores on caba58d and 55.7 min (22,766 s of user time) on a clean clone of e6d472d, against the specification's aim of 30 min. Calibrations and trim sweeps took about 12,200 s of it, and the faults stage reran the model bench with its two transistor calibrations at each corner for short_msb_units.
     - serious
     - The costs were cut at their causes, with no row, corner, sample or fault dropped (design_notes.md, Simulation time). trim_dac steps the code as a staircase transient, because ngspice's dc sweep fell back to a whole gmin-stepping operating point at every code. Transients in amp_ac, settle, slew and the calibration take longer steps where nothing moves, and amp_modes' trials end after the strobe. A bench model_sweep runs the block simulations and the model without transistor calibrations, and the planted fault short_msb_units is aimed at its row model_sweep_search. Each setting was compared before and after at tt and ss_cold.
     - The time of `.ci/run` on a clean clone under `/usr/bin/time -v`, with nothing else running.
     - Met: 21 min 59 s of wall time and 8,763 s (146 core-minutes) of user time on 8 cores, on a clean clone of 9e05d91, 38% of e6d472d's user time. The sign-off rows took 1027 s and the faults 198 s.

Findings of the layout review
-----------------------------

The fifth review came with drawing the switch network, the latch and the bias, and read the drawn amplifier's extraction, the fault copies and the benches on four extracted blocks. Results are from CI on 15b3bb0 unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 35
     - The extracted amplifier carried `Cw14 ccout miller_top 1.3142e-13`, 131 fF between the Miller capacitor's own plates, from the metal4 that the cap generator draws over the whole top plate (1,444 µm² over metal3). The top plate lies between the two and is on metal4's own net, so the element is not physical, but Magic's tech file keeps the top plate out of the metal planes' order and counts it. It added 4.4% to the 2.97 pF, so every amplifier figure judged a larger Miller capacitor than drawn.
     - minor
     - Each half's top contact and metal4 are one centre strap (the generator's ccov of 10%), and the two straps and the nulling resistor are joined on metal4 above the capacitor. The other blocks' MIMs are drawn with straps.
     - Extraction in every configuration; amp_ac at every corner.
     - Met: the element is 21.5 fF. Phase margin at ff_hot 64.84° in signoff/ninob_amp.toml and 64.74° in signoff/ninob.toml, against 66.1° with the full cover (CI on 9e05d91).
   * - 36
     - The threshold-fault copies were written from the schematic amplifier, so fault_one_device, a binding row, was the one amplifier row not judged on the drawn amplifier.
     - minor
     - scripts/write_faults.py writes them from the extracted amplifier, shifting every finger of each named device, found by its gate and diffusion nets. The tails are labelled in the layout, because the two pairs are mirror images in the netlist and the extraction named their tails by position. The fingers' widths must add up to the device's.
     - tests/test_write_faults.py; fault_one, fault_same and fault_opposite, and the model bench's 12 mV copy.
     - Met: one input device shifted by 20 mV moves the untrimmed offset by −10.39 mV and trims to +0.024 mV, two in one branch −20.50 mV to +0.177 mV, two in opposite branches −0.41 mV to +0.169 mV, all on the extracted amplifier.
   * - 37
     - tests/faults/hold_dummy_phase.patch moved the hold dummy's gate in the schematic only. Once the switch network is drawn, the benches simulate its extraction and the patch changes nothing they run.
     - serious
     - The patch moves the gate in the schematic and in the layout alike, and the fault entries rebuild the switch network's extraction.
     - The fault entries hold_dummy_phase and hold_dummy_phase_edge.
     - Met: the entry hold_dummy_phase is caught by the decision margin, 24.2 mV at ss_cold and 125 °C against the 40 mV bar (the design keeps 57.9 mV there), so the listed miss of finding 33 is gone. hold_dummy_phase_edge fails cal_edge_charge at all six points (−18.4 to −40.0 mV).
   * - 38
     - amp_ac read the switch network's gate resistances, and bias_start the bias core's and start-up currents, from device names that the extracted netlists do not have, so both benches stopped on the drawn blocks.
     - minor
     - Both read them on schematic copies under other names whose ports follow the drawn block's through unity-gain sources, as amp_ac reads the amplifier's headroom.
     - amp_ac and bias_start, and crossings/bias_start_slow.sp and bias_start_zero.sp.
     - Met: on the schematic blocks at tt the copies read what the device probes read (design_notes.md).
   * - 39
     - With four blocks extracted each time point of the whole circuit cost a third more, because Magic extracts every finger as a device (311 devices in the four blocks against 107 in their schematics): trim_dac took 36.7 s of one core at tt against 27.5 s with the amplifier alone extracted, and `.ci/run` took 35 min 10 s of wall time and 11,465 s of user time on a clean clone of 6be0cf3, over the 30 min aim.
     - serious
     - scripts/reduce_extracted.py merges the fingers of each drawn device into one device of nf fingers with their total width, areas and perimeters, drops transistors and resistors with every terminal on one net, and keeps every capacitance. signoff/ninob.toml simulates these netlists (its `extracted` keys), which signoff matches against the schematics. Each block's own configuration still simulates Magic's netlist. The three small blocks' configurations run side by side.
     - tests/test_reduce_extracted.py; pex in signoff/ninob.toml; the time of `.ci/run`.
     - Met: at tt the calibration gives the same code, offset and current in 117.6 s against 150.9 s, and amp_ac's phase margin, bandwidth and gm2 agree within 0.4% at tt and ff_hot (64.78° against 64.81° at ff_hot). `.ci/run` on a clean clone of 15b3bb0 took 21 min 55 s of wall time and 8,165 s of user time, on e3f969c 24 min 00 s and 8,764 s, and on 8423a00, the last, 22 min 47 s and 8,392 s.
   * - 40
     - The largest trim step over mismatch reached 0.504 mV at ss_cold (sample 3 in CI on 6be0cf3), over the project's row of 0.5 mV. The extracted blocks draw the mismatch samples in another order, so CI saw new samples. In that one the bias current was 5.9% low and every step about 14% large (30.1 mV of range). The nominal step of 0.424 mV left 18% for mismatch, while the largest step over samples at ss_cold ran 1.07 ± 0.07 times the nominal one in the samples seen.
     - serious
     - Seventeen reference units in place of sixteen, so that a unit is I_ref / 68. The nominal step at ss_cold is 0.393 mV and the range 23.8 mV either way.
     - trim_step_over_mismatch (5 samples at each corner) and the trim range rows.
     - Met: 0.354 to 0.432 mV over the 15 samples, 0.389 to 0.393 mV nominal, and 23.78 mV or more of range either way at the three corners.
   * - 41
     - r_b in ninob_bias and the twelve segments of r_d in ninob_dac are res_high_po of w = 1 µm, which both DRC decks accept and the kit's scalable model simulates, but Magic's tech file allows only the fixed high-po widths (0.35, 0.69, 1.41, 2.85 and 5.73 µm).
     - minor
     - None yet: both move together to a fixed width (about l = 79.85 µm at w = 1.41 µm for the same 18.67 kΩ at tt) when the DAC is drawn, so that r_b stays one segment of r_d.
     - This entry; it is no row of the specification, so it is not in signoff/pending.
     - Open.

Findings of the re-calibration review
-------------------------------------

The sixth review came with the re-calibration mode, before it was built. Its plan (doc/recalibration.md, then without the fixes below) was read with the specification alone, and each case was worked through it clock edge by clock edge: idle falling in each phase of a decision, reset during a re-calibration, codes at and near 0 and 127, load in every state, the timer, and the drift between two re-calibrations at the slowest period. Results are from CI on 3a4ed2c unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 42
     - idle sampled low at the edge that ends the strobe cycle of the first window decision: the plan raised done at that edge, while vout sat at a rail and needed up to 1.5 µs to come within 0.5 mV, so done reported a closed loop on an unusable rail.
     - serious
     - An abort lowers cal and restores the code at that edge, and done rises only after the 10 cycles of the settling count. idle must fall 1.1 µs before the link needs the rail. The abort row holds vout within 0.5 mV of its settled value within those 10 cycles.
     - Logic bench, aborts at seven edges (done exactly 10 cycles after the abort edge, trim unchanged); abort_recovery on transistors at every corner; model_abort_recovery_us.
     - Met: in the logic bench (failures 0) done rises exactly 10 cycles after each of the seven abort edges, with trim unchanged. abort_recovery is 0.067 to 0.144 µs at the three corners and 0.042 to 0.189 µs at the seven crossings (`make crossings` on ad31915), inside the 1.0 µs before done rises. The model gives 0.227 to 0.265 µs.
   * - 43
     - Interval 12, idle windows of 100 cycles and a drift of 3 codes: the window ends at its edge, the fall-back is aborted in its fifth decision, the window's result is thrown away and every later attempt ends the same way.
     - serious
     - The edge code becomes code before the fall-back starts, because the comparator has shown that the best code lies at or beyond it. An aborted fall-back keeps it, so the next attempt's window starts 3 or 4 codes nearer. Idle windows shorter than a window (4.9 µs) never complete one, and the timer keeps the attempts to one per period.
     - Logic bench, abort in the first fall-back decision (code equals the start less 4) and at the window's last edge (code unchanged).
     - Met on the model: after an abort in the first fall-back decision code holds the start less 4, and after one at the window's last edge it holds the start (logic bench, failures 0).
   * - 44
     - idle sampled low at the edge that ends the last window decision: the plan did not say whether that decision counts. With code written from the result and trim from the old code on the same edge, the two could differ by 3 codes with done high.
     - serious
     - The edge that samples idle low discards the decision it ends, also the last of a window or of the fall-back. trim and code are written together, and the logic bench fails whenever trim differs from code with done high.
     - Logic bench, aborts at the ends of decisions 2 and 3 and of the first fall-back decision, and the trim-equals-code check at every edge.
     - Met: logic bench failures 0 with the check at every edge. The planted fault abort_keeps_trial gives 815 failures.
   * - 45
     - A settling row of 1.0 µs from the last decision's cal fall left no margin against the abort row's 1.4 µs for the same recovery, and the plan had the output settle in 0.5 µs while the fall-back's first trial lies up to 48 codes away.
     - serious
     - Both rows are measured from the edge where the loop closes until vout stays within 0.5 mV of its settled value, with the 1.0 µs of the settling count as their limit, so done rises on a settled rail. The block runs give 0.41 to 0.44 µs from the low rail to within 0.2 mV at the three corners (model_sweep in CI on 8423a00), so the settling count stays 10 cycles and the power-up sequence keeps its 203 cycles.
     - recal_settling and abort_recovery at every corner; model_recal_settling_us.
     - Met: recal_settling is 0.057 to 0.064 µs and abort_recovery 0.067 to 0.144 µs at the three corners, because the Miller capacitor's held charge brings vout back within about 30 ns of the loop closing (doc/curves/recalibration.png). The model, whose rail tail comes from settle.sp, gives 0.259 to 0.272 µs and 0.227 to 0.265 µs.
   * - 46
     - A start 5 codes off the best always ends at a window edge, so the planned benches tested only the fall-back, and the abort early in the second decision was not the worst case.
     - minor
     - recal loads the found code + 2, so the window alone runs. The model starts from 5 codes below to 5 above the best and from codes near both ends of the range. recal_abort drops idle at the strobe of the first fall-back decision, with vout at a rail, and times the recovery from the clock edge that samples idle.
     - recal and recal_abort at every corner; model_recal_search.
     - Met: recal took 4.90 µs at the three corners, so the window alone ran, and ended on the power-up code (65, 64 and 66). model_recal_search is 0 codes at the three corners. recal_abort's edge found vout at 0.09 to 0.29 V.
   * - 47
     - Base worked out in 7 bits before clamping wraps: code 2 gives 126, clamped to 120, and with the best at 2 every re-calibration falls back.
     - minor
     - base = min(max(code, 4), 124) − 4, taken from code, which holds still through a window.
     - Model starts from codes 0 to 4 and 123 to 127 with the best at 2, at 125, and beyond each end (no fall-back where the window holds the end of the range).
     - Met on the model: code distance 0 over the 33 starts at the three corners (model_sweep), and no fall-back where the window holds the end of the range (logic bench).
   * - 48
     - An equality compare on the timer misses when interval falls from 5 to 0 at a count of 1000, and the count wraps after 839 ms. The plan left open whether the start comes P or P + 1 cycles after done.
     - minor
     - A 23-bit timer that stops once it holds at least 2^(interval + 7), and a start exactly 2^(interval + 7) edges after the one that raises done.
     - tb/ninob_cal_period_tb.sv, the period at all 16 settings and with interval falling and rising mid-count; the logic bench at intervals 0 to 2.
     - Met: 18 periods checked with no failure.
   * - 49
     - Load on the edge where a re-calibration would start had no order, and a load in the synchroniser cycles after reset release was undefined.
     - minor
     - The order is reset, load, abort, start. A load is taken from the third edge after release, and a code meant for power-up is held on load through the wait.
     - Logic bench, loads in the wait, in the power-up search, after done, held for five cycles, with idle falling on the same edge and on the edge where a re-calibration would start.
     - Met: logic bench failures 0.
   * - 50
     - The window's reach of −3 to +2 codes was given in mV at 0.4 mV a step, while the specification allows 0.5 mV, and nothing tied the period to the drift it must follow.
     - minor
     - The reach is stated at 0.5 mV a step, and recal_drift measures the drift with the typical code held, from which the datasheet gives the temperature slew that the slowest period follows.
     - recal_drift at every corner.
     - Measured with nominal devices: 0.0020 to 0.0055 mV/°C at the three corners and 0.0020 to 0.0056 mV/°C at the seven crossings, so the window's reach of 2 codes upwards and 3 downwards (at least 0.78 mV at the smallest step of 0.389 mV) covers more than 140 °C between two re-calibrations. The drift over mismatch samples was not run.

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 51
     - amp_psrr held the DAC at code 64, where its ripple cancels. Code 127 gave 36.4 dB at ss_cold.
     - minor
     - Pass-gate capacitor wholly to vdd, with a start-up pull-down.
     - supply_rejection over five codes.
     - Met: 40.37 dB at worst (CI on 3a4ed2c).

Architecture changes
--------------------

The first circuit adds cascodes that the plan did not show: one on each quad drain, whose gate sits one long-diode drop above each tail, and one on the second-stage sink. Both were checked against the same cases as the plan. At ss_cold each quad device keeps 160 mV of vds against 69 mV of vdsat, above the 50 mV margin, and the cascoded sink keeps the bias diode's own vds, so its current still tracks the tails. The amplifier also derives its cascode gate current from two nbias units through a local pfet_01v8_lvt mirror, which adds about 25 µA to the supply budget.
