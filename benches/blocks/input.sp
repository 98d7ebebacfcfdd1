* input stage alone into fixed injection voltages
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
xi vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
iix 0 ix 0
iiy 0 iy 0
v1a i1a 0 1.04
v1b i1b 0 1.04
v2a i2a 0 1.04
v2b i2b 0 1.04
.control
dc iix -10u 10u 10u iiy -10u 10u 10u
let a1=-i(v1a)
let b1=-i(v1b)
let a2=-i(v2a)
let b2=-i(v2b)
print a1 b1 a2 b2
.endc
.end
