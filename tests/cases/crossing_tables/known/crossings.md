# Runs at the specification's crossings

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. Outside CI the buffer also runs at the other crossings of the specification's process, supply, temperature and passive ranges. Each block's shortest bench runs there. The whole circuit runs its calibration, a re-calibration (recal) and an abort (recal_abort) once without mismatch, because only those benches clock the latch, and the drift bench recal_drift runs there too. The two start-up variants of bias_start (a 1 ms supply ramp, and every node at 0 V with the supply up) and amp_ac at trim codes 0 and 127 run at every corner. The rows and corners are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | COMMIT |
| Command | `make crossings JOBS=3` |
| Netlists | extracted amplifier; schematic (the Netlist column names those of each line) |
| signoff sim runs | 3 |

## Misses and failures

- amp_modes at ss_hot, row calibration_decision: 25.795 mV against at least 40, missed.
- trim_ref at ss_hot, row trim_reference_stability: no value (1 of 1 runs gave no value: at ss_hot, no line 'phase_margin_deg = number' was printed (only: none)).

## amp_modes

| Corner | Condition | calibration_decision (mV), at least 40 | Netlist |
|---|---|---|---|
| ss_hot | nominal | **25.795, missed** | schematic |

## trim_ref

| Corner | Condition | trim_reference_stability (deg), at least 55 | Netlist |
|---|---|---|---|
| ss_hot | nominal | **no value** | schematic |

## bias_start_slow

| Corner | Condition | bias_startup_slow_ramp (us), at most 10 | bias_startup_slow_ramp_from_start (us), no limit, stretch | Netlist |
|---|---|---|---|---|
| tt | nominal | 0 | 620.95 | extracted amplifier |

## Rows

| Row | Bench | Description |
|---|---|---|
| calibration_decision | amp_modes | Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way |
| trim_reference_stability | trim_ref | Phase margin of the trim reference loop |
| bias_startup_slow_ramp | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the supply reaching 1.62 V |
| bias_startup_slow_ramp_from_start | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the start of the ramp |
