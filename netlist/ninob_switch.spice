.subckt ninob_switch vdd vss cal vref out inm ccout

* cal inverter
xinv_n calb cal vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* feedback gate, closed while cal is low
xfeedback_n out calb inm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ near 1.2 kohm at 0.9 v, ss, 1.62 v, -40 c
xfeedback_p out cal inm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* reference gate, closed while cal is high
xreference_n vref cal inm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ same as the feedback gate
xreference_p vref calb inm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* miller gate, closed while cal is low
* when open it leaves ccout floating, so the miller capacitor adds nothing to the first-stage node
xmiller_n out calb ccout vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ under 500 ohm at 0.9 v, ss, 1.62 v, -40 c
xmiller_p out cal ccout vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 as=18.56 ad=18.56 ps=128.58 pd=128.58

* hold gate on the miller capacitor
* a small pfet keeps ccout on out for 13 to 28 ns after cal rises. until it opens, the second stage takes up
* the charge that the feedback, reference and miller gates leave on inm and ccout at the cal edge, so only the
* hold's own charge reaches the floating plate, and a pfet dummy of its own type takes that back.
xdelay_r cal cal_slow vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm
xdelay_c cal_slow vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xdelay1_n holdb cal_slow vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdelay1_p holdb cal_slow vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdelay2_n hold holdb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdelay2_p hold holdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdelay3_n hold_late hold vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdelay3_p hold_late hold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xhold out hold ccout vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 1.9 to 5.5 kohm over corners
* under half the hold's width, because the hold opens slowly enough to send a little more than half its channel to out
xhold_dummy ccout hold_late ccout vdd sky130_fd_pr__pfet_01v8_lvt w=2.25 l=0.35 as=0.653 ad=0.653 ps=5.08 pd=5.08

.ends ninob_switch
