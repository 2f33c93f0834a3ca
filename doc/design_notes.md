# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix that was made. Figures are from schematic runs at the corner named unless the entry says extracted.

## Amplifier

**First-stage gain of 38 dB without cascodes (tt).** Each quad device has a gds of about 1.3 µS at 10 µA and l = 2 µm, which holds the first stage below its 44 dB budget whatever the load. The quad drains are now cascoded by nfet_01v8_lvt devices whose gate sits one long-diode drop above each tail, which keeps about 0.2 V across the quad at every corner and gives A1 = 45 dB at tt.

**First-stage gain of 33.7 dB at ff_hot with a W/L = 16 load.** The second-stage driver's source-gate voltage (0.39 V) set the mirror output device's source-drain voltage right at its knee (vdsat 0.29 V). The load was widened to W/L = 32, close to the driver's current density, which also cut the systematic first-stage imbalance to about 10 mV. Longer loads gained only about 1 dB and cost 4° of phase margin.

**First-stage gain of 32.6 dB at fs, 1.62 V, 125 °C.** The skewed corners were not in the crossings, and there amp_ac gave 59.6 dB of total gain with high passives and 60.7 dB with low (schematic). The mirror's output device sits at the driver's source-gate voltage, which falls to 0.33 V where the pfets are fast and hot (0.63 V at tt), so the load worked at its knee with 6 to 7 µS of gds against 1.9 µS at tt. Three attempts were run over the 40 combinations of process, supply, temperature and passives (raw ngspice decks of amp_ac and amp_modes, schematic). A longer or wider load alone gained about 1.2 dB. A longer driver (l = 1.2 µm) raised the source-gate voltage by 60 mV and the gain by 5.8 dB, but its gate capacitance lowered the decision margin at ff, 1.98 V, 125 °C with high passives from 42.9 to 40.8 mV. A narrower driver (w = 176 µm) raises the source-gate voltage without adding capacitance, a load at a lower density (w = 80 µm) keeps out of the knee, and 51 sink fingers in place of 41 give gm2 back. The worst gain over the 40 combinations rose from 59.6 to 66.2 dB, with 64.6° of phase margin and 1.97 mS of gm2 (schematic). The bias mirror that feeds the cascode gates had 41 mV of headroom at fs, 1.62 V, 125 °C, and its devices were doubled in width to 112 mV.

**Closed-phase settling stretched by the larger sink (every corner).** With 51 sink fingers, settle.sp gave 418 to 454 ns from the low rail to within 0.2 mV, against 360 ns with 41 fingers at tt (extracted amplifier). The sink's larger gate takes a larger share of the kick on nbias when the output leaves the low rail, and the bias block restores it with the same 120 ns time constant. The closed phase of each decision was lengthened from 4 to 5 cycles, which keeps at least 46 ns of the 500 ns in hand.

**Total gain of 63.4 dB at ff_hot with a bare sink.** The second stage into 20 kΩ could not make up the first stage's loss hot. Cascoding the sink added about 1.7 dB.

**Cascoded sink 8% short of its current (tt).** With only 0.2 V across it, the sink ran below the bias diode's 0.53 V and gm2 fell to 2.34 mS. The cascode gate is now biased by a copy of the bias diode in series with a diode at the cascode's density, so the sink sees the bias diode's own vds, and the driver was widened from 240 to 264 µm.

**Latch drawing 67 µA in an operating point.** The latch's set-reset pair sits metastable when ngspice solves a plain .op, which falsifies the supply current of operating-point benches. The latch is left out of amp_offset and amp_psrr, and stays in amp_ac as a load on the output. Supply current is taken from the calibration transient.

## Latch

**Kickback offset.** With the input gates directly on the pins, vref (1 kΩ with 0.5 pF) dropped 11 mV at each strobe while the 5 pF output hardly moved, so a −2 mV input was decided wrongly. Each input now reaches its gate through 10 kΩ of res_high_po with 1 pF of cap_mim_m3_1 at the gate. The kick is common mode and ±0.6 mV on vref.

**Threshold tied to the last decision.** The NAND latch loaded the regenerative nodes directly, and its state moved the threshold by ±1.8 mV. A pair of inverters on each side isolates it, and the remaining hysteresis is ±0.18 mV, within the 0.5 mV step of the test ramp.

## Bias and trim DAC

**Unit sinks outside the kit's model range.** The matching budget needs unit sinks of about 60 µm² at a high overdrive, but the kit's nfet_01v8 models stop at l = 20 µm, and w = 0.42 µm at l = 20 µm fails the model's parameter check (Pclm not positive) at ss. Each unit is therefore six w = 0.5 µm, l = 20 µm segments in series.

**Unit gates settling in 21 µs (tt).** A plain diode at 4 µA took about 21 µs to charge the 95 pF of unit gates to 98%, far past the 100-cycle wait. A second OTA now drives the unit gates and holds the reference units' drain at vref, with an nfet boost for the power-up charge. The gates are within 1% about 5.4 µs (tt) and 8.6 µs (ss_cold) after the start of the 2 µs supply ramp.

**Diode-driver loop with 11° of margin.** The first diode driver returned through a 780 kΩ pfet to the reference loop's feedback node and coupled the two loops. Returning it to vref through about 70 kΩ separated them, and trim_ref now gives 64° for the worse loop at ss_cold.

**Unit-current error from the driver's offset.** The diode-driver OTA's offset across the 70 kΩ pfet gave a unit-current error of about 1.2% (1σ). Larger OTA devices halved it.

**Pass gate slewing from vdd at power-up.** With its compensation capacitor only to vdd, the pass gate started at vdd and delayed the reference by about 5 µs. The capacitor was first split between the rails, which let the supply ripple into the unit current (next entry). It is now wholly to vdd again, and a start-up pull-down (xm15) holds the pass gate down from the moment the bias is up until fb passes the threshold of xm17, below vref.

**Supply rejection of 36.4 dB at code 127 (ss_cold).** With the capacitor split between vdd (625 µm²) and vss (2,025 µm²), the pass gate followed only a quarter of the supply above the reference loop's bandwidth (1 MHz), so the pass device and its copy xm7 took the rest as source-gate ripple and every unit current carried it. The ripple cancels as common mode at code 64, where amp_psrr held the DAC, and reads as an input offset towards either end. With the code swept, amp_psrr gave 48.15, 42.23, 39.46, 37.23 and 36.43 dB at codes 0, 64, 91, 117 and 127 at ss_cold (signoff sim on 571a3db, amplifier, switch network and bias extracted, DAC schematic). With both capacitors to vdd and the pull-down, the worst is 42.11, 40.37 and 42.76 dB at tt, ss_cold and ff_hot, all at code 0 (signoff sim on ad31915). Supplies split off from the DAC in a raw copy of the ss_cold deck put the DAC's own share at −83 dB through the pass gate and −59 dB through the unit-gate driver's loads, and ideal current sources of the same DC values in place of the DAC give 40.33 dB at code 0. What is left is the amplifier's own rejection with its first-stage loads unbalanced by the whole DAC current on one side. Over the 40 combinations of process, supply, temperature and passives (signoff sim crossings/grid.toml amp_psrr at each), 11 combinations with high passives at 125 °C or 1.98 V stay below 40 dB at code 0, at 39.08 to 39.96 dB, against 13 combinations down to 36.25 dB at sf, 1.62 V, −40 °C with the split capacitor. At ff, 1.98 V, 125 °C with high passives, ideal current sources give 39.50 dB, so that miss too is the amplifier's own (signoff/pending, crossings:supply_rejection). Without the split the reference no longer overshoots to about twice its current during the supply ramp, which had charged the unit gates early, so they now settle within 2 mV at 10.5, 9.8 and 10.8 µs of a 5 µs ramp at tt, ss_cold and ff_hot (9.9, 9.4 and 10.2 µs before), and at 13.7 µs (9.5 µs before) at ff_hot with high passives, where reset can be released from 4.1 µs and the 100-cycle wait ends at 14.3 µs. A boost device four times wider (xm13) gained only 0.3 µs there and was not kept.

**Cold start time of 9.1 µs (ss_cold).** The supply ramp coupled the start-up sense node up, and the weak stack could not hold it low. A 0.2 pF capacitor on the sense node brought bias_start to 4.8 µs. The start from the zero-current state with the supply up is a DC path and needs no capacitor.

**Offset after trim one-sided (every corner).** The search keeps a trial bit while the output is below the reference, so it ended on the highest code below it, and the residual lay between one step below zero and zero (−0.459 to −0.007 mV over the 90 samples of make sweeps on 038cfaf). A centre unit in ninob_dac draws from trim_down while done is low, which lowers the output by half a step during the search, and is steered to vdd when done rises, so the search ends on the code nearest the reference. Steering it to vdd rather than cutting it off keeps the load on the unit gates unchanged.

**Half unit giving a quarter step (tt).** The first centre unit was half a unit (twelve segments in series) on trim_down, and trim_dac gave centre_step_mv = −0.098 mV against a step of 0.394 mV (signoff sim, schematic). A trim bit moves its units from one side to the other, so each unit counts twice in a step, while the centre unit draws from one side only. A whole unit of six segments gives −0.199 mV, half the step.

**A start-up case that was not a dead start.** crossings/bias_start_zero.sp started every node at 0 V through uic, which put pbias at 0 V and gave the pmos mirror full gate drive, so it showed a start with the core already driven. It now starts from pbias at vdd and nbias at 0 V with every other node at 0 V, and starts in 0.97 µs at ss_cold (schematic).

**Largest step over mismatch at 0.504 mV (ss_cold).** With the switch network, latch and bias extracted, ngspice drew the mismatch samples in another order and CI on 6be0cf3 saw a sample at ss_cold whose every step was about 14% above nominal (30.1 mV of range, 0.45 mV smallest step), with the bias current 5.9% low. The largest step over samples at ss_cold had run 1.07 ± 0.07 times the nominal 0.424 mV, which left too little for such a sample. A unit is now I_ref / 68 (seventeen reference units): at ss_cold the nominal step is 0.393 mV and five samples give 0.354 to 0.432 mV, with 21.3 mV of range or more either way (signoff sim trim_dac with 5 samples at tt, ss_cold and ff_hot on d1f6722).

## Switch network

**Miller-gate charge kick shifted each decision (every corner).** When cal rises, the Miller gate's nfet opens last and leaves its channel charge on the floating ccout plate (about −14 mV there). The 3 pF capacitor carries about 72% of that step onto the first-stage node, where it decays only with τ1 and added 40 to 140 mV of common excursion at the strobe. A remaining offset of −0.1 LSB was then decided with the wrong sign at tt and ss_cold (amp_modes, decision_down_mv +55.5 mV at tt). A shorted nfet_01v8_lvt dummy on ccout, a quarter of the Miller nfet's width and driven one inverter after calb, takes the charge back. amp_modes now gives decision_min_mv = 56.0 mV at tt and 41.7 mV at ff_hot, against the 40 mV budget.

**Decision offset of up to 40 µV from gate charge at the cal edge (hot, and ss_cold at 1.98 V).** With the amplifier drawn and extracted, amp_modes gave decision_min_mv = 17.6 mV at ss with 1.62 V and 125 °C, 32.6 mV at ff_hot and 0.1 mV at ff with 1.62 V and 125 °C, and the decision turned over between −36 and +40 µV instead of at 0 (signoff sim amp_modes on the work tree over commit 3d2bf93, extracted amplifier, at reltol 1e-4). Two charges reach the first-stage node while ccout floats, and there they decay only with τ1. The nfet dummy balanced the Miller gate only through a race: the Miller pfet opens one inverter ahead of the nfet, and the share of its charge that drains to out first grows with temperature. At the same edge the feedback pfet and the reference nfet lift inm by about 24 mV before the reference gate conducts, and the first stage integrates about 13 pV·s of input. Copies with ideal switches in place of each group (raw ngspice, schematic amplifier) put the Miller gate at +2 µV and the feedback and reference gates at +11 µV at ss with 125 °C, and at −21 and −3 µV at tt with −40 °C. A strobe later in the open phase only dilutes the error, and the controller fixes that phase.

A 6 µm pfet_01v8_lvt hold gate now keeps ccout on out for 13 to 28 ns after cal rises, delayed by 50 kΩ of res_high_po, 0.5 pF and two inverters. While it conducts, the second stage takes up every charge of the edge through the Miller capacitor, and only the hold's own charge reaches the floating plate. A 2.25 µm pfet dummy on ccout, driven one inverter later, takes that back. The nfet dummy and its inverter were removed. A half-size pfet dummy added to the old scheme gave −125 µV at ss with 125 °C, and an nfet hold had 55 kΩ of on-resistance at ss_cold. Over tt, ss_cold and ff_hot at −40 and 125 °C, ff at 1.62 V and 125 °C and ss at 1.98 V and −40 °C, decision_min_mv is 44.2 to 84.2 mV and decision_offset_mv within ±2.6 µV (extracted amplifier). The excursion is within 0.2 mV of that with ideal switches, so the remaining margin is set by the amplifier's τ1 (about 1.0 µs as drawn) and A1.

**Decision margin of 36.1 mV at ff, 1.98 V, 125 °C with high passives.** After the hold gate, amp_modes at that crossing gave decision_min_mv = 36.1 mV against the project's 40 mV (make crossings on 7c2b0c6, extracted amplifier), and 29.9 mV at fs, 1.62 V, 125 °C with high passives (schematic). The decision offset is under 3 µV there, so the loss is not charge but the open-loop excursion itself. High passives cut the beta multiplier's current from 7.1 to 5.1 µA, so gm1 falls and τ1 grows to 0.36 µs, while A1 stays near 37 dB; at fs and 125 °C A1 is 32.6 dB, and 0.5 µs after cal rises the excursion is limited by the gain itself. The amplifier change above raises A1 hot by 4 to 7 dB, and the strobe now comes 0.7 µs after cal rises (8 cycles with cal high instead of 6), which alone took the case from 42.9 to 53.1 mV (schematic). The bias current was left to follow the resistor corner, because the trim step rests on gm tracking 1/R_b.

**Decision figure moved 6.5 mV by line order.** At ngspice's default relative tolerance of 1e-3, amp_modes gave 25.8 mV instead of 32.3 mV for the same netlist with its lines reordered (schematic amplifier, ss with 125 °C), because the decision rests on a few fC at the cal edge. The bench now runs at reltol = 1e-4, which agrees with 1e-5 within 0.3 mV and takes no longer.

**Plate step read on a slope (125 °C).** The first figure of benches/cal_edge.sp was the step of V(ccout) − V(trim_up) across the hold gate's turn-off. Hot, the second stage is still taking up the other gates' charge when the hold starts to open, and the plate moves by about 0.4 mV in the 8 ns before, so the step changed with the time step: −0.40 to −0.44 mV on the design and 0.63 to 0.70 mV with the dummy driven from the wrong phase, for maximum steps of 0.25 to 2 ns (tt and ss_cold at 125 °C, schematic with the extracted amplifier). A step read from before the edge instead spread over −0.86 to −0.17 mV on the design at the three corners and left the slipped dummy inside that spread at ss_cold. The row now judges the output error at the strobe with the input on the latch's threshold, which moved by under 0.3 mV with the time step (2.80 to 3.00 mV on the design, −34.8 to −35.1 mV slipped), and the plate step is printed beside it.

**Cal edge's share of the decision large when cold with sf or ss.** Over the 40 combinations of the extremes the edge alone leaves 0.0 to 6.5 mV at the strobe, but −13.0 to −40.9 mV at four of them, all at −40 °C with sf or ss devices (sf at 1.98 V with low passives is the worst), against at most 3.1 mV at the locked corners (signoff sim cal_edge, schematic with the extracted amplifier). The gain is high there, so amp_modes still leaves 88.0 to 106.2 mV of decision margin at those four (make crossings on f0a7abf). The row's 10 mV bar comes from the worst crossing for the decision, which is hot and slow, and the four stay listed in signoff/pending.

## Layout

**Quad guard ring tied to vss only through the substrate.** A metal-only connectivity trace of the GDS (KLayout, taps up to metal 4, no substrate) found the input quad's p-tap ring and its four dummies on a net of their own, which Magic's extraction and LVS cannot see because they merge every p-tap into one substrate node. Both sides of the ring are now tied to the tails' ring in metal 1, and the trace shows one vss net and one vdd net.

**Schematic fingers unlike the drawn ones.** The quad devices and their cascodes were single fingers of 16 and 32 µm in the schematic but are drawn as 4 µm fingers, and the kit's models depend on the finger width. With nf = 4 and nf = 8 in the schematic the two views use the same model, which moved the quad's headroom at ss_cold from 92 to 84 mV (schematic). It matters because amp_ac reads every device's headroom on a schematic copy held at the drawn amplifier's ports.

**Metal4 over the Miller capacitor read as coupling between its plates.** The cap generator covers a MIM's whole top plate with metal4, and Magic's tech file keeps the top plate out of the metal planes' order, so extraction took the 1,444 µm² of metal4 over the bottom plate's metal3 as 131 fF from ccout to miller_top (Cw14), 4.4% on top of the 2.97 pF, although the top plate lies between them and is on metal4's own net. Each half now takes its top contact and metal4 as one centre strap (ccov 10), joined to the other half and to the nulling resistor on metal4 above the capacitor, and the element fell to 21.5 fF. The latch's, the switch network's and the bias's MIMs are drawn with straps from the start.

**Tail nets unnamed in the extracted amplifier.** The fault copies are written from the extracted amplifier, and they find each input device's fingers by their gate and diffusion nets. Pair a and pair b are exact mirror images in the netlist, so the extraction could not tell tail_a from tail_b and named them after their positions. Both tail straps now carry labels in the layout.

**Probes on devices that extraction renumbers.** amp_ac read the switch network's gate resistances, and bias_start the bias core's and start-up currents, from device names that the extracted netlists no longer have (X0, X1 and so on). Both read them on schematic copies under other names whose ports follow the drawn block's through unity-gain sources, as amp_ac already did for the amplifier's headroom. On the schematic blocks at tt the copies read what the device probes read: 207.75, 207.88 and 64.77 Ω for the three gates, 5.0005 µA of core current, 3.774 µs of start-up from the ramp and 0.788 µs from the zero-current state, with the start-up branch's leakage at 14.80 against 14.74 pA.

**Short multi-finger devices in the drawing procedures.** layout/procs.tcl places source and drain strips at a pitch of l + 0.29 µm. The generator draws multi-finger devices under l = 0.2 µm 0.48 µm apart and alternates their gate contacts top and bottom, so a gate strap on one side reached half the fingers and LVS split the device. The switch network has its own strip procedure for those devices, and the latch draws them as single-finger halves. A bare gate contact on an l = 0.15 or 0.35 µm device is also under metal1's minimum area (24 KLayout and 72 Magic errors in the latch's first run), and each one now has a metal1 cover.

**Latch crossing.** outp and outn must cross the latch's axis, and a mirrored crossing would meet itself there, so outp crosses on the upper track and outn on the lower one, with equal lengths and one crossing each. The extracted outp and outn differ by 0.017 fF (9.821 and 9.838 fF), and a slow input sweep at tt with a 10 MHz strobe trips the extracted latch at −40 µV against 0 µV on the schematic (both ±5 µV). The trim loop takes up that offset with the rest.

**High-po resistor width of the bias and the DAC.** r_b in ninob_bias and the twelve segments of r_d in ninob_dac are res_high_po of w = 1 µm. The bias draws it with the 1.41 µm generator at w = 1, which the kit's KLayout deck and Magic's rules accept and the kit's scalable model simulates, but Magic's tech file notes that only the fixed high-po widths (0.35, 0.69, 1.41, 2.85 and 5.73 µm) are allowed. It stays open (doc/design_review.rst, finding 41) until both resistors move to a fixed width.

## Simulation time

**Calibration transient of 4.6 core-minutes (tt).** The whole-circuit calibration first took 277 s of one core, against 2 minutes. The DAC's 1,203 transistors (every unit a stack of six segments) set the cost of each time point. KLU in place of SPARSE 1.3 and a 10 ns print step brought it to 140 s, and cutting the reference diode from 64 to 16 units, fed by a quarter copy of the pass device, to 127 s. A relative tolerance of 2e-3 in the calibration benches took it to 91 s and moved no printed figure beyond its last digit. The reference units' own mismatch only scales every trim unit alike, so the step's linearity is unchanged.

**Quarter copy 6% off at tt.** The first quarter copy was one narrower pfet_01v8_lvt (w = 3 µm against w = 12 µm), and the kit's threshold shift depends on width, so the step grew from 0.409 to 0.435 mV at tt while ss_cold did not move. The pass device is now four w = 3 µm parts, and the copy is a fifth of the same geometry. With a quarter of the current in the reference units, the driver's offset across its 70 kΩ return pfet still raised the step by 4.6% at ff_hot (0.429 mV), so that pfet was lengthened to about 140 kΩ (0.416 mV at ff_hot, 71° of margin in the driver loop at ss_cold). Lengthening it to 280 kΩ cost too much margin (43° at ss_cold).

**Trim transfer at 198 s of one core (tt).** The dc sweep of the code in trim_dac fell back at each of the 128 codes to a whole operating point with dynamic gmin stepping, about 265 Newton iterations a code. The sweep's first Newton pass from the previous code failed even when the swept source drove nothing, it followed the DAC's reference loop (with the pass gate held by a source every point converged), and it came and went with the bias voltage, while a transient took the same circuit from point to point in two or three iterations. The codes are now a staircase of 1 s steps in a transient with gear integration, read 50 ms before each edge. A step of a second is many orders above any time constant of the circuit, so each point is the code's operating point. trim_dac takes 44 s at tt.

**Block transients at a 1 ns step.** amp_ac's closed-loop step ran 6 µs at a 1 ns maximum step (6,015 points, 77 s at tt), though nothing moves for the first 3 µs and the step settles in about 100 ns; with 10 ns it takes 621 points and 16 s. The maximum step is now 10 ns there, 2 ns in slew and settle (1 ns before) and 50 ns in the calibration (10 ns before), and amp_modes' two trials end 0.1 µs after the strobe instead of 1.4 µs after it, with the same 2 ns steps. Three other settings were tried and left. A 10 ns step in amp_modes moved decision_min_mv from 93.6 to 90.1 mV at ss_cold and −40 °C. A 5 ns step in settle moved settle_from_high_ns from 82.5 to 79.3 ns at ss_cold. A 50 ns step in bias_start moved dead_start_us from 1.003 to 0.985 µs at ss_cold.

**Device bypass in the calibration.** ngspice's bypass option cut the calibration's load time from 174 to 65 s at tt, but moved its end code from 64 to 65 (+0.246 mV against −0.196 mV). Bypass skips a device whose terminal voltages moved by less than the tolerance, about 2 mV at reltol 2e-3, which freezes the input devices through a decision of 40 µV. It is not used.

**Calibration time points set by the clock.** One calibration at tt (e6d472d, ngspice's rusage) took 10,931 time points and 46,757 Newton iterations, and spent 174 of its 220 s loading the devices, so its cost is time points times iterations times the DAC's devices. Each clock edge costs the calibration about 16 time points, five on the 1 ns ramp and ten while the step grows back from a tenth of the last one, so the 265 cycles hold about 9,300 of its points, and a cycle with a decision holds about 90. In the first 8 µs the controller and its bridges add 23% of the points and 47% of the Newton iterations against the same circuit with its trim and mode pins held by sources; bridge delays of 1 ns in place of 100 and 200 ps and a d_cosim output delay of 10 ns changed neither.

**The model fault reran two calibrations at each corner.** short_msb_units took 730 s of the faults stage in CI on caba58d, nearly all of it the model bench's two transistor calibrations at three corners, which code_distance does not use. The new bench model_sweep runs the block simulations and the model alone (model/bench.py --blocks), its row model_sweep_search holds the searched code within one of the best as model_search does, and the fault is aimed at it. model_sweep repeats the block runs at each corner, about 230 s of one core at tt, against the two calibrations (about 400 s in CI on 9e05d91) that each of the fault's three runs no longer makes. In that run the faults stage took 198 s of wall time, against 731 s on caba58d.

**Fingers extracted one by one.** Magic extracts each finger as a device, so the four drawn blocks held 311 devices against 107 in their schematics, and with them every time point of the whole circuit cost about a third more (trim_dac 36.7 s of one core at tt against 27.5 s with the amplifier alone extracted). `.ci/run` took 35 min 10 s on 6be0cf3. scripts/reduce_extracted.py merges fingers with the same model, gate, body, diffusion nets, width and length into one device of nf fingers and drops devices with every terminal on one net, which leaves 91 devices and every capacitance. trim_dac then takes 22.3 s and the calibration 117.6 s against 150.9 s at tt, with the same code, offset and current. amp_ac agrees within 0.4% (phase margin 64.78° against 64.81° at ff_hot, bandwidth 17.44 against 17.52 MHz).

### Settings compared before and after

Each bench whose settings changed was run with `signoff sim ... --samples 0` at tt and ss_cold before (e6d472d) and after (9e05d91), schematic with the extracted amplifier. The stated tolerance is 1% for every figure that a row judges or the model takes, and no change of code.

| Bench | Change | Figures at tt, before → after | Figures at ss_cold, before → after |
|---|---|---|---|
| trim_dac | staircase transient in place of the dc sweep | every printed figure equal (trim_down_mv 25.892, trim_up_mv 25.337, step_max_mv 0.414, centre_step_mv −0.19912) | every figure equal but step_max_mv 0.424 → 0.425, the 1 µV resolution of trim_codes.txt |
| amp_ac | 10 ns maximum step in the closed-loop step | every printed figure equal (overshoot_pct 0.0920, dc_gain_db 73.035, phase_margin_deg 74.45) | every printed figure equal |
| amp_modes | trials end 0.1 µs after the strobe | every printed figure equal at −40 and 125 °C (decision_min_mv 107.08 and 82.651) | every printed figure equal at −40 and 125 °C (93.634 and 76.986) |
| calibrate, fault_one | 50 ns maximum step | calibrate: offset_after_trim_mv −0.1957, code 64, cal_done_us 20.202 equal, supply_current_ua 398.02 → 398.01; fault_one: every figure equal (code 89, −0.135 mV) | calibrate: every figure equal (code 64, −0.1104 mV, 302.21 µA) |
| settle (model bench) | 2 ns maximum step | settle_from_low_ns 434.93 → 433.71, settle_from_high_ns 84.43 → 84.12 | 441.61 → 441.48 and 82.47 → 81.86 |
| slew (model bench) | 2 ns maximum step | slew_rise_v_per_us 10.852 → 10.867, slew_fall_v_per_us 10.268 → 10.259 | 7.4326 → 7.4497 and 6.7709 → 6.7659 |

## Simulation of the Miller network

**A node named null shared between amplifier copies.** The nulling resistor's far end, the top plate of the Miller capacitor, was a net called null. ngspice keeps a net of that name global when it expands a subcircuit, so every copy of ninob_amp in one deck shared it. In amp_ac with a second copy for the gm2 measurement, the two first-stage nodes were joined through both nulling resistors, and the operating point landed on a state with vout at 1.787 V and 93 µA in the resistor, which a transient with a 10 mV reference step did not leave (tt). The net is now miller_top. Decks with a single amplifier were not affected in this way (amp_ac gives 65.7° at ff_hot after the rename and the removal of the estimated wire loads, against 65.3° before), but bias_start, whose ramped and dead copies had been joined the same way, now starts in 3.36 to 4.28 µs instead of 4.63 to 4.80 µs.


## Model and controller

**Model settling from the low rail in 51 ns against 363 ns on transistors (tt).** The first model let the output return to the Miller capacitor's held value through the second pole alone. On transistors the output came back as fast, then overshot by 3.7 mV and decayed with a time constant of about 120 ns. model/decks/settle.sp showed the cause: when the output leaves 0 V the second stage's sink and its cascode come out of triode, kick nbias up by about 50 mV, and the bias block restores it slowly. The tail is the same with the code held at 64, so it is not the DAC. The model now carries an offset tail after each rail, fitted from settle.sp between 150 and 400 ns after the output leaves the rail, and settles from the low rail in 353 to 365 ns against 348 to 367 ns on transistors at the three corners. The tail leaves 33 to 52 ns of the 400 ns closed phase.

**Model agreement blind to a wrong code.** The model's settled output at code k is the trim_dac table, so agreement_mv compared two transistor results whenever the codes matched. With the model's decision offset raised to 0.35 mV the model chose code 64 against the transistors' 63 and agreement_mv was +0.39 mV, inside its ±0.6 mV. The model bench now compares the codes of two calibrations, the nominal one and one of a copy with 12 mV on xq1, with the model's input offset for the second taken at the code where the transistors ended.

**Shifted copy's offset taken at the reset code.** The threshold shift also moves the trim step by a fraction of a percent. Taken as the untrimmed offset less the table's code-64 entry, the model's input offset for the 12 mV copy was off by up to 0.077 mV (ff_hot), enough to change the code with no fault in the model's decisions. It is now taken at the transistors' end code.

**Model latch an ideal sign detector, and its excursion not judged.** With A1 = 6, A2 = 2.5 and the first-stage pole ten times lower, the model's excursion at ±0.1 LSB fell from 62.6 mV to 0.06 mV and the model still found the right codes. model/decks/latch.sp now measures the smallest difference that ninob_latch turns over within the strobe cycle after the opposite decision, and the model holds its last decision below it. The threshold is 0.5 to 2.6 µV after a high decision and below 1 nV after a low one, so the latch is nearly ideal, and the model's own excursion at ±0.1 LSB is judged against amp_modes' instead.

**Slew on the held Miller state only.** With the slew parameter at 1e12 and at 1e5 V/s the model settled from the high rail in 52 and 43 ns, against 95 ns on transistors. While cal is high the floating plate follows the first-stage node, and when the loop closes the node takes only about 0.65 of the step (0.68 on transistors, from settle.sp with trim_up and ccout saved). The model now loses the rest of the held charge and slews it back through the integrator. The best code of the sweep had come from a 150 ns transient at each code, so a slow slew gave a false code distance of 51; it now comes from the table.

**make model on a fresh clone.** Verilator stopped with "Can't write file: build/model/Vninob_search_tb__Syms__Slow.cpp", because nothing created build/ before it wrote there, and a previous `make check` hid it. The rule now makes its folder first.

**Model search bench too slow in Icarus.** 241 searches with their 128-code sweeps took 4 min in Icarus at a 0.25 ns step. The same bench compiled by Verilator takes about 6 s, so the model bench and the controller bench run in Verilator, and Icarus runs the four-state reset test, where the unknown values matter.

**Re-calibration deck ran calibrate's transient first.** benches/calibrate_rig.spice carried calibrate's own `.tran` and control block, so a deck that included it for the circuit ran the 26.5 µs calibration and its measures as well. The first re-calibration run stopped with "Timestep too small" at node ck after the load, and the first abort run read code 0 where the fall-back's first trial of 64 was due. The rig now holds only the circuit, the controller and the options, and benches/calibrate_run.spice holds the power-up calibration's analysis with idle and load tied low, for the seven decks that run it.

**Controller current nearly tripled by the re-calibration logic.** The period timer (23 bits), the good code, the window and the load path took the controller from 24 flip-flops to 74, and report_power at tt from 12.2 to 37.8 µA during a calibration, nearly all of it in the clock tree and the flip-flops' clock pins, which run whatever the state. The window's base was a register of 7 bits. Because code holds still through a window, base is now worked out from code, which left 67 flip-flops and 34.1 µA (flow bench in CI on 281a228; the 37.8 µA is from flow/report.py on the first version of the logic, which was never committed). limit is now worked out from code too, which leaves 66 flip-flops; the flow on that logic gave 35.5 µA (CI on 998e65d). Why one flip-flop fewer came out 1.4 µA higher was not looked into; the placement and clock tree differ between the two runs. A gated clock was not tried, because the kit's stock flow inserts no clock gates and the controller is kept free of kit cells.

**CI over its 30 minutes with the re-calibration benches.** `.ci/run` on a clean clone of 09ded36 took 32 min 50 s. signoff starts a configuration's runs in the order of its rows, and the re-calibration rows came last, so recal and recal_abort (180 to 320 s a run) started 930 s into the whole circuit's 1,264 s and ran on few cores at the end. The model's fault, whose model_sweep runs characterise three corners, waited behind the others and took 331 s of the faults' 333 s, and the controller's flow ran alone, on two cores, before the drawn blocks' configurations. The re-calibration rows now come first among the project's rows and the model's fault first among the faults, and `make check` runs the flow beside the four drawn blocks' configurations. The next run, on 281a228, took 25 min 52 s, with 1,133 s for the whole circuit's rows and 230 s for its faults. The last, on 998e65d with the same benches, took 30 min 41 s (1,271 s and 348 s), with every core busy through the whole circuit's rows and the re-calibration runs a third slower than on 281a228, so the time still stands in signoff/pending. What is left is to cut core time, not to reorder. On 3a4ed2c, after the DAC's start-up pull-down, CI took 46 min 45 s, and a0bd2a0, the commit before that change, took 46 min 13 s in the run straight after it on the same machine, so the change costs nothing there and the machine ran every bench about half as long again as on 998e65d's day.

**ORFS under a parallel make.** With the flow started beside the block configurations by `make -j`, ORFS inherited the job server and stopped with "No rule to make target .../2_1_floorplan.sdc" (`.ci/run` on 66b41c8), because its own rules are not written for a parallel make. flow/flow.mk now calls it with -j1, and the flow's own NUM_CORES still gives OpenROAD two threads.

**Curve targets on a fresh clone.** `make curves-calibration`, `curves-recalibration` and `curves-blocks` named the layouts and some copies but not the reduced extractions of the switch network, latch and bias that the benches simulate, so they stopped on a fresh clone and worked only after `make check`. They now depend on everything the benches simulate.
