* input stage and core: DC sensitivity of the offset at ocore to every device parameter
vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
xi vdda 0 vbn vcn vbp vcp ix iy i1a i1b i2a i2b zw_input
xc vdda 0 vbn vcn vbp vcp i1a i1b i2a i2b ocore zw_core
iix 0 ix 0
iiy 0 iy 0
vo ocore 0 {vdd/2}
.control
sens i(vo)
print all > sens.txt
.endc
.end
