# Mismatch sweeps

The sign-off configuration runs five mismatch samples of trim_dac and calibrate at each locked corner. Outside CI, trim_dac runs 30 samples at ff_hot and ss_cold, and calibrate 30 samples at tt, ss_cold and ff_hot. Each sweep also runs its bench once without mismatch, for the rows that take no samples. SWEEP_TRIM_CORNERS and SWEEP_CALIBRATE_CORNERS on the make command narrow a sweep to the corners named there. The rows are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | f0a7abf |
| Command | `make sweeps JOBS=4` |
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
| ss_cold | nominal | 26.118 | 25.51 | 0.424 |  |  |  |
| ss_cold | 30 samples |  |  |  | 0.475 at sample 23 (0.367 to 0.475) | 22.623 at sample 15 (22.623 to 28.679) | 22.078 at sample 15 (22.078 to 27.997) |
| ff_hot | nominal | 26.207 | 25.661 | 0.415 |  |  |  |
| ff_hot | 30 samples |  |  |  | 0.443 at sample 9 (0.389 to 0.443) | 24.389 at sample 15 (24.389 to 27.705) | 23.886 at sample 15 (23.886 to 27.11) |

## calibrate

| Corner | Condition | function_typical (mV), at least -1.5, at most 1.5 | offset_after_trim (mV), at least -1.5, at most 1.5 | calibration_time (us), at most 40 | supply_current (uA), at most 600 | offset_after_trim spread (mV) |
|---|---|---|---|---|---|---|
| tt | nominal | -0.1957 |  |  | 398.02 |  |
| tt | 30 samples |  | -0.1874 at sample 29 (-0.1874 to 0.1751) | 20.202 at sample 1 (20.202 to 20.202) |  | 0.3625 |
| ss_cold | nominal | -0.1104 |  |  | 302.21 |  |
| ss_cold | 30 samples |  | -0.209 at sample 28 (-0.209 to 0.188) | 20.202 at sample 1 (20.202 to 20.202) |  | 0.397 |
| ff_hot | nominal | 0.0544 |  |  | 560.28 |  |
| ff_hot | 30 samples |  | -0.2416 at sample 23 (-0.2416 to 0.1575) | 20.202 at sample 1 (20.202 to 20.202) |  | 0.3991 |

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
