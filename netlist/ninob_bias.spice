.subckt ninob_bias vdd vss pbias nbias

* beta multiplier core
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ nbias diode, 5 ua at the input quad density
* degenerated side, eight copies of xm1 so that gm(xm1) tracks 1/r_b
xm2a pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2b pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2c pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2d pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2e pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2f pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2g pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2h pbias nbias deg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* r_b is one segment of the same geometry as the twelve in ninob_dac r_d
xr1 deg vss vss sky130_fd_pr__res_high_po w=1 l=56.3
xm3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ pbias mirror, 5 ua
xm4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ pbias diode, 5 ua

* start-up
* the stack conducts only while pbias - nbias is near the full supply, as in the zero-current state
xm5a sense pbias stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5b stack1 pbias stack2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5c stack2 pbias stack3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5d stack3 pbias stack4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5e stack4 pbias stack5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5f stack5 pbias stack6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5g stack6 pbias stack7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm5h stack7 pbias nbias vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm6 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.6 ua, holds sense high once running
xm7 nbias sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ injects into nbias while sense is low, long for low leakage hot
* holds sense low through a fast supply ramp, which the weak stack alone cannot do when cold
xc1 sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends ninob_bias
