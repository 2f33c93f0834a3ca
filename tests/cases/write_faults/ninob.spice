.subckt ninob vdd vss vref vout
xbias vdd vss pbias nbias ninob_bias
xamp vdd vss vref inm vout ccout trim_up trim_down nbias ninob_amp
.ends ninob
