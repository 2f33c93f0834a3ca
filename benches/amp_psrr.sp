ninob_amp supply rejection of the unity-gain buffer over the trim code
vdd vdd 0 dc {vdd} ac 1

* reference through 1 kohm
vrefsource vrefs 0 dc 0.9
rref vrefs vref 1k

* trim bits, each a copy of vdd when set, so that a set bit carries the ripple as its kit buffer would
et0 t0 0 vdd 0 0
et1 t1 0 vdd 0 0
et2 t2 0 vdd 0 0
et3 t3 0 vdd 0 0
et4 t4 0 vdd 0 0
et5 t5 0 vdd 0 0
et6 t6 0 vdd 0 1

* bias, and the trim dac after done
xbias vdd 0 pbias nbias ninob_bias
xdac vdd 0 vref pbias nbias t0 t1 t2 t3 t4 t5 t6 vdd trim_up trim_down ninob_dac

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

* the reset code, both ends of the range, where the dac's current sits on one side, the code
* that a 20 mV shift on one input device trims to, and about 20 mV of trim
set worst_db = 1000
set worst_1k_db = 1000
set worst_1meg_db = 1000
set worst_code = -1
foreach code 0 64 91 117 127
  let level = floor($code / 1) % 2
  alter @et0[gain] = $&level
  let level = floor($code / 2) % 2
  alter @et1[gain] = $&level
  let level = floor($code / 4) % 2
  alter @et2[gain] = $&level
  let level = floor($code / 8) % 2
  alter @et3[gain] = $&level
  let level = floor($code / 16) % 2
  alter @et4[gain] = $&level
  let level = floor($code / 32) % 2
  alter @et5[gain] = $&level
  let level = floor($code / 64) % 2
  alter @et6[gain] = $&level

  ac dec 10 1k 100meg
  let rejection = -db(v(out))
  meas ac code_db find rejection at=100k
  meas ac code_1k_db find rejection at=1k
  meas ac code_1meg_db find rejection at=1meg
  echo "psrr_db_code$code = $&code_db"
  if code_db < $worst_db
    set worst_db = "$&code_db"
    set worst_code = $code
  end
  if code_1k_db < $worst_1k_db
    set worst_1k_db = "$&code_1k_db"
  end
  if code_1meg_db < $worst_1meg_db
    set worst_1meg_db = "$&code_1meg_db"
  end
end

* the worst over the codes
echo "psrr_db = $worst_db"
echo "psrr_worst_code = $worst_code"
echo "psrr_1k_db = $worst_1k_db"
echo "psrr_1meg_db = $worst_1meg_db"
.endc
.end
