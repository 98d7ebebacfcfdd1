* core alone with ideal injection: Iy to ocore at Ix = 10 uA
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
i1a 0 i1a dc 10u ac 1
i1b i1b 0 dc 10u ac 1
i2a 0 i2a dc 10u ac 1 180
i2b i2b 0 dc 10u ac 1 180
vo ocore 0 {vdd/2}
.control
ac dec 10 100k 100meg
let g = mag(i(vo))
let g0 = g[0]
meas ac f3db when g=g0*0.7071 fall=1
print g
.endc
.end
