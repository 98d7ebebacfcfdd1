* zw_avgref: Iref in its four states at DC and its window means, for mismatch samples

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
  let cur = i(vsum)
  set i$state = "$&cur"
end
* window means: gain against IBIAS (10 uA), offset; one chop state alone for comparison
let gain = ($i00 + $i10 - $i01 - $i11)/4
let gain_error_pct = 100*(gain/12.5e-6 - 1)
let offset_na = 1e9*($i00 + $i01 + $i10 + $i11)/4
let unchopped_offset_na = 1e9*($i00 + $i01)/2
let iref_ua = gain*1e6
echo "iref_ua = $&iref_ua"
echo "gain_error_pct = $&gain_error_pct"
echo "offset_na = $&offset_na"
echo "unchopped_offset_na = $&unchopped_offset_na"
.endc
.end
