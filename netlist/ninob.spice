* ninob top: analog blocks and kit buffers for the controller's pins

.subckt ninob vdd vss vref vout clk rst_n done ck rstb cmp t0 t1 t2 t3 t4 t5 t6 cal strobe fin

* analog blocks
xbias vdd vss pbias nbias ninob_bias
xamp vdd vss vref inm vout ccout trim_up trim_down nbias ninob_amp
xdac vdd vss vref pbias nbias tb0 tb1 tb2 tb3 tb4 tb5 tb6 done trim_up trim_down ninob_dac
xswitch vdd vss calb vref vout inm ccout ninob_switch
xlatch vdd vss vout vref strobeb q ninob_latch

* clock, reset and decision towards the controller
xbufclk clk vss vss vdd vdd ck sky130_fd_sc_hd__buf_2
xbufrst rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
xbufcmp q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* controller outputs onto the blocks
xbuft0 t0 vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_2
xbuft1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_2
xbuft2 t2 vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_2
xbuft3 t3 vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_2
xbuft4 t4 vss vss vdd vdd tb4 sky130_fd_sc_hd__buf_2
xbuft5 t5 vss vss vdd vdd tb5 sky130_fd_sc_hd__buf_2
xbuft6 t6 vss vss vdd vdd tb6 sky130_fd_sc_hd__buf_2
xbufcal cal vss vss vdd vdd calb sky130_fd_sc_hd__buf_2
xbufstrobe strobe vss vss vdd vdd strobeb sky130_fd_sc_hd__buf_2
xbufdone fin vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_vout vout vss 60f
cw_vref vref vss 80f
cw_inm inm vss 15f
cw_up trim_up vss 20f
cw_down trim_down vss 20f
cw_nbias nbias vss 40f
cw_pbias pbias vss 25f
cw_cal calb vss 20f
cw_strobe strobeb vss 15f
.ends ninob
