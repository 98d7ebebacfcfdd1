* zw_bias from a power-up: supplies and the IBIAS reference ramped from 0 V in 2 us and in 50 us, no initial condition
.param tramp=2u
.include ../powerup_sources.sp
xb vdda 0 ibias vcn vbp vcp zw_bias

.control
save v(vdda) v(ibias) v(vcn) v(vbp) v(vcp) i(vmb) v(xb.su)
foreach ramp 2 50
  alterparam tramp = {$ramp}u
  reset
  tran 20n 80u
  let last = length(v(vdda)) - 1
  let vbn_end = v(ibias)[last]
  let vcn_end = v(vcn)[last]
  let vbp_end = v(vbp)[last]
  let vcp_end = v(vcp)[last]
  let su_end = v(xb.su)[last]
  let ibias_ua = i(vmb)[last]*1e6
  meas tran vcn_up when v(vcn)=0.9 rise=1
  let vcn_up_us = vcn_up*1e6
  echo ramp $ramp us
  print vbn_end vcn_end vbp_end vcp_end su_end ibias_ua vcn_up_us
end
.endc
.end
