* stand-in for the kit's model file, with a numeric delvto
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ l=1 w=1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {0.005}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+ l=1 w=1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w}
+ delvto = {0.010}
.ends sky130_fd_pr__nfet_01v8_lvt
