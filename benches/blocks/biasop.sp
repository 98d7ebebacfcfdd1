* zw_bias operating point with an ideal 10 uA into the pin
vdda vdda 0 {vdd}
ib vdda ibias 10u
xb vdda 0 ibias vcn vbp vcp zw_bias
.control
op
let isupply_ua = -i(vdda)*1e6
let vbn = v(ibias)
let vcn_v = v(vcn)
let vbp_v = v(vbp)
let vcp_v = v(vcp)
print vbn vcn_v vbp_v vcp_v isupply_ua
.endc
.end
