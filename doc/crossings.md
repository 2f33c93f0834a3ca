# Runs at the specification's crossings

The locked corners (tt, ss_cold and ff_hot) pair slow transistors with the low supply and cold, and fast transistors with the high supply and hot. Outside CI the buffer also runs at the other crossings of the specification's process, supply, temperature and passive ranges. Each block's shortest bench runs there. The whole circuit runs its calibration, a re-calibration (recal) and an abort (recal_abort) once without mismatch, because only those benches clock the latch, and the drift bench recal_drift runs there too. The two start-up variants of bias_start (a 1 ms supply ramp, and every node at 0 V with the supply up) and amp_ac at trim codes 0 and 127 run at every corner. The rows and corners are those of crossings/crossings.toml.

| Run | |
|---|---|
| Commit | ad31915 |
| Command | `make crossings JOBS=8` |
| Netlists | configured netlists; drawn blocks extracted (the Netlist column names those of each line) |
| signoff sim runs | 230 |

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

- cal_edge at ss_1v98_cold_rc_low temp=-40.0, row cal_edge_charge: -20.547 mV against at least -10, at most 10, missed.
- cal_edge at sf_1v62_cold_rc_low temp=-40.0, row cal_edge_charge: -17.054 mV against at least -10, at most 10, missed.
- cal_edge at sf_1v98_cold_rc_low temp=-40.0, row cal_edge_charge: -36.124 mV against at least -10, at most 10, missed.

## bias_start

| Corner | Condition | bias_startup (us), at most 10 | bias_start_from_zero_current (us), at most 10 | Netlist |
|---|---|---|---|---|
| ss_hot | nominal | 4.1854 | 0.99239 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 4.0998 | 0.65979 | drawn blocks extracted |
| ff_cold | nominal | 3.5566 | 0.65832 | drawn blocks extracted |
| tt_rc_high | nominal | 3.6358 | 0.94747 | drawn blocks extracted |
| tt_rc_low | nominal | 3.9861 | 0.71642 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 4.3643 | 0.81486 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 3.4848 | 0.92483 | drawn blocks extracted |

## amp_ac

| Corner | Condition | dc_gain (dB), at least 60 | phase_margin (deg), at least 55 | unity_gain_bandwidth (MHz), at least 10, stretch | second_stage_transconductance (mS), at least 1.6 | amplifier_headroom (mV), at least 50 | Netlist |
|---|---|---|---|---|---|---|---|
| tt | code=0 | 72.811 | 73.511 | 14.547 | 2.4714 | 118.75 | drawn blocks extracted |
| tt | code=127 | 72.917 | 73.788 | 14.87 | 2.4837 | 119.24 | drawn blocks extracted |
| ss_cold | code=0 | 72.005 | 83.935 | 12.551 | 2.5631 | 70.59 | drawn blocks extracted |
| ss_cold | code=127 | 72.191 | 83.826 | 12.795 | 2.5801 | 70.867 | drawn blocks extracted |
| ff_hot | code=0 | 70.091 | 64.949 | 17.084 | 2.4662 | 191.4 | drawn blocks extracted |
| ff_hot | code=127 | 70.195 | 64.998 | 17.367 | 2.4747 | 192.72 | drawn blocks extracted |
| ss_hot | nominal | 71.402 | 78.702 | 11.685 | 2.1365 | 151.62 | drawn blocks extracted |
| ss_hot | code=0 | 71.245 | 78.69 | 11.367 | 2.1319 | 137.04 | drawn blocks extracted |
| ss_hot | code=127 | 71.242 | 79.011 | 11.578 | 2.1408 | 137.96 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 69.431 | 64.64 | 17.032 | 2.3996 | 147.6 | drawn blocks extracted |
| ff_hot_low_supply | code=0 | 69.337 | 64.826 | 16.672 | 2.3965 | 158.82 | drawn blocks extracted |
| ff_hot_low_supply | code=127 | 69.249 | 64.931 | 16.96 | 2.4024 | 135.5 | drawn blocks extracted |
| ff_cold | nominal | 74.384 | 67.514 | 19.939 | 2.9074 | 122.91 | drawn blocks extracted |
| ff_cold | code=0 | 74 | 68.053 | 19.081 | 2.9005 | 109.21 | drawn blocks extracted |
| ff_cold | code=127 | 74.138 | 68.109 | 19.555 | 2.914 | 109.34 | drawn blocks extracted |
| tt_rc_high | nominal | 72.578 | 78.648 | 12.383 | 2.2862 | 123.74 | drawn blocks extracted |
| tt_rc_high | code=0 | 72.269 | 78.71 | 11.92 | 2.2795 | 109.88 | drawn blocks extracted |
| tt_rc_high | code=127 | 72.392 | 79.104 | 12.176 | 2.2926 | 110.37 | drawn blocks extracted |
| tt_rc_low | nominal | 73.681 | 67.038 | 18.765 | 2.7437 | 145.97 | drawn blocks extracted |
| tt_rc_low | code=0 | 73.433 | 67.344 | 18.169 | 2.7379 | 131.44 | drawn blocks extracted |
| tt_rc_low | code=127 | 73.52 | 67.472 | 18.574 | 2.7493 | 131.93 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 73.623 | 71.732 | 20.57 | 3.056 | 99.156 | drawn blocks extracted |
| ss_cold_rc_low | code=0 | 73.231 | 72.515 | 19.628 | 3.0487 | 85.195 | drawn blocks extracted |
| ss_cold_rc_low | code=127 | 73.34 | 72.109 | 19.961 | 3.0631 | 85.449 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 69.064 | 76.459 | 11.773 | 2.0649 | 175.12 | drawn blocks extracted |
| ff_hot_rc_high | code=0 | 68.841 | 76.535 | 11.467 | 2.06 | 160.53 | drawn blocks extracted |
| ff_hot_rc_high | code=127 | 68.978 | 76.754 | 11.674 | 2.0697 | 161.81 | drawn blocks extracted |
| ss_1v62_cold_rc_low | nominal | 73.623 | 71.732 | 20.57 | 3.056 | 99.156 | drawn blocks extracted |
| ss_1v62_cold_rc_high | nominal | 72.49 | 83.54 | 13.322 | 2.5718 | 83.813 | drawn blocks extracted |
| ss_1v62_hot_rc_low | nominal | 72.203 | 67.293 | 17.579 | 2.5655 | 154.62 | drawn blocks extracted |
| ss_1v62_hot_rc_high | nominal | 71.402 | 78.702 | 11.685 | 2.1365 | 151.62 | drawn blocks extracted |
| ss_1v98_cold_rc_low | nominal | 74.382 | 70.997 | 20.592 | 3.1637 | 118.77 | drawn blocks extracted |
| ss_1v98_cold_rc_high | nominal | 73.234 | 82.538 | 13.453 | 2.6612 | 102.25 | drawn blocks extracted |
| ss_1v98_hot_rc_low | nominal | 73.104 | 67.001 | 17.806 | 2.6331 | 165.52 | drawn blocks extracted |
| ss_1v98_hot_rc_high | nominal | 72.107 | 78.421 | 11.903 | 2.1933 | 172.46 | drawn blocks extracted |
| tt_1v62_cold_rc_low | nominal | 73.724 | 69.615 | 19.918 | 2.9457 | 101.97 | drawn blocks extracted |
| tt_1v62_cold_rc_high | nominal | 72.579 | 81.47 | 13.001 | 2.4797 | 87.212 | drawn blocks extracted |
| tt_1v62_hot_rc_low | nominal | 71.292 | 65.982 | 17.306 | 2.4863 | 152.35 | drawn blocks extracted |
| tt_1v62_hot_rc_high | nominal | 70.433 | 77.472 | 11.53 | 2.0708 | 152.68 | drawn blocks extracted |
| tt_1v98_cold_rc_low | nominal | 74.448 | 69.339 | 20.299 | 3.0468 | 120.83 | drawn blocks extracted |
| tt_1v98_cold_rc_high | nominal | 73.283 | 81.169 | 13.328 | 2.5635 | 104.97 | drawn blocks extracted |
| tt_1v98_hot_rc_low | nominal | 72.164 | 65.909 | 17.623 | 2.5546 | 185.27 | drawn blocks extracted |
| tt_1v98_hot_rc_high | nominal | 71.114 | 77.465 | 11.831 | 2.1304 | 173.23 | drawn blocks extracted |
| ff_1v62_cold_rc_low | nominal | 73.683 | 67.478 | 19.463 | 2.8128 | 104.72 | drawn blocks extracted |
| ff_1v62_cold_rc_high | nominal | 72.536 | 79.586 | 12.766 | 2.3702 | 90.533 | drawn blocks extracted |
| ff_1v62_hot_rc_low | nominal | 69.431 | 64.64 | 17.032 | 2.3996 | 147.6 | drawn blocks extracted |
| ff_1v62_hot_rc_high | nominal | 68.424 | 76.251 | 11.392 | 2.0012 | 154.63 | drawn blocks extracted |
| ff_1v98_cold_rc_low | nominal | 74.384 | 67.514 | 19.939 | 2.9074 | 122.91 | drawn blocks extracted |
| ff_1v98_cold_rc_high | nominal | 73.213 | 79.649 | 13.179 | 2.4497 | 107.73 | drawn blocks extracted |
| ff_1v98_hot_rc_low | nominal | 70.269 | 64.744 | 17.436 | 2.4705 | 204.47 | drawn blocks extracted |
| ff_1v98_hot_rc_high | nominal | 69.064 | 76.459 | 11.773 | 2.0649 | 175.12 | drawn blocks extracted |
| sf_1v62_cold_rc_low | nominal | 73.188 | 72.434 | 20.348 | 3.0679 | 98.192 | drawn blocks extracted |
| sf_1v62_cold_rc_high | nominal | 72.069 | 83.882 | 13.171 | 2.5816 | 84.02 | drawn blocks extracted |
| sf_1v62_hot_rc_low | nominal | 72.24 | 67.806 | 17.503 | 2.576 | 134.7 | drawn blocks extracted |
| sf_1v62_hot_rc_high | nominal | 71.461 | 79.127 | 11.617 | 2.1473 | 147.99 | drawn blocks extracted |
| sf_1v98_cold_rc_low | nominal | 74.012 | 71.944 | 20.614 | 3.179 | 117.94 | drawn blocks extracted |
| sf_1v98_cold_rc_high | nominal | 72.872 | 83.284 | 13.443 | 2.674 | 102.58 | drawn blocks extracted |
| sf_1v98_hot_rc_low | nominal | 73.187 | 67.861 | 17.865 | 2.6466 | 200.93 | drawn blocks extracted |
| sf_1v98_hot_rc_high | nominal | 72.202 | 79.222 | 11.932 | 2.2085 | 168.88 | drawn blocks extracted |
| fs_1v62_cold_rc_low | nominal | 73.819 | 65.739 | 19.288 | 2.7471 | 105.35 | drawn blocks extracted |
| fs_1v62_cold_rc_high | nominal | 72.679 | 78.096 | 12.699 | 2.3159 | 90.082 | drawn blocks extracted |
| fs_1v62_hot_rc_low | nominal | 67.533 | 63.611 | 16.994 | 2.37 | 115.67 | drawn blocks extracted |
| fs_1v62_hot_rc_high | nominal | 66.306 | 75.348 | 11.406 | 1.9755 | 159.39 | drawn blocks extracted |
| fs_1v98_cold_rc_low | nominal | 74.506 | 65.682 | 19.709 | 2.8365 | 123.54 | drawn blocks extracted |
| fs_1v98_cold_rc_high | nominal | 73.331 | 78.043 | 13.063 | 2.3899 | 107.2 | drawn blocks extracted |
| fs_1v98_hot_rc_low | nominal | 68.385 | 63.52 | 17.301 | 2.436 | 158.14 | drawn blocks extracted |
| fs_1v98_hot_rc_high | nominal | 66.896 | 75.316 | 11.7 | 2.033 | 180.07 | drawn blocks extracted |

## amp_modes

| Corner | Condition | calibration_decision (mV), at least 40 | Netlist |
|---|---|---|---|
| ss_hot | temp=-40 | 70.879 | drawn blocks extracted |
| ss_hot | temp=125 | 57.987 | drawn blocks extracted |
| ff_hot_low_supply | temp=-40 | 89.589 | drawn blocks extracted |
| ff_hot_low_supply | temp=125 | 66.333 | drawn blocks extracted |
| ff_cold | temp=-40 | 99.168 | drawn blocks extracted |
| ff_cold | temp=125 | 74.557 | drawn blocks extracted |
| tt_rc_high | temp=-40 | 77.999 | drawn blocks extracted |
| tt_rc_high | temp=125 | 60.776 | drawn blocks extracted |
| tt_rc_low | temp=-40 | 96.567 | drawn blocks extracted |
| tt_rc_low | temp=125 | 77.719 | drawn blocks extracted |
| ss_cold_rc_low | temp=-40 | 88.774 | drawn blocks extracted |
| ss_cold_rc_low | temp=125 | 73.539 | drawn blocks extracted |
| ff_hot_rc_high | temp=-40 | 77.949 | drawn blocks extracted |
| ff_hot_rc_high | temp=125 | 59.369 | drawn blocks extracted |
| ss_1v62_cold_rc_low | temp=-40 | 88.774 | drawn blocks extracted |
| ss_1v62_cold_rc_high | temp=-40 | 70.879 | drawn blocks extracted |
| ss_1v62_hot_rc_low | temp=125 | 73.539 | drawn blocks extracted |
| ss_1v62_hot_rc_high | temp=125 | 57.987 | drawn blocks extracted |
| ss_1v98_cold_rc_low | temp=-40 | 84.666 | drawn blocks extracted |
| ss_1v98_cold_rc_high | temp=-40 | 81.195 | drawn blocks extracted |
| ss_1v98_hot_rc_low | temp=125 | 81.786 | drawn blocks extracted |
| ss_1v98_hot_rc_high | temp=125 | 65.678 | drawn blocks extracted |
| tt_1v62_cold_rc_low | temp=-40 | 90.52 | drawn blocks extracted |
| tt_1v62_cold_rc_high | temp=-40 | 70.573 | drawn blocks extracted |
| tt_1v62_hot_rc_low | temp=125 | 71.522 | drawn blocks extracted |
| tt_1v62_hot_rc_high | temp=125 | 57.045 | drawn blocks extracted |
| tt_1v98_cold_rc_low | temp=-40 | 99.545 | drawn blocks extracted |
| tt_1v98_cold_rc_high | temp=-40 | 79.996 | drawn blocks extracted |
| tt_1v98_hot_rc_low | temp=125 | 80.35 | drawn blocks extracted |
| tt_1v98_hot_rc_high | temp=125 | 63.522 | drawn blocks extracted |
| ff_1v62_cold_rc_low | temp=-40 | 89.589 | drawn blocks extracted |
| ff_1v62_cold_rc_high | temp=-40 | 70.477 | drawn blocks extracted |
| ff_1v62_hot_rc_low | temp=125 | 66.333 | drawn blocks extracted |
| ff_1v62_hot_rc_high | temp=125 | 53.799 | drawn blocks extracted |
| ff_1v98_cold_rc_low | temp=-40 | 99.168 | drawn blocks extracted |
| ff_1v98_cold_rc_high | temp=-40 | 77.949 | drawn blocks extracted |
| ff_1v98_hot_rc_low | temp=125 | 74.557 | drawn blocks extracted |
| ff_1v98_hot_rc_high | temp=125 | 59.369 | drawn blocks extracted |
| sf_1v62_cold_rc_low | temp=-40 | 76.708 | drawn blocks extracted |
| sf_1v62_cold_rc_high | temp=-40 | 74.731 | drawn blocks extracted |
| sf_1v62_hot_rc_low | temp=125 | 74.314 | drawn blocks extracted |
| sf_1v62_hot_rc_high | temp=125 | 60.087 | drawn blocks extracted |
| sf_1v98_cold_rc_low | temp=-40 | 68.071 | drawn blocks extracted |
| sf_1v98_cold_rc_high | temp=-40 | 75.466 | drawn blocks extracted |
| sf_1v98_hot_rc_low | temp=125 | 78.257 | drawn blocks extracted |
| sf_1v98_hot_rc_high | temp=125 | 67.819 | drawn blocks extracted |
| fs_1v62_cold_rc_low | temp=-40 | 86.93 | drawn blocks extracted |
| fs_1v62_cold_rc_high | temp=-40 | 69.382 | drawn blocks extracted |
| fs_1v62_hot_rc_low | temp=125 | 59.475 | drawn blocks extracted |
| fs_1v62_hot_rc_high | temp=125 | 48.376 | drawn blocks extracted |
| fs_1v98_cold_rc_low | temp=-40 | 98.427 | drawn blocks extracted |
| fs_1v98_cold_rc_high | temp=-40 | 76.261 | drawn blocks extracted |
| fs_1v98_hot_rc_low | temp=125 | 67.488 | drawn blocks extracted |
| fs_1v98_hot_rc_high | temp=125 | 53.009 | drawn blocks extracted |

## cal_edge

| Corner | Condition | cal_edge_charge (mV), at least -10, at most 10 | Netlist |
|---|---|---|---|
| ss_hot | temp=-40 | -4.6851 | drawn blocks extracted |
| ss_hot | temp=125 | -5.3276 | drawn blocks extracted |
| ff_hot_low_supply | temp=-40 | -3.9559 | drawn blocks extracted |
| ff_hot_low_supply | temp=125 | -2.2865 | drawn blocks extracted |
| ff_cold | temp=-40 | -2.613 | drawn blocks extracted |
| ff_cold | temp=125 | -1.3616 | drawn blocks extracted |
| tt_rc_high | temp=-40 | -2.8092 | drawn blocks extracted |
| tt_rc_high | temp=125 | -2.9875 | drawn blocks extracted |
| tt_rc_low | temp=-40 | -3.6936 | drawn blocks extracted |
| tt_rc_low | temp=125 | -2.6064 | drawn blocks extracted |
| ss_cold_rc_low | temp=-40 | -5.2801 | drawn blocks extracted |
| ss_cold_rc_low | temp=125 | -5.0371 | drawn blocks extracted |
| ff_hot_rc_high | temp=-40 | -1.971 | drawn blocks extracted |
| ff_hot_rc_high | temp=125 | -1.0195 | drawn blocks extracted |
| ss_1v62_cold_rc_low | temp=-40 | -5.2801 | drawn blocks extracted |
| ss_1v62_cold_rc_high | temp=-40 | -4.6851 | drawn blocks extracted |
| ss_1v62_hot_rc_low | temp=125 | -5.0371 | drawn blocks extracted |
| ss_1v62_hot_rc_high | temp=125 | -5.3276 | drawn blocks extracted |
| ss_1v98_cold_rc_low | temp=-40 | **-20.547, missed** | drawn blocks extracted |
| ss_1v98_cold_rc_high | temp=-40 | 1.8727 | drawn blocks extracted |
| ss_1v98_hot_rc_low | temp=125 | -5.2565 | drawn blocks extracted |
| ss_1v98_hot_rc_high | temp=125 | -3.1556 | drawn blocks extracted |
| tt_1v62_cold_rc_low | temp=-40 | -4.4775 | drawn blocks extracted |
| tt_1v62_cold_rc_high | temp=-40 | -4.3956 | drawn blocks extracted |
| tt_1v62_hot_rc_low | temp=125 | -3.6617 | drawn blocks extracted |
| tt_1v62_hot_rc_high | temp=125 | -3.5374 | drawn blocks extracted |
| tt_1v98_cold_rc_low | temp=-40 | -2.1528 | drawn blocks extracted |
| tt_1v98_cold_rc_high | temp=-40 | -1.7695 | drawn blocks extracted |
| tt_1v98_hot_rc_low | temp=125 | -2.7834 | drawn blocks extracted |
| tt_1v98_hot_rc_high | temp=125 | -2.3641 | drawn blocks extracted |
| ff_1v62_cold_rc_low | temp=-40 | -3.9559 | drawn blocks extracted |
| ff_1v62_cold_rc_high | temp=-40 | -3.2055 | drawn blocks extracted |
| ff_1v62_hot_rc_low | temp=125 | -2.2865 | drawn blocks extracted |
| ff_1v62_hot_rc_high | temp=125 | -1.6844 | drawn blocks extracted |
| ff_1v98_cold_rc_low | temp=-40 | -2.613 | drawn blocks extracted |
| ff_1v98_cold_rc_high | temp=-40 | -1.971 | drawn blocks extracted |
| ff_1v98_hot_rc_low | temp=125 | -1.3616 | drawn blocks extracted |
| ff_1v98_hot_rc_high | temp=125 | -1.0195 | drawn blocks extracted |
| sf_1v62_cold_rc_low | temp=-40 | **-17.054, missed** | drawn blocks extracted |
| sf_1v62_cold_rc_high | temp=-40 | -1.2632 | drawn blocks extracted |
| sf_1v62_hot_rc_low | temp=125 | -4.818 | drawn blocks extracted |
| sf_1v62_hot_rc_high | temp=125 | -3.8837 | drawn blocks extracted |
| sf_1v98_cold_rc_low | temp=-40 | **-36.124, missed** | drawn blocks extracted |
| sf_1v98_cold_rc_high | temp=-40 | -6.4641 | drawn blocks extracted |
| sf_1v98_hot_rc_low | temp=125 | -9.5093 | drawn blocks extracted |
| sf_1v98_hot_rc_high | temp=125 | -1.8268 | drawn blocks extracted |
| fs_1v62_cold_rc_low | temp=-40 | -5.5475 | drawn blocks extracted |
| fs_1v62_cold_rc_high | temp=-40 | -3.1736 | drawn blocks extracted |
| fs_1v62_hot_rc_low | temp=125 | -3.0557 | drawn blocks extracted |
| fs_1v62_hot_rc_high | temp=125 | -1.5194 | drawn blocks extracted |
| fs_1v98_cold_rc_low | temp=-40 | -2.2241 | drawn blocks extracted |
| fs_1v98_cold_rc_high | temp=-40 | -2.4416 | drawn blocks extracted |
| fs_1v98_hot_rc_low | temp=125 | -1.1289 | drawn blocks extracted |
| fs_1v98_hot_rc_high | temp=125 | -1.1884 | drawn blocks extracted |

## trim_ref

| Corner | Condition | trim_reference_stability (deg), at least 55 | Netlist |
|---|---|---|---|
| ss_hot | nominal | 73.38 | configured netlists |
| ff_hot_low_supply | nominal | 70.567 | configured netlists |
| ff_cold | nominal | 68.475 | configured netlists |
| tt_rc_high | nominal | 72.098 | configured netlists |
| tt_rc_low | nominal | 70.076 | configured netlists |
| ss_cold_rc_low | nominal | 64.646 | configured netlists |
| ff_hot_rc_high | nominal | 71.594 | configured netlists |

## trim_dac

| Corner | Condition | trim_range_down (mV), at least 20 | trim_range_up (mV), at least 20 | trim_step (mV), at most 0.5 | Netlist |
|---|---|---|---|---|---|
| ss_hot | nominal | 23.942 | 23.451 | 0.38 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 24.808 | 24.291 | 0.393 | drawn blocks extracted |
| ff_cold | nominal | 24.308 | 23.773 | 0.39 | drawn blocks extracted |
| tt_rc_high | nominal | 23.985 | 23.477 | 0.383 | drawn blocks extracted |
| tt_rc_low | nominal | 24.879 | 24.353 | 0.396 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 25.174 | 24.606 | 0.405 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 23.744 | 23.255 | 0.377 | drawn blocks extracted |

## calibrate

| Corner | Condition | function_typical (mV), at least -1.5, at most 1.5 | supply_current (uA), at most 600 | Netlist |
|---|---|---|---|---|
| ss_hot | nominal | -0.0572 | 393.38 | drawn blocks extracted |
| ff_hot_low_supply | nominal | -0.0163 | 533.38 | drawn blocks extracted |
| ff_cold | nominal | -0.0854 | 422.51 | drawn blocks extracted |
| tt_rc_high | nominal | 0.1592 | 349.08 | drawn blocks extracted |
| tt_rc_low | nominal | 0.1703 | 470 | drawn blocks extracted |
| ss_cold_rc_low | nominal | -0.1173 | 404.94 | drawn blocks extracted |
| ff_hot_rc_high | nominal | -0.0037 | 416.27 | drawn blocks extracted |

## recal

| Corner | Condition | recal_offset (mV), at least -1.5, at most 1.5 | recal_settling (us), at most 1 | Netlist |
|---|---|---|---|---|
| ss_hot | nominal | -0.0572 | 0.075219 | drawn blocks extracted |
| ff_hot_low_supply | nominal | -0.0163 | 0.054812 | drawn blocks extracted |
| ff_cold | nominal | -0.0854 | 0.046409 | drawn blocks extracted |
| tt_rc_high | nominal | 0.1592 | 0.084855 | drawn blocks extracted |
| tt_rc_low | nominal | 0.1702 | 0.058959 | drawn blocks extracted |
| ss_cold_rc_low | nominal | -0.1173 | 0.03938 | drawn blocks extracted |
| ff_hot_rc_high | nominal | -0.0037 | 0.076018 | drawn blocks extracted |

## recal_abort

| Corner | Condition | abort_recovery (us), at most 1 | Netlist |
|---|---|---|---|
| ss_hot | nominal | 0.13947 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 0.14658 | drawn blocks extracted |
| ff_cold | nominal | 0.041631 | drawn blocks extracted |
| tt_rc_high | nominal | 0.08038 | drawn blocks extracted |
| tt_rc_low | nominal | 0.056853 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 0.047716 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 0.1892 | drawn blocks extracted |

## recal_drift

| Corner | Condition | offset_drift (mV/C), no limit, stretch | Netlist |
|---|---|---|---|
| ss_hot | nominal | 0.0020275 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 0.0056163 | drawn blocks extracted |
| ff_cold | nominal | 0.005501 | drawn blocks extracted |
| tt_rc_high | nominal | 0.0028867 | drawn blocks extracted |
| tt_rc_low | nominal | 0.0032235 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 0.0023296 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 0.0052112 | drawn blocks extracted |

## bias_start_slow

| Corner | Condition | bias_startup_slow_ramp (us), at most 10 | bias_startup_slow_ramp_from_start (us), no limit, stretch | Netlist |
|---|---|---|---|---|
| tt | nominal | 0 | 620.73 | drawn blocks extracted |
| ss_cold | nominal | 0 | 695.21 | drawn blocks extracted |
| ff_hot | nominal | 0 | 562.32 | drawn blocks extracted |
| ss_hot | nominal | 0 | 565.28 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 0 | 558.32 | drawn blocks extracted |
| ff_cold | nominal | 0 | 681.48 | drawn blocks extracted |
| tt_rc_high | nominal | 0 | 626.08 | drawn blocks extracted |
| tt_rc_low | nominal | 0 | 616.18 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 0 | 687.55 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 0 | 598.28 | drawn blocks extracted |

## bias_start_zero

| Corner | Condition | bias_startup_from_zero (us), at most 10 | Netlist |
|---|---|---|---|
| tt | nominal | 0.81714 | drawn blocks extracted |
| ss_cold | nominal | 1.0133 | drawn blocks extracted |
| ff_hot | nominal | 0.66757 | drawn blocks extracted |
| ss_hot | nominal | 0.96829 | drawn blocks extracted |
| ff_hot_low_supply | nominal | 0.6558 | drawn blocks extracted |
| ff_cold | nominal | 0.65623 | drawn blocks extracted |
| tt_rc_high | nominal | 0.91787 | drawn blocks extracted |
| tt_rc_low | nominal | 0.68751 | drawn blocks extracted |
| ss_cold_rc_low | nominal | 0.79343 | drawn blocks extracted |
| ff_hot_rc_high | nominal | 0.92038 | drawn blocks extracted |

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
| cal_edge_charge | cal_edge | Output error at the strobe that the cal edge's charge alone leaves, input at the latch threshold |
| trim_reference_stability | trim_ref | Phase margin of the trim reference loop |
| trim_range_down | trim_dac | Trim range below the reset code, input-referred |
| trim_range_up | trim_dac | Trim range above the reset code, input-referred |
| trim_step | trim_dac | Largest trim step of the 127, input-referred |
| function_typical | calibrate | Offset after trim, nominal typical run |
| supply_current | calibrate | Supply current including the load current |
| recal_offset | recal | Offset after a re-calibration from the searched code + 2 |
| recal_settling | recal | Settling into 0.5 mV after a re-calibration, from the cal fall of its last decision |
| abort_recovery | recal_abort | Settling into 0.5 mV after an abort, from the edge that ends the first fall-back decision at its strobe |
| offset_drift | recal_drift | Offset drift with the code that the search finds at 27 C held, the larger slope to -40 and to 125 C |
| bias_startup_slow_ramp | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the supply reaching 1.62 V |
| bias_startup_slow_ramp_from_start | bias_start_slow | Bias start-up from a 1 ms supply ramp, counted from the start of the ramp |
| bias_startup_from_zero | bias_start_zero | Bias start-up from pbias at vdd, nbias and every other node at 0 V, with the supply up |
