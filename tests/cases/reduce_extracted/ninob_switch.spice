* ninob_switch, extracted by Magic
.subckt ninob_switch vdd vss cal vref out inm ccout
X0 out cal ccout vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=1.16 ps=8.58 w=4 l=0.35
X1 ccout cal out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.35
X2 out cal ccout vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.58 w=4 l=0.35
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=118.32 ps=849.06 w=4 l=2
X4 ccout hold_late ccout vdd sky130_fd_pr__pfet_01v8_lvt ad=0.65 pd=5.08 as=0.65 ps=5.08 w=2.25 l=0.35
X5 out cal ccout vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X6 cal cal_slow vss sky130_fd_pr__res_high_po_0p35 l=50.03
X7 vss vss vss sky130_fd_pr__res_high_po w=1 l=56.3
X8 cal_slow vss
+ sky130_fd_pr__cap_mim_m3_1 l=16 w=16
C0 out ccout 1.9e-14
C1 inm vss 7.8e-16
.ends
