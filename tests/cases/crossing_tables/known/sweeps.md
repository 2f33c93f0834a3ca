# Mismatch sweeps

The sign-off configuration runs five mismatch samples of trim_dac and calibrate at each locked corner. Outside CI, trim_dac runs 30 samples at ff_hot and ss_cold, and calibrate 30 samples at tt, ss_cold and ff_hot. Each sweep also runs its bench once without mismatch, for the rows that take no samples. SWEEP_TRIM_CORNERS and SWEEP_CALIBRATE_CORNERS on the make command narrow a sweep to the corners named there. The rows are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | COMMIT |
| Command | `make sweeps JOBS=3` |
| Netlists | schematic of every block, with its estimated wire loads |
| signoff sim runs | 1 |

## Misses and failures

Every row is met in every run, and every run gave its values.

## calibrate

| Corner | Condition | function_typical (mV), at least -1.5, at most 1.5 | supply_current (uA), at most 600 | offset_after_trim (mV), at least -1.5, at most 1.5 | calibration_time (us), at most 40 | offset_after_trim spread (mV) |
|---|---|---|---|---|---|---|
| ss_cold | nominal | -0.1799 | 343.16 |  |  |  |
| ss_cold | 3 samples |  |  | -0.4384 at sample 2 (-0.4384 to 0.2) | 19.102 at sample 1 (19.102 to 19.102) | 0.6384 |

## Rows

| Row | Bench | Description |
|---|---|---|
| function_typical | calibrate | Offset after trim, nominal typical run |
| supply_current | calibrate | Supply current including the load current |
| offset_after_trim | calibrate | Offset after trim, over mismatch |
| calibration_time | calibrate | Calibration done after reset release |
