* ninob_amp, extracted by Magic
.subckt ninob_amp vdd vss inp inm out ccout trim_up trim_down nbias
X0 trim_down inp tail_a vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X1 tail_a inp trim_down vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X2 trim_down inp tail_a vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=2
X3 trim_up inm tail_a vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=16 l=2
X4 trim_down inp tail_b vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=2
X5 tail_b inp trim_down vss
+ sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=2
X6 trim_up inm tail_b vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X7 tail_b inm trim_up vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X8 trim_up inm tail_b vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X9 tail_b inm trim_up vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=2
X10 tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=4 l=2
Cw0 inp tail_a 1.2e-15
Cw1 inm vss 2.5e-15
.ends
