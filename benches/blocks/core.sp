* input stage and core at the four full-scale points, ocore held at mid-rail
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
xi vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
iix 0 ix 10u
iiy 0 iy 10u
vo ocore 0 {vdd/2}
.control
op
print v(xc.xs1.sa) v(xc.xs1.xa.y) v(xc.xs1.xb.y) v(xc.xs1.xa.fg) i(vdda)
dc iix -10u 10u 10u iiy -10u 10u 10u
print i(vo)
.endc
.end
