* zw_core alone: output at Ix = Iy = 10 uA of equivalent injection, ocore held at mid-rail
* iout_ua is the current out of ocore into the ammeter
.include ../spice/zw_bias.spice
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core

* injection as the input stage gives it: +-(Ix+Iy) into squarer 1, +-(Ix-Iy) into squarer 2,
* each through a 10 MOhm source impedance
i1a 0 i1a 20u
r1a i1a 0 10meg
i1b 0 i1b -20u
r1b i1b 0 10meg
i2a 0 i2a 0
r2a i2a 0 10meg
i2b 0 i2b 0
r2b i2b 0 10meg
vo ocore 0 {vdd/2}

.control
op
let iout_ua = i(vo) * 1e6
echo "iout_ua = $&iout_ua"
.endc
.end
