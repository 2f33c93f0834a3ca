.subckt ninob_amp vdd vss inp inm out ccout trim_up trim_down nbias
xq1 trim_down inp tail_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xq2 trim_up inm tail_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xq3 trim_down inp tail_b vss
+ sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xq4 trim_up inm tail_b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2
xtail_a tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
.ends ninob_amp
