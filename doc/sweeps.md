# Mismatch sweeps

The sign-off configuration runs five mismatch samples of trim_dac and calibrate at each locked corner. Outside CI, trim_dac runs 30 samples at ff_hot and ss_cold, and calibrate 30 samples at tt, ss_cold and ff_hot. Each sweep also runs its bench once without mismatch, for the rows that take no samples. SWEEP_TRIM_CORNERS and SWEEP_CALIBRATE_CORNERS on the make command narrow a sweep to the corners named there. The rows are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | 038cfaf + uncommitted changes |
| Command | `make sweeps JOBS=8` |
| Netlists | the amplifier extracted from its layout, the other blocks from their schematics |
| signoff sim runs | 5 |

## Corners

| Corner | Transistors | Supply (V) | Temperature (°C) | Resistors and capacitors | Locked |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | yes |
| ss_cold | ss | 1.62 | -40 | high | yes |
| ff_hot | ff | 1.98 | 125 | low | yes |

## Misses and failures

Every row is met in every run, and every run gave its values.

## trim_dac

| Corner | Condition | trim_range_down (mV), at least 20 | trim_range_up (mV), at least 20 | trim_step (mV), at most 0.5 | trim_step_over_mismatch (mV), at most 0.5 | trim_range_down_over_mismatch (mV), at least 20 | trim_range_up_over_mismatch (mV), at least 20 |
|---|---|---|---|---|---|---|---|
| ss_cold | nominal | 26.065 | 25.502 | 0.423 |  |  |  |
| ss_cold | 30 samples |  |  |  | 0.47 at sample 9 (0.372 to 0.47) | 22.834 at sample 15 (22.834 to 28.468) | 22.311 at sample 15 (22.311 to 27.762) |
| ff_hot | nominal | 26.11 | 25.608 | 0.413 |  |  |  |
| ff_hot | 30 samples |  |  |  | 0.44 at sample 9 (0.387 to 0.44) | 24.411 at sample 5 (24.411 to 27.505) | 23.936 at sample 5 (23.936 to 26.943) |

## calibrate

| Corner | Condition | function_typical (mV), at least -1.5, at most 1.5 | offset_after_trim (mV), at least -1.5, at most 1.5 | calibration_time (us), at most 40 | supply_current (uA), at most 600 | offset_after_trim spread (mV) |
|---|---|---|---|---|---|---|
| tt | nominal | -0.1009 |  |  | 348.11 |  |
| tt | 30 samples |  | -0.4544 at sample 2 (-0.4544 to -0.0188) | 19.102 at sample 1 (19.102 to 19.102) |  | 0.4356 |
| ss_cold | nominal | -0.118 |  |  | 265.97 |  |
| ss_cold | 30 samples |  | -0.4594 at sample 2 (-0.4594 to -0.0066) | 19.102 at sample 8 (19.102 to 19.102) |  | 0.4528 |
| ff_hot | nominal | -0.349 |  |  | 489.96 |  |
| ff_hot | 30 samples |  | -0.4547 at sample 25 (-0.4547 to -0.0512) | 19.202 at sample 5 (19.102 to 19.202) |  | 0.4035 |

## Rows

| Row | Bench | Description |
|---|---|---|
| trim_range_down | trim_dac | Trim range below the reset code, input-referred |
| trim_range_up | trim_dac | Trim range above the reset code, input-referred |
| trim_step | trim_dac | Largest trim step of the 127, input-referred |
| trim_step_over_mismatch | trim_dac | Largest trim step of the 127 over mismatch samples |
| trim_range_down_over_mismatch | trim_dac | Trim range below the reset code over mismatch samples |
| trim_range_up_over_mismatch | trim_dac | Trim range above the reset code over mismatch samples |
| function_typical | calibrate | Offset after trim, nominal typical run |
| offset_after_trim | calibrate | Offset after trim, over mismatch |
| calibration_time | calibrate | Calibration done after reset release |
| supply_current | calibrate | Supply current including the load current |
