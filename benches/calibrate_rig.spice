* supply, reference, clock and reset through 1 kohm
vsup vdd 0 pwl(0 0 2u {vdd})
vrefsource vrefs 0 pwl(0 0 2u 0.9)
rref vrefs vref 1k
vclk clks 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 4u 0 4.001u {vdd})
rrst rsts rst_n 1k

* receiver load
rload vout 0 20k
cload vout 0 5p

* search controller
* the deck drives didle, dload, dint3 to dint0 and dload6 to dload0 through bridgein
abridgein [ck rstb cmp] [dck drstb dcmp] bridgein
.model bridgein adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
acontroller [dck drstb dcmp didle dload dint3 dint2 dint1 dint0 dload6 dload5 dload4 dload3 dload2 dload1 dload0]
+ [dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dlimit dcal dstrobe dfin] controller
.model controller d_cosim(simulation="$ROOT/build/ninob_cal_cosim.so")
abridgeout [dt6 dt5 dt4 dt3 dt2 dt1 dt0 dcal dstrobe dfin] [t6 t5 t4 t3 t2 t1 t0 cal strobe fin] bridgeout
.model bridgeout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* reltol 2e-3 cut the run from 127 s to 87 s of one core at tt and moved no printed figure beyond its last digit
.options reltol=2e-3
