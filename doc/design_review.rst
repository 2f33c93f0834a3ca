Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit was designed: once for ordinary operation, limits, mode changes and budgets, and once more on the plan and the specification alone. Each finding is a failing case worked through the plan. The table gives the fix that the circuit or benches carry, the test or run that covers it, and its current result. Results of the first two reviews are schematic figures from `signoff run signoff/ninob.toml` in CI on commit b627557 unless the entry names another run. The third review's results are from CI on commit 8ed3abd, where the amplifier is extracted.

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
     - Gm stated once (300 µS, about 320 µS as built). The unit is I_ref/64 with I_ref = vref/R_d = 4.0 µA and R_d a ratio of R_b segments.
     - trim_dac step_max_mv at every corner, with step_max_code.
     - Met: 0.411 to 0.416 mV, worst at ss_cold (code 1).
   * - 2
     - Decision at ss_cold after a railed trial: τ1 is 0.3 to 0.8 µs, not 75 ns, so a 0.9 µs wait repeats the previous decision.
     - serious
     - Each decision starts 4 cycles closed, then 5 open and 1 strobed. A hold gate keeps the Miller capacitor on out for the first 13 to 28 ns of each open phase, so the second stage takes up the gates' charge (finding 18 and design_notes.md).
     - calibrate at ss_cold with 5 samples. amp_modes tau1_us and decision_min_mv at every corner. The model's code-step run is not built yet.
     - Met: offset after trim −0.37 to −0.004 mV over the ss_cold samples. tau1 0.31 to 0.72 µs. decision_min_mv 41.5 mV (ff_hot) against 40 mV.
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
     - Cascoded quad drains and a cascoded lvt sink, long loads, A2 near 28 dB into 20 kΩ.
     - amp_ac dc_gain_db with a1_db, a2_db, gm2_ms, gds2_us, gmsink_ms and gdssink_us.
     - Met: 65.6 dB at ff_hot (73.3 dB at tt). A1 is 37.3 dB at ff_hot, below its own 44 dB budget, which the total still covers.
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
     - amp_ac vds_q*_mv and vdsat_q*_mv at ss_cold, amp_offset over 30 samples.
     - Met: quad 162 mV against 69 mV of vdsat at ss_cold.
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
     - A calibration takes at most 2 core-minutes. KLU, sixteen reference units instead of 64 and a relative tolerance of 2e-3 took it there.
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
     - ninob_bias and ninob_dac at code 64 with their estimated wire loads are in amp_ac, amp_psrr and amp_offset.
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
     - Met in CI on 8ed3abd: 47.6 to 84.2 mV over tt, ss_cold and ff_hot at −40 °C and 125 °C, worst at ff_hot and 125 °C (extracted amplifier), and the fault is caught. At the crossings (make crossings on 7c2b0c6) 44.2 mV or more except ff, 1.98 V, 125 °C with high passives at 36.1 mV, which stands in the pending list.
   * - 19
     - The controller in d_cosim draws no current, so supply_current (348 µA at tt) counts only the analog blocks and the kit buffers.
     - minor
     - README.md states that the figure leaves the controller out. The routed controller's power comes from its flow.
     - calibrate supply_current_ua at tt, and the flow bench's controller_current_cal_ua and controller_current_done_ua.
     - Closed in CI on 65c89ac: the routed controller draws 10.4 µA during a calibration and 9.1 µA after done at the typical Liberty corner, so the typical total after done is 357 µA against 600 µA. README.md and doc/datasheet.md add it.
   * - 20
     - One decision's closed phase after the output has sat at the low rail: out is back within 10 mV in 20 ns but then carries a 4 mV tail with a time constant near 120 ns, because the second stage's sink leaves triode and kicks nbias. It settles within 0.2 mV in 348 to 367 ns of the 400 ns closed phase.
     - minor
     - None in the circuit. About 0.14 mV of the tail is left when cal rises, and the first stage integrates it during the open phase, which is worth roughly 0.1 LSB at the strobe near a threshold. The model carries the tail in both phases, fitted from model/decks/settle.sp, so that its search sees the same effect.
     - model bench at every corner (settle_from_low_ns on transistors and model_settle_from_low_ns on the model), and model_search.
     - Met in CI on 65c89ac: 348 to 367 ns on transistors, 353 to 365 ns on the model, and the searched code within one of the best at every corner.

Architecture changes
--------------------

The first circuit adds cascodes that the plan did not show: one on each quad drain, whose gate sits one long-diode drop above each tail, and one on the second-stage sink. Both were checked against the same cases as the plan. At ss_cold each quad device keeps 160 mV of vds against 69 mV of vdsat, above the 50 mV margin, and the cascoded sink keeps the bias diode's own vds, so its current still tracks the tails. The amplifier also derives its cascode gate current from two nbias units through a local pfet_01v8_lvt mirror, which adds about 25 µA to the supply budget.
