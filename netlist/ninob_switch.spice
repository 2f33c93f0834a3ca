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

* charge dummy on ccout
* the miller nfet opens last and leaves its channel charge on the floating plate, which the
* capacitor carries onto the first-stage node and which shifted the decision by up to 0.17 lsb.
* a shorted nfet on ccout, driven one inverter later, takes that charge back.
xinv2_n calbb calb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinv2_p calbb calb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdummy ccout calbb ccout vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ a quarter of the miller nfet, nulls the kick at every corner

* estimated wire loads
cw_inm inm vss 10f
cw_out out vss 10f
cw_ccout ccout vss 10f
cw_calb calb vss 5f

.ends ninob_switch
