ninob_amp supply rejection of the unity-gain buffer
vdd vdd 0 dc {vdd} ac 1

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* bias, and the trim dac at code 64
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias 0 0 0 0 0 0 vdd vdd trim_up trim_down ninob_dac

* buffer in normal mode
xamp vdd 0 vref inm out ccout trim_up trim_down nbias ninob_amp
xswitch vdd 0 0 vref out inm ccout ninob_switch

* receiver load
rload out 0 20k
cload out 0 5p

* wire loads of the top level
.include benches/top_wires.spice

.control
save v(out)
ac dec 10 1k 100meg
let rejection = -db(v(out))
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
echo "psrr_db = $&psrr_db"
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
.endc
.end
