* zw_avgref: Iref in its four states at DC, and the vth0 sensitivity of each for the budget
* sens perturbs every model parameter and BSIM4 reports some as fatal, which voids a signoff run:
* make avgref-budget runs the deck that signoff writes with ngspice itself

.param chopv=0 dv=0

vdda vdda 0 {vdd}
ib vdda vbn 10u
xb vdda 0 vbn vcn vbp vcp zw_bias
vsum sum 0 {vdd/2}
vmid vmid 0 {vdd/2}

* controls at DC, VDDA levels
ven en 0 {vdd}
venb enb 0 0
vd d 0 {dv*vdd}
vdb db 0 {(1-dv)*vdd}
vch chop 0 {chopv*vdd}
vchb chopb 0 {(1-chopv)*vdd}

xr vdda 0 vbn vcn vbp vcp sum vmid en enb d db chop chopb zw_avgref

.control
set num_threads=1
* states: up chop low, down chop low, up chop high, down chop high
foreach state 00 01 10 11
  if $state = 00
    alterparam chopv = 0
    alterparam dv = 0
  end
  if $state = 01
    alterparam chopv = 0
    alterparam dv = 1
  end
  if $state = 10
    alterparam chopv = 1
    alterparam dv = 0
  end
  if $state = 11
    alterparam chopv = 1
    alterparam dv = 1
  end
  reset
  op
  let i_ua = i(vsum)*1e6
  echo "iref_$state""_ua = $&i_ua"
  set file = current_$state
  print i(vsum) > $file
  sens i(vsum)
  set file = sens_$state
  print all > $file
end
.endc
.end
