* wire loads of the top level, as in netlist/ninob.spice
cw_vout out 0 60f
cw_vref vref 0 80f
cw_inm inm 0 15f
cw_up trim_up 0 20f
cw_down trim_down 0 20f
cw_nbias nbias 0 40f
cw_pbias pbias 0 25f
