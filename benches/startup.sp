* zarwatt start-up: offset before trim, the six-bit search on the comparator, offset after trim
.include fixture.sp
.control
* offset at the reset code, run mode
alterparam code=32
reset
tran 10n 2u 0 10n
meas tran before avg i(vmeas) from=1.5u to=2u
let offset = abs(before)*1e9
set offset_before = "$&offset"

* highest node voltage on the latch's terminals, VSS being the lowest
let top = vecmax(v(vddl))
set v18 = "$&top"

* search: trial bit on, comparator fires 0.5 us later, keep the bit while sense is below VMID
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial_code = "$&trial"
  alterparam code=$trial_code
  alterparam calv=1
  alterparam halfv=1
  alterparam clkon=1
  reset
  tran 10n 1u 0 10n
  meas tran decision find v(comp) at=0.95u
  let half_rail = v(vddl)[0]/2
  if decision < half_rail
    set code = $trial_code
  end
  let top = vecmax(v(xdut.outp))
  if vecmax(v(xdut.outm)) > top
    let top = vecmax(v(xdut.outm))
  end
  if top > $v18
    set v18 = "$&top"
  end
end

* trimmed, back in run mode
alterparam code=$code
alterparam calv=0
alterparam halfv=0
alterparam clkon=0
reset
tran 10n 2u 0 10n
meas tran after avg i(vmeas) from=1.5u to=2u
let offset_before_na = $offset_before
let offset_after_na = abs(after)*1e9
let trim_code = $code
let max_v18_v = $v18
print offset_before_na offset_after_na trim_code max_v18_v
.endc
.end
