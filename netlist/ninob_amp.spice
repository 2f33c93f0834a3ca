.subckt ninob_amp vdd vss inp inm out ccout trim_up trim_down nbias

* input quad, pair a and pair b, each input side holds one device of each pair
xq1 quad_up inp tail_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 as=2.9 ad=2.9 ps=22.32 pd=22.32 $ 10 ua at the bias diode density
xq2 quad_down inm tail_a vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 as=2.9 ad=2.9 ps=22.32 pd=22.32 $ 10 ua at the bias diode density
xq3 quad_up inp tail_b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 as=2.9 ad=2.9 ps=22.32 pd=22.32 $ 10 ua at the bias diode density
xq4 quad_down inm tail_b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 as=2.9 ad=2.9 ps=22.32 pd=22.32 $ 10 ua at the bias diode density

* tails, four 5 ua units per pair
xta1 tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xta2 tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xta3 tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xta4 tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtb1 tail_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtb2 tail_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtb3 tail_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtb4 tail_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* quad cascodes
* the quad alone gives only 38 db of first-stage gain, so its drains are cascoded
xcas_up trim_up cascode_bias quad_up vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 as=5.22 ad=5.22 ps=42.6 pd=42.6 $ short, weak inversion for a low vdsat
xcas_down trim_down cascode_bias quad_down vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 as=5.22 ad=5.22 ps=42.6 pd=42.6 $ short, weak inversion for a low vdsat

* cascode gate bias
* the gate sits one long-diode drop above the tails, which leaves the quad 0.16 v of vds at ss_cold and 0.26 v at tt
* each diode returns its current through a fifth tail unit, which leaves 20 ua in each pair
xdiode_a cascode_bias cascode_bias tail_a vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ strong inversion, vgs above the cascode's
xdiode_b cascode_bias cascode_bias tail_b vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ strong inversion, vgs above the cascode's
xta5 tail_a nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtb5 tail_b nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xref1 pmirror nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xref2 pmirror nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpmirror pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 as=5.8 ad=5.8 ps=40 pd=40 $ 10 ua, wide for a low vdsat
xpsource cascode_bias pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=29 l=2 nf=4 as=5.26 ad=5.26 ps=36.6 pd=36.6 $ narrowed to match the fifth tail units at their lower vds

* mirror load
* the output side's vsd is the driver's vsg, down to 0.33 v at fs and 125 c, so the load runs
* at a lower density than the driver to keep out of its knee there
xload_down trim_down trim_down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 as=13.05 ad=13.05 ps=98.3 pd=98.3 $ 160 um2 for offset
xload_up trim_up trim_down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 as=13.05 ad=13.05 ps=98.3 pd=98.3 $ 160 um2 for offset

* second stage
* the driver is narrow for a higher vsg, which is the load's vsd, and the sink carries more
* current to give gm2 back
xdrive out trim_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=176 l=0.85 nf=16 as=25.5 ad=25.5 ps=181 pd=181 $ gm2 near 2.7 ms at 300 ua
xsink sink_drain nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=408 l=2 nf=51 as=59.2 ad=59.2 ps=420 pd=420 $ 51 fingers of the bias diode, 255 ua
* the sink is cascoded because a bare sink leaves the total gain near 63 db at ff_hot
xsink_cascode out sink_bias sink_drain vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=10 as=17.4 ad=17.4 ps=123 pd=123 $ weak inversion, low vdsat
* a bias diode and a cascode-density diode in series hold the sink at the bias diode's own vds
xsink_stack_top sink_bias sink_bias sink_stack vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 5 ua at the cascode density
xsink_stack_bottom sink_stack sink_stack vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of the bias diode
xpsource_sink sink_bias pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=2 as=2.18 ad=2.18 ps=17 pd=17 $ 5 ua

* miller compensation, the gate in the switch network closes it onto out
xnull trim_up miller_top vss sky130_fd_pr__res_high_po w=1.41 l=6 $ 1.7 kohm, about 2 kohm with the miller gate
xmiller1 miller_top ccout sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ bottom plate on ccout
xmiller2 miller_top ccout sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ two halves of 3 pf

.ends ninob_amp
