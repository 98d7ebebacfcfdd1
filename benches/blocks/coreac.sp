* input stage and core: Iy to ocore at Ix = 10 uA
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
xi vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
iix 0 ix 10u
iiy 0 iy dc 0 ac 1
vo ocore 0 {vdd/2}
.control
ac dec 10 100k 100meg
let g = mag(i(vo))
let g0 = g[0]
meas ac f3db when g=g0*0.7071 fall=1
print g
.endc
.end
