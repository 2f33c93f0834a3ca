# Runs at the specification's crossings

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. Outside CI the buffer also runs at the other crossings of the specification's process, supply, temperature and passive ranges. Each block's shortest bench runs there, and the calibration of the whole circuit runs once without mismatch, because it is the only bench that clocks the latch. The two start-up variants of bias_start (a 1 ms supply ramp, and every node at 0 V with the supply up) and amp_ac at trim codes 0 and 127 run at every corner. The rows and corners are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | f0a7abf + uncommitted changes |
| Command | `make crossings JOBS=4` |
| Netlists | the amplifier extracted from its layout, the other blocks from their schematics |
| signoff sim runs | 162 |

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
| ss_1v62_cold_rc_low | ss | 1.62 | -40 | low | no |
| ss_1v62_cold_rc_high | ss | 1.62 | -40 | high | no |
| ss_1v62_hot_rc_low | ss | 1.62 | 125 | low | no |
| ss_1v62_hot_rc_high | ss | 1.62 | 125 | high | no |
| ss_1v98_cold_rc_low | ss | 1.98 | -40 | low | no |
| ss_1v98_cold_rc_high | ss | 1.98 | -40 | high | no |
| ss_1v98_hot_rc_low | ss | 1.98 | 125 | low | no |
| ss_1v98_hot_rc_high | ss | 1.98 | 125 | high | no |
| tt_1v62_cold_rc_low | tt | 1.62 | -40 | low | no |
| tt_1v62_cold_rc_high | tt | 1.62 | -40 | high | no |
| tt_1v62_hot_rc_low | tt | 1.62 | 125 | low | no |
| tt_1v62_hot_rc_high | tt | 1.62 | 125 | high | no |
| tt_1v98_cold_rc_low | tt | 1.98 | -40 | low | no |
| tt_1v98_cold_rc_high | tt | 1.98 | -40 | high | no |
| tt_1v98_hot_rc_low | tt | 1.98 | 125 | low | no |
| tt_1v98_hot_rc_high | tt | 1.98 | 125 | high | no |
| ff_1v62_cold_rc_low | ff | 1.62 | -40 | low | no |
| ff_1v62_cold_rc_high | ff | 1.62 | -40 | high | no |
| ff_1v62_hot_rc_low | ff | 1.62 | 125 | low | no |
| ff_1v62_hot_rc_high | ff | 1.62 | 125 | high | no |
| ff_1v98_cold_rc_low | ff | 1.98 | -40 | low | no |
| ff_1v98_cold_rc_high | ff | 1.98 | -40 | high | no |
| ff_1v98_hot_rc_low | ff | 1.98 | 125 | low | no |
| ff_1v98_hot_rc_high | ff | 1.98 | 125 | high | no |
| sf_1v62_cold_rc_low | sf | 1.62 | -40 | low | no |
| sf_1v62_cold_rc_high | sf | 1.62 | -40 | high | no |
| sf_1v62_hot_rc_low | sf | 1.62 | 125 | low | no |
| sf_1v62_hot_rc_high | sf | 1.62 | 125 | high | no |
| sf_1v98_cold_rc_low | sf | 1.98 | -40 | low | no |
| sf_1v98_cold_rc_high | sf | 1.98 | -40 | high | no |
| sf_1v98_hot_rc_low | sf | 1.98 | 125 | low | no |
| sf_1v98_hot_rc_high | sf | 1.98 | 125 | high | no |
| fs_1v62_cold_rc_low | fs | 1.62 | -40 | low | no |
| fs_1v62_cold_rc_high | fs | 1.62 | -40 | high | no |
| fs_1v62_hot_rc_low | fs | 1.62 | 125 | low | no |
| fs_1v62_hot_rc_high | fs | 1.62 | 125 | high | no |
| fs_1v98_cold_rc_low | fs | 1.98 | -40 | low | no |
| fs_1v98_cold_rc_high | fs | 1.98 | -40 | high | no |
| fs_1v98_hot_rc_low | fs | 1.98 | 125 | low | no |
| fs_1v98_hot_rc_high | fs | 1.98 | 125 | high | no |

## Misses and failures

Every row is met in every run, and every run gave its values.

## bias_start

| Corner | Condition | bias_startup (us), at most 10 | bias_start_from_zero_current (us), at most 10 |
|---|---|---|---|
| ss_hot | nominal | 4.1572 | 0.97718 |
| ff_hot_low_supply | nominal | 4.0403 | 0.64283 |
| ff_cold | nominal | 3.5146 | 0.64328 |
| tt_rc_high | nominal | 3.5889 | 0.91939 |
| tt_rc_low | nominal | 3.9479 | 0.70559 |
| ss_cold_rc_low | nominal | 4.3237 | 0.80877 |
| ff_hot_rc_high | nominal | 3.4729 | 0.91288 |

## amp_ac

| Corner | Condition | dc_gain (dB), at least 60 | phase_margin (deg), at least 55 | unity_gain_bandwidth (MHz), at least 10, stretch | second_stage_transconductance (mS), at least 1.6 | amplifier_headroom (mV), at least 50 |
|---|---|---|---|---|---|---|
| tt | code=0 | 72.72 | 74.67 | 14.064 | 2.4711 | 117.94 |
| tt | code=127 | 72.834 | 74.96 | 14.392 | 2.4842 | 118.37 |
| ss_cold | code=0 | 71.812 | 84.592 | 11.96 | 2.549 | 69.583 |
| ss_cold | code=127 | 72.018 | 84.618 | 12.225 | 2.5673 | 69.792 |
| ff_hot | code=0 | 70.011 | 66.451 | 16.637 | 2.4744 | 190.85 |
| ff_hot | code=127 | 70.121 | 66.514 | 16.931 | 2.4833 | 192.12 |
| ss_hot | nominal | 71.325 | 79.513 | 11.29 | 2.1288 | 151.42 |
| ss_hot | code=0 | 71.144 | 79.481 | 10.966 | 2.1238 | 135.92 |
| ss_hot | code=127 | 71.143 | 79.852 | 11.164 | 2.1334 | 136.75 |
| ff_hot_low_supply | nominal | 69.365 | 66.108 | 16.616 | 2.4079 | 146.93 |
| ff_hot_low_supply | code=0 | 69.259 | 66.311 | 16.224 | 2.4047 | 158.76 |
| ff_hot_low_supply | code=127 | 69.163 | 66.425 | 16.523 | 2.4108 | 134.12 |
| ff_cold | nominal | 74.363 | 68.999 | 19.503 | 2.9216 | 123.11 |
| ff_cold | code=0 | 73.942 | 69.574 | 18.562 | 2.9143 | 108.71 |
| ff_cold | code=127 | 74.086 | 69.645 | 19.052 | 2.9285 | 108.79 |
| tt_rc_high | nominal | 72.519 | 79.556 | 12.064 | 2.2863 | 123.75 |
| tt_rc_high | code=0 | 72.175 | 79.638 | 11.549 | 2.2791 | 109.09 |
| tt_rc_high | code=127 | 72.305 | 80.04 | 11.815 | 2.2932 | 109.52 |
| tt_rc_low | nominal | 73.625 | 68.438 | 18.184 | 2.7439 | 145.99 |
| tt_rc_low | code=0 | 73.348 | 68.766 | 17.552 | 2.7377 | 130.61 |
| tt_rc_low | code=127 | 73.439 | 68.919 | 17.944 | 2.7498 | 131.04 |
| ss_cold_rc_low | nominal | 73.516 | 73.125 | 19.702 | 3.0407 | 98.973 |
| ss_cold_rc_low | code=0 | 73.064 | 73.878 | 18.655 | 3.0328 | 84.107 |
| ss_cold_rc_low | code=127 | 73.187 | 73.535 | 19.067 | 3.0482 | 84.285 |
| ff_hot_rc_high | nominal | 69.003 | 77.529 | 11.536 | 2.0722 | 175.34 |
| ff_hot_rc_high | code=0 | 68.758 | 77.607 | 11.203 | 2.0671 | 159.97 |
| ff_hot_rc_high | code=127 | 68.903 | 77.845 | 11.417 | 2.0773 | 161.19 |
| ss_1v62_cold_rc_low | nominal | 73.516 | 73.125 | 19.702 | 3.0407 | 98.973 |
| ss_1v62_cold_rc_high | nominal | 72.369 | 84.305 | 12.79 | 2.5583 | 83.669 |
| ss_1v62_hot_rc_low | nominal | 72.137 | 68.578 | 16.968 | 2.5568 | 155.25 |
| ss_1v62_hot_rc_high | nominal | 71.325 | 79.513 | 11.29 | 2.1288 | 151.42 |
| ss_1v98_cold_rc_low | nominal | 74.277 | 72.368 | 19.775 | 3.1482 | 118.58 |
| ss_1v98_cold_rc_high | nominal | 73.118 | 83.352 | 12.961 | 2.6475 | 102.1 |
| ss_1v98_hot_rc_low | nominal | 73.033 | 68.362 | 17.214 | 2.6243 | 165.83 |
| ss_1v98_hot_rc_high | nominal | 72.027 | 79.313 | 11.524 | 2.1856 | 172.25 |
| tt_1v62_cold_rc_low | nominal | 73.662 | 70.928 | 19.277 | 2.9459 | 101.98 |
| tt_1v62_cold_rc_high | nominal | 72.514 | 82.283 | 12.603 | 2.4798 | 87.225 |
| tt_1v62_hot_rc_low | nominal | 71.233 | 67.367 | 16.796 | 2.4864 | 152.32 |
| tt_1v62_hot_rc_high | nominal | 70.371 | 78.412 | 11.217 | 2.071 | 152.69 |
| tt_1v98_cold_rc_low | nominal | 74.386 | 70.775 | 19.673 | 3.0469 | 120.84 |
| tt_1v98_cold_rc_high | nominal | 73.219 | 82.113 | 12.965 | 2.5636 | 104.99 |
| tt_1v98_hot_rc_low | nominal | 72.104 | 67.338 | 17.121 | 2.5548 | 185.27 |
| tt_1v98_hot_rc_high | nominal | 71.052 | 78.452 | 11.524 | 2.1305 | 173.25 |
| ff_1v62_cold_rc_low | nominal | 73.664 | 68.833 | 18.979 | 2.8269 | 104.92 |
| ff_1v62_cold_rc_high | nominal | 72.524 | 80.474 | 12.507 | 2.3824 | 90.687 |
| ff_1v62_hot_rc_low | nominal | 69.365 | 66.108 | 16.616 | 2.4079 | 146.93 |
| ff_1v62_hot_rc_high | nominal | 68.362 | 77.291 | 11.161 | 2.0085 | 154.84 |
| ff_1v98_cold_rc_low | nominal | 74.363 | 68.999 | 19.503 | 2.9216 | 123.11 |
| ff_1v98_cold_rc_high | nominal | 73.199 | 80.705 | 12.942 | 2.462 | 107.89 |
| ff_1v98_hot_rc_low | nominal | 70.207 | 66.233 | 17.02 | 2.4789 | 204.17 |
| ff_1v98_hot_rc_high | nominal | 69.003 | 77.529 | 11.536 | 2.0722 | 175.34 |
| sf_1v62_cold_rc_low | nominal | 73.182 | 73.638 | 19.756 | 3.093 | 98.438 |
| sf_1v62_cold_rc_high | nominal | 72.078 | 84.549 | 12.883 | 2.6037 | 84.212 |
| sf_1v62_hot_rc_low | nominal | 72.215 | 69.264 | 17.108 | 2.5907 | 131.84 |
| sf_1v62_hot_rc_high | nominal | 71.452 | 80.168 | 11.404 | 2.1603 | 148.27 |
| sf_1v98_cold_rc_low | nominal | 74.009 | 73.49 | 20.187 | 3.2045 | 118.2 |
| sf_1v98_cold_rc_high | nominal | 72.879 | 84.388 | 13.261 | 2.6965 | 102.79 |
| sf_1v98_hot_rc_low | nominal | 73.174 | 69.365 | 17.465 | 2.6614 | 201.33 |
| sf_1v98_hot_rc_high | nominal | 72.198 | 80.305 | 11.723 | 2.2217 | 169.18 |
| fs_1v62_cold_rc_low | nominal | 73.687 | 67.043 | 18.485 | 2.7241 | 105.11 |
| fs_1v62_cold_rc_high | nominal | 72.531 | 78.844 | 12.199 | 2.2961 | 89.902 |
| fs_1v62_hot_rc_low | nominal | 67.348 | 64.927 | 16.377 | 2.3562 | 116.58 |
| fs_1v62_hot_rc_high | nominal | 66.096 | 76.182 | 11.02 | 1.9636 | 159.13 |
| fs_1v98_cold_rc_low | nominal | 74.375 | 67.013 | 18.927 | 2.8132 | 123.3 |
| fs_1v98_cold_rc_high | nominal | 73.185 | 78.87 | 12.537 | 2.3699 | 107.01 |
| fs_1v98_hot_rc_low | nominal | 68.189 | 64.885 | 16.696 | 2.4221 | 158.57 |
| fs_1v98_hot_rc_high | nominal | 66.678 | 76.223 | 11.3 | 2.0209 | 179.79 |

## amp_modes

| Corner | Condition | calibration_decision (mV), at least 40 |
|---|---|---|
| ss_hot | temp=-40 | 93.634 |
| ss_hot | temp=125 | 76.986 |
| ff_hot_low_supply | temp=-40 | 114.93 |
| ff_hot_low_supply | temp=125 | 79.992 |
| ff_cold | temp=-40 | 125.06 |
| ff_cold | temp=125 | 86.305 |
| tt_rc_high | temp=-40 | 97.232 |
| tt_rc_high | temp=125 | 74.557 |
| tt_rc_low | temp=-40 | 122.51 |
| tt_rc_low | temp=125 | 94.103 |
| ss_cold_rc_low | temp=-40 | 112.56 |
| ss_cold_rc_low | temp=125 | 94.61 |
| ff_hot_rc_high | temp=-40 | 97.808 |
| ff_hot_rc_high | temp=125 | 67.676 |
| ss_1v62_cold_rc_low | temp=-40 | 112.56 |
| ss_1v62_cold_rc_high | temp=-40 | 93.634 |
| ss_1v62_hot_rc_low | temp=125 | 94.61 |
| ss_1v62_hot_rc_high | temp=125 | 76.986 |
| ss_1v98_cold_rc_low | temp=-40 | 106.18 |
| ss_1v98_cold_rc_high | temp=-40 | 96.555 |
| ss_1v98_hot_rc_low | temp=125 | 105.11 |
| ss_1v98_hot_rc_high | temp=125 | 80.646 |
| tt_1v62_cold_rc_low | temp=-40 | 116.27 |
| tt_1v62_cold_rc_high | temp=-40 | 92.564 |
| tt_1v62_hot_rc_low | temp=125 | 89.958 |
| tt_1v62_hot_rc_high | temp=125 | 71.819 |
| tt_1v98_cold_rc_low | temp=-40 | 124.72 |
| tt_1v98_cold_rc_high | temp=-40 | 99.548 |
| tt_1v98_hot_rc_low | temp=125 | 97.616 |
| tt_1v98_hot_rc_high | temp=125 | 76.208 |
| ff_1v62_cold_rc_low | temp=-40 | 114.93 |
| ff_1v62_cold_rc_high | temp=-40 | 91.691 |
| ff_1v62_hot_rc_low | temp=125 | 79.992 |
| ff_1v62_hot_rc_high | temp=125 | 63.255 |
| ff_1v98_cold_rc_low | temp=-40 | 125.06 |
| ff_1v98_cold_rc_high | temp=-40 | 97.808 |
| ff_1v98_hot_rc_low | temp=125 | 86.305 |
| ff_1v98_hot_rc_high | temp=125 | 67.676 |
| sf_1v62_cold_rc_low | temp=-40 | 96.329 |
| sf_1v62_cold_rc_high | temp=-40 | 91.669 |
| sf_1v62_hot_rc_low | temp=125 | 94.931 |
| sf_1v62_hot_rc_high | temp=125 | 77.067 |
| sf_1v98_cold_rc_low | temp=-40 | 87.971 |
| sf_1v98_cold_rc_high | temp=-40 | 90.738 |
| sf_1v98_hot_rc_low | temp=125 | 101.16 |
| sf_1v98_hot_rc_high | temp=125 | 81.337 |
| fs_1v62_cold_rc_low | temp=-40 | 110.09 |
| fs_1v62_cold_rc_high | temp=-40 | 88.395 |
| fs_1v62_hot_rc_low | temp=125 | 70.245 |
| fs_1v62_hot_rc_high | temp=125 | 55.01 |
| fs_1v98_cold_rc_low | temp=-40 | 120.72 |
| fs_1v98_cold_rc_high | temp=-40 | 94.609 |
| fs_1v98_hot_rc_low | temp=125 | 75.085 |
| fs_1v98_hot_rc_high | temp=125 | 58.946 |

## trim_ref

| Corner | Condition | trim_reference_stability (deg), at least 55 |
|---|---|---|
| ss_hot | nominal | 73.944 |
| ff_hot_low_supply | nominal | 71.128 |
| ff_cold | nominal | 69.153 |
| tt_rc_high | nominal | 72.7 |
| tt_rc_low | nominal | 70.723 |
| ss_cold_rc_low | nominal | 65.872 |
| ff_hot_rc_high | nominal | 72.163 |

## trim_dac

| Corner | Condition | trim_range_down (mV), at least 20 | trim_range_up (mV), at least 20 | trim_step (mV), at most 0.5 |
|---|---|---|---|---|
| ss_hot | nominal | 25.567 | 25.034 | 0.406 |
| ff_hot_low_supply | nominal | 26.233 | 25.678 | 0.416 |
| ff_cold | nominal | 25.671 | 25.097 | 0.414 |
| tt_rc_high | nominal | 25.501 | 24.951 | 0.408 |
| tt_rc_low | nominal | 26.448 | 25.879 | 0.422 |
| ss_cold_rc_low | nominal | 26.99 | 26.367 | 0.436 |
| ff_hot_rc_high | nominal | 25.101 | 24.575 | 0.399 |

## calibrate

| Corner | Condition | function_typical (mV), at least -1.5, at most 1.5 | supply_current (uA), at most 600 |
|---|---|---|---|
| ss_hot | nominal | -0.0171 | 391.34 |
| ff_hot_low_supply | nominal | 0.0385 | 536.68 |
| ff_cold | nominal | -0.0718 | 426.21 |
| tt_rc_high | nominal | -0.1964 | 349.34 |
| tt_rc_low | nominal | -0.1992 | 470.35 |
| ss_cold_rc_low | nominal | -0.1008 | 402.11 |
| ff_hot_rc_high | nominal | 0.049 | 418.86 |

## bias_start_slow

| Corner | Condition | bias_startup_slow_ramp (us), at most 10 | bias_startup_slow_ramp_from_start (us), no limit, stretch |
|---|---|---|---|
| tt | nominal | 0 | 620.9 |
| ss_cold | nominal | 0 | 696.22 |
| ff_hot | nominal | 0 | 562.28 |
| ss_hot | nominal | 0 | 565.15 |
| ff_hot_low_supply | nominal | 0 | 558.28 |
| ff_cold | nominal | 0 | 680.99 |
| tt_rc_high | nominal | 0 | 625.42 |
| tt_rc_low | nominal | 0 | 615.83 |
| ss_cold_rc_low | nominal | 0 | 688.7 |
| ff_hot_rc_high | nominal | 0 | 597.28 |

## bias_start_zero

| Corner | Condition | bias_startup_from_zero (us), at most 10 |
|---|---|---|
| tt | nominal | 0.79875 |
| ss_cold | nominal | 0.98819 |
| ff_hot | nominal | 0.65723 |
| ss_hot | nominal | 0.9411 |
| ff_hot_low_supply | nominal | 0.63309 |
| ff_cold | nominal | 0.64203 |
| tt_rc_high | nominal | 0.91864 |
| tt_rc_low | nominal | 0.67487 |
| ss_cold_rc_low | nominal | 0.78121 |
| ff_hot_rc_high | nominal | 0.89346 |

## Rows

| Row | Bench | Description |
|---|---|---|
| bias_startup | bias_start | Bias start-up from a 5 us supply ramp |
| bias_start_from_zero_current | bias_start | Bias start-up from pbias at vdd and nbias at 0 with the supply up |
| dc_gain | amp_ac | Open-loop DC gain into 5 pF and 20 kohm, extracted |
| phase_margin | amp_ac | Phase margin as a unity-gain buffer into the load, extracted |
| unity_gain_bandwidth | amp_ac | Unity-gain bandwidth into the load, extracted |
| second_stage_transconductance | amp_ac | Second-stage gm, whose lvt sink tracks the tails over corners |
| amplifier_headroom | amp_ac | Smallest vds less vdsat of the amplifier's devices that are not diode-connected |
| calibration_decision | amp_modes | Smaller output excursion at the strobe for a remaining offset of 0.1 LSB either way |
| trim_reference_stability | trim_ref | Phase margin of the trim reference loop |
| trim_range_down | trim_dac | Trim range below the reset code, input-referred |
| trim_range_up | trim_dac | Trim range above the reset code, input-referred |
| trim_step | trim_dac | Largest trim step of the 127, input-referred |
| function_typical | calibrate | Offset after trim, nominal typical run |
| supply_current | calibrate | Supply current including the load current |
| bias_startup_slow_ramp | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the supply reaching 1.62 V |
| bias_startup_slow_ramp_from_start | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the start of the ramp |
| bias_startup_from_zero | bias_start_zero | Bias start-up from pbias at vdd, nbias and every other node at 0 V, with the supply up |
