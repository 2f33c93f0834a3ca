.subckt ninob_latch vdd vss inp inn clk q

* input isolation
* kickback charge is held on equal local capacitors behind 10 kohm, so it stays common mode and reaches vref filtered
xr1 inp gate_p vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm, 10 ns with the local capacitor
xr2 inn gate_n vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm, 10 ns with the local capacitor
xc1 gate_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, 50 times the input gate
xc2 gate_n vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, 50 times the input gate

* input pair and clocked tail
xm1 midp gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 um2 each, pair sigma near 5.5 mv
xm2 midn gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm3 tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide so the pair integrates fast

* regenerative pair, long for matching
xm4 outp outn midp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm5 outn outp midn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm6 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm7 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* precharge, minimum length
xm8 outp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm9 outn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm10 midp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm11 midn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output buffers
* the set-reset latch must not load outp and outn directly, because its state would then shift the threshold toward or away from the last decision.
* small equal inverters isolate it, then minimum logic devices drive it.
xm12 sense_p outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm13 sense_p outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm14 sense_n outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26
xm15 sense_n outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xm16 set_n sense_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm17 set_n sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm18 reset_n sense_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm19 reset_n sense_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nand set-reset latch
xm20 sr_q set_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm21 sr_q sr_qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm22 sr_q sr_qb stack_q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm23 stack_q set_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm24 sr_qb reset_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm25 sr_qb sr_q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm26 sr_qb sr_q stack_qb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm27 stack_qb reset_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output inverter onto the cmp route
xm28 q sr_qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm29 q sr_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends ninob_latch
