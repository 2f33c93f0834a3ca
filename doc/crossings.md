# Runs at the specification's crossings

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. Outside CI the buffer also runs at the other crossings of the specification's process, supply, temperature and passive ranges. Each block's shortest bench runs there, and the calibration of the whole circuit runs once without mismatch, because it is the only bench that clocks the latch. The two start-up variants of bias_start (a 1 ms supply ramp, and every node at 0 V with the supply up) and amp_ac at trim codes 0 and 127 run at every corner. The rows and corners are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | 7c2b0c6 + uncommitted changes |
| Command | `make crossings JOBS=5` |
| Netlists | the amplifier extracted from its layout, the other blocks from their schematics |
| signoff sim runs | 82 |

## Corners

| Corner | Transistors | Supply (V) | Temperature (°C) | Resistors and capacitors | Locked |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | yes |
| ss_cold | ss | 1.62 | -40 | high | yes |
| ff_hot | ff | 1.98 | 125 | low | yes |
| ss_hot | ss | 1.62 | 125 | high | no |
| ff_hot_low_supply | ff | 1.62 | 125 | low | no |
| ff_cold | ff | 1.98 | -40 | low | no |
| tt_rc_high | tt | 1.8 | 27 | high | no |
| tt_rc_low | tt | 1.8 | 27 | low | no |
| ss_cold_rc_low | ss | 1.62 | -40 | low | no |
| ff_hot_rc_high | ff | 1.98 | 125 | high | no |

## Misses and failures

- amp_modes at ff_hot_rc_high temp=125, row calibration_decision: 36.105 mV against at least 40, missed.

## bias_start

| Corner | Condition | bias_startup (us), at most 10 | bias_start_from_zero_current (us), at most 10 |
|---|---|---|---|
| ss_hot | nominal | 3.971 | 0.91096 |
| ff_hot_low_supply | nominal | 3.8256 | 0.60559 |
| ff_cold | nominal | 3.4108 | 0.61128 |
| tt_rc_high | nominal | 3.4977 | 0.8837 |
| tt_rc_low | nominal | 3.783 | 0.64601 |
| ss_cold_rc_low | nominal | 4.1944 | 0.73886 |
| ff_hot_rc_high | nominal | 3.2684 | 0.86843 |

## amp_ac

| Corner | Condition | dc_gain (dB), at least 60 | phase_margin (deg), at least 55 | unity_gain_bandwidth (MHz), at least 10, stretch | second_stage_transconductance (mS), at least 1.6 |
|---|---|---|---|---|---|
| tt | code=0 | 73.014 | 74.595 | 14.167 | 2.5169 |
| tt | code=127 | 73.132 | 74.951 | 14.471 | 2.5355 |
| ss_cold | code=0 | 72.465 | 84.66 | 12.025 | 2.5882 |
| ss_cold | code=127 | 72.693 | 84.905 | 12.252 | 2.6145 |
| ff_hot | code=0 | 65.452 | 66.337 | 16.703 | 2.5485 |
| ff_hot | code=127 | 65.602 | 66.452 | 16.954 | 2.5609 |
| ss_hot | nominal | 71.119 | 79.594 | 11.378 | 2.181 |
| ss_hot | code=0 | 70.91 | 79.558 | 11.049 | 2.1735 |
| ss_hot | code=127 | 70.972 | 79.998 | 11.235 | 2.1883 |
| ff_hot_low_supply | nominal | 65.339 | 65.93 | 16.703 | 2.4874 |
| ff_hot_low_supply | code=0 | 65.169 | 66.14 | 16.322 | 2.4818 |
| ff_hot_low_supply | code=127 | 65.214 | 66.27 | 16.598 | 2.493 |
| ff_cold | nominal | 74.877 | 68.943 | 19.667 | 3.0029 |
| ff_cold | code=0 | 74.465 | 69.509 | 18.745 | 2.9931 |
| ff_cold | code=127 | 74.598 | 69.649 | 19.187 | 3.0126 |
| tt_rc_high | nominal | 72.806 | 79.604 | 12.133 | 2.3232 |
| tt_rc_high | code=0 | 72.462 | 79.671 | 11.629 | 2.3134 |
| tt_rc_high | code=127 | 72.596 | 80.136 | 11.867 | 2.3329 |
| tt_rc_low | nominal | 73.927 | 68.2 | 18.318 | 2.8096 |
| tt_rc_low | code=0 | 73.648 | 68.533 | 17.683 | 2.8008 |
| tt_rc_low | code=127 | 73.748 | 68.762 | 18.059 | 2.8181 |
| ss_cold_rc_low | nominal | 74.288 | 73.073 | 19.831 | 3.1217 |
| ss_cold_rc_low | code=0 | 73.824 | 73.742 | 18.795 | 3.1099 |
| ss_cold_rc_low | code=127 | 73.982 | 73.764 | 19.177 | 3.1332 |
| ff_hot_rc_high | nominal | 64.686 | 77.738 | 11.56 | 2.1244 |
| ff_hot_rc_high | code=0 | 64.424 | 77.806 | 11.242 | 2.1173 |
| ff_hot_rc_high | code=127 | 64.608 | 78.089 | 11.419 | 2.1312 |

## amp_modes

| Corner | Condition | calibration_decision (mV), at least 40 |
|---|---|---|
| ss_hot | temp=-40 | 61.053 |
| ss_hot | temp=125 | 48.549 |
| ff_hot_low_supply | temp=-40 | 77.733 |
| ff_hot_low_supply | temp=125 | 44.247 |
| ff_cold | temp=-40 | 84.162 |
| ff_cold | temp=125 | 47.585 |
| tt_rc_high | temp=-40 | 62.005 |
| tt_rc_high | temp=125 | 44.232 |
| tt_rc_low | temp=-40 | 80.879 |
| tt_rc_low | temp=125 | 57.998 |
| ss_cold_rc_low | temp=-40 | 74.117 |
| ss_cold_rc_low | temp=125 | 61.939 |
| ff_hot_rc_high | temp=-40 | 62.265 |
| ff_hot_rc_high | temp=125 | **36.105, missed** |

## trim_ref

| Corner | Condition | trim_reference_stability (deg), at least 55 |
|---|---|---|
| ss_hot | nominal | 73.944 |
| ff_hot_low_supply | nominal | 71.128 |
| ff_cold | nominal | 69.153 |
| tt_rc_high | nominal | 72.7 |
| tt_rc_low | nominal | 70.723 |
| ss_cold_rc_low | nominal | 65.705 |
| ff_hot_rc_high | nominal | 72.163 |

## trim_dac

| Corner | Condition | trim_range_down (mV), at least 20 | trim_range_up (mV), at least 20 | trim_step (mV), at most 0.5 |
|---|---|---|---|---|
| ss_hot | nominal | 25.502 | 24.996 | 0.405 |
| ff_hot_low_supply | nominal | 26.121 | 25.598 | 0.414 |
| ff_cold | nominal | 25.577 | 25.04 | 0.412 |
| tt_rc_high | nominal | 25.426 | 24.911 | 0.407 |
| tt_rc_low | nominal | 26.38 | 25.843 | 0.421 |
| ss_cold_rc_low | nominal | 26.941 | 26.357 | 0.435 |
| ff_hot_rc_high | nominal | 24.992 | 24.516 | 0.396 |

## calibrate

| Corner | Condition | function_typical (mV), at least -1.5, at most 1.5 | supply_current (uA), at most 600 |
|---|---|---|---|
| ss_hot | nominal | -0.1663 | 342.24 |
| ff_hot_low_supply | nominal | -0.3963 | 469.29 |
| ff_cold | nominal | -0.0529 | 372.46 |
| tt_rc_high | nominal | -0.1099 | 306.38 |
| tt_rc_low | nominal | -0.091 | 410.1 |
| ss_cold_rc_low | nominal | -0.1026 | 351.65 |
| ff_hot_rc_high | nominal | -0.3758 | 368.81 |

## bias_start_slow

| Corner | Condition | bias_startup_slow_ramp (us), at most 10 | bias_startup_slow_ramp_from_start (us), no limit, stretch |
|---|---|---|---|
| tt | nominal | 0 | 620.78 |
| ss_cold | nominal | 0 | 695.73 |
| ff_hot | nominal | 0 | 562.28 |
| ss_hot | nominal | 0 | 565.28 |
| ff_hot_low_supply | nominal | 0 | 558.28 |
| ff_cold | nominal | 0 | 680.84 |
| tt_rc_high | nominal | 0 | 625.89 |
| tt_rc_low | nominal | 0 | 616.01 |
| ss_cold_rc_low | nominal | 0 | 688.6 |
| ff_hot_rc_high | nominal | 0 | 597.28 |

## bias_start_zero

| Corner | Condition | bias_startup_from_zero (us), at most 10 |
|---|---|---|
| tt | nominal | 0.18069 |
| ss_cold | nominal | 0.37756 |
| ff_hot | nominal | 0.18049 |
| ss_hot | nominal | 0.27047 |
| ff_hot_low_supply | nominal | 0.35104 |
| ff_cold | nominal | 0.097748 |
| tt_rc_high | nominal | 0.38983 |
| tt_rc_low | nominal | 0.34637 |
| ss_cold_rc_low | nominal | 0.68009 |
| ff_hot_rc_high | nominal | 0.5108 |

## Rows

| Row | Bench | Description |
|---|---|---|
| bias_startup | bias_start | Bias start-up from a 5 us supply ramp |
| bias_start_from_zero_current | bias_start | Bias start-up from pbias at vdd and nbias at 0 with the supply up |
| dc_gain | amp_ac | Open-loop DC gain into 5 pF and 20 kohm, extracted |
| phase_margin | amp_ac | Phase margin as a unity-gain buffer into the load, extracted |
| unity_gain_bandwidth | amp_ac | Unity-gain bandwidth into the load, extracted |
| second_stage_transconductance | amp_ac | Second-stage gm, whose lvt sink tracks the tails over corners |
| calibration_decision | amp_modes | Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way |
| trim_reference_stability | trim_ref | Phase margin of the trim reference loop |
| trim_range_down | trim_dac | Trim range below the reset code, input-referred |
| trim_range_up | trim_dac | Trim range above the reset code, input-referred |
| trim_step | trim_dac | Largest trim step of the 127, input-referred |
| function_typical | calibrate | Offset after trim, nominal typical run |
| supply_current | calibrate | Supply current including the load current |
| bias_startup_slow_ramp | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the supply reaching 1.62 V |
| bias_startup_slow_ramp_from_start | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the start of the ramp |
| bias_startup_from_zero | bias_start_zero | Bias start-up from every node at 0 V with the supply up |
