# Re-calibration during link idle

The offset that the power-up search trims away drifts with temperature while the receiver runs. The controller therefore repeats a short search while the receiver reports the link idle, and gives the rail back at once when the link needs it. It also makes the trim code readable and loadable. The analog blocks do not change. The controller gains the ports below, and the search itself (decision timing, latch, half-step rule of the DAC's centre unit) is the power-up search's.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| idle | input | 1 | link idle, re-calibration allowed while high |
| interval | input | 4 | re-calibration period of 2^(interval + 7) clock cycles, 12.8 µs (0) to 419 ms (15) at 10 MHz |
| load | input | 1 | writes load_code at each rising clock edge where it is high |
| load_code | input | 7 | stored code |
| code | output | 7 | last good code, the result of the last complete search or load |
| limit | output | 1 | code is 0 or 127, so the offset may lie beyond the trim range |
| trim | output | 7 | code applied to the DAC, the trial code during a search |
| done | output | 1 | the loop is closed on the last good code and has settled |

idle, interval, load and load_code are synchronous to clk and must be registered on clk by the receiver (setup to the rising edge within the same 20 ns budget as cmp). They take effect at the rising edge that samples them, from the third rising edge after reset release, because the controller is held in reset through its two synchroniser cycles. interval may change at any time. The new period then applies to the time already counted. idle must fall at least 1.1 µs before the link needs the rail, which is one clock period and the settling count.

## Sequence

Power-up is unchanged: reset code 64, synchroniser, 100-cycle wait, seven decisions of 13 cycles, 10 settling cycles, done. code takes the searched code at the end of the last decision.

A 23-bit period timer restarts whenever done rises and stops once it holds at least 2^(interval + 7). A re-calibration starts at the first rising edge where the timer has expired, done is high and idle is high. With idle high throughout, done falls exactly 2^(interval + 7) cycles after the edge that raised it. The period is thus counted from the end of one calibration to the earliest start of the next, and a busy link only postpones it.

A re-calibration lowers done and searches a window of eight codes, base to base + 7, with base = min(max(code, 4), 124) − 4. It decides the three low bits of the offset from base by the same successive approximation, so its first trial is the present code except within 4 codes of either end of the range. Each decision is 5 closed cycles and 8 with cal high, with the strobe in the last, as at power-up. A result strictly inside the window, or at an edge that is also the end of the trim range (0 or 127), is accepted. A result at any other window edge shows that the best code lies at or beyond that edge. code then takes the edge code, which is nearer the best than the old one, and the controller falls back at once to the full seven-bit search from code 64. After the accepted result, code takes it, the loop stays closed for 10 cycles with done low, and done rises. trim equals code whenever done is high.

| Case | Cycles with done low | Time at 10 MHz |
|---|---|---|
| window only | 3 × 13 + 10 = 49 | 4.9 µs |
| window, then fall-back | 3 × 13 + 7 × 13 + 10 = 140 | 14.0 µs |

The window accepts a drift of −3 to +2 codes between two re-calibrations, −1.5 to +1.0 mV at the largest step that the specification allows (0.5 mV). A larger drift costs the fall-back, and an aborted fall-back still keeps the edge code, so the next attempt starts 3 or 4 codes nearer.

## Abort

When idle is sampled low during a re-calibration (in a closed phase, with cal high, in the strobe cycle, or in the settling cycles), the same edge lowers cal and strobe and sets trim to code, which it leaves unchanged. cal therefore falls within one clock period of idle falling. The decision that this edge would end is discarded, also when it is the last of a window or of the fall-back. The loop then settles for the 10 cycles of the settling count and done rises, so done keeps its meaning of a settled rail. The timer restarts when done rises, so an aborted re-calibration is retried no sooner than one period later.

Only a re-calibration is aborted. idle has no effect during the power-up search or the settling after a load, because no good code exists then or the output is still settling on the code just loaded.

## Load

At a rising edge where load is high, trim and code take load_code, cal and strobe fall, done falls and any search ends. The loop then settles for 10 cycles and done rises, so done rises 10 cycles after the last edge with load high. A load during the power-up wait writes the code at once, and the wait runs to its end before the 10 settling cycles, so the bias and trim reference are up when done rises. A code meant for power-up is best held on load_code with load high through the wait. The order of priority is reset, load, abort and the start of a re-calibration.

## The rail

Outside a re-calibration nothing changes. While done is low the DAC's centre unit lowers the output by half a step (about 0.2 mV), as at power-up. In each decision's 5 closed cycles the output settles to the trial code's offset, which lies within 4 codes of the good one inside the window and up to the whole range away in the fall-back, whose first trial is 64. With cal high the loop is open and the output departs from vref by the open-loop gain times the remaining offset, so even a tenth of a step takes it to a rail. After the last decision, and after an abort, the output recovers from wherever the decision left it, by the closed loop's slewing and settling and the recovery tail of the second stage's sink (about 4.5 mV with 0.14 µs in the typical model). The block runs give about 0.44 µs from the low rail to within 0.2 mV at all three corners after a code step of 64 codes, against the 1.0 µs of the settling count. After a re-calibration's last decision and after an abort, where the code moves by a few codes, the transistors settle within 0.5 mV in 0.057 to 0.144 µs at the three corners (recal and recal_abort in CI on 3a4ed2c), because the Miller capacitor's held charge brings vout back within about 30 ns of the loop closing.

## Rows and benches

The specification's rows and limits do not change. Rows of the project's own in signoff/ninob.toml, at every corner:

| Row | Limit | Bench |
|---|---|---|
| offset after a re-calibration, the mean of vout over 1 µs from 1 µs after done | within ±1.5 mV | recal |
| settling after a re-calibration, from the last decision's cal fall until vout stays within 0.5 mV of its settled value | at most 1.0 µs, the settling count, so vout is settled when done rises | recal |
| recovery after an abort, from the edge that samples idle low until vout stays within 0.5 mV of its settled value | at most 1.0 µs, so vout is settled when done rises | recal_abort |
| searched code on the model after re-calibrations from codes 5 below to 5 above the best, and from codes 0 to 4 and 123 to 127 | within 1 code of the best | model_sweep |
| offset drift with the code that the search finds at 27 °C held, the larger slope to −40 °C and to 125 °C | none, printed as a stretch row | recal_drift |

recal runs the whole circuit with the controller in d_cosim: the power-up search, a load of the found code + 2, idle high with interval 0, and one re-calibration, which stays within the window. It prints the offset after it, the re-calibration time and the settling time. recal_abort loads code 76 through the power-up wait, at least 9 codes above the best at every corner, raises idle with interval 0, and lets the window end at its edge. idle then falls so that the edge sampling it ends the strobe cycle of the first fall-back decision, the worst case, with the output at a rail. It prints the recovery and the code restored. A drift bench prints the offset at −40 °C and 125 °C, and the drift in mV/°C, with the code held that the typical search finds at 27 °C. The model bench prints, at each corner, the code after a re-calibration from a loaded code 5 off the best, and the recovery after a re-calibration and after an abort.

The logic bench checks, around the model: the period at several settings, the window, the fall-back with its edge code, abort in each phase (closed, cal high, strobe, settling, at the window's last edge and in the fall-back), reset during a re-calibration, load in the wait, in a search and after done, starts from codes 0 to 4 and 123 to 127, and trim equal to code while done is high. A bare-controller run checks the period at all 16 settings and after interval falls mid-count. The reset test drives the new inputs and fails on any unknown output, including code and limit.
