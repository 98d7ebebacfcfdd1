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
set v18 = 0

* Six trials, then the trimmed run (bit 0). Each trial starts settled at its code, and the comparator
* fires 0.5 us in; the bit stays while sense is below VMID.
set code = 0
foreach bit 32 16 8 4 2 1 0
  if $bit > 0
    let trial = $code + $bit
    set trial_code = "$&trial"
    alterparam code=$trial_code
    alterparam calv=1
    alterparam halfv=1
    alterparam clkon=1
  else
    alterparam code=$code
    alterparam calv=0
    alterparam halfv=0
    alterparam clkon=0
  end
  reset
  tran 10n 2u 0 10n
  if $bit > 0
    * A failed measure keeps its old value, so start from a value no decision can give.
    let decision = -1
    meas tran decision find v(comp) at=0.95u
    if decision < 0
      echo "error: no comparator decision for bit $bit"
      quit 1
    end
    let half_rail = v(vddl)[0]/2
    if decision < half_rail
      set code = $trial_code
    end
  else
    meas tran after avg i(vmeas) from=1.5u to=2u
  end

  * 1.8 V device stress: widest spread among the latch's nets at any instant
  let hi = v(vddl)
  let lo = 0*v(vddl)
  foreach net cmp_clk comp xdut.outp xdut.outm xdut.xlatch.ck xdut.xlatch.ckb xdut.xlatch.gp xdut.xlatch.gm xdut.xlatch.tail xdut.xlatch.di1 xdut.xlatch.di2 xdut.xlatch.a1 xdut.xlatch.a2 xdut.xlatch.b1 xdut.xlatch.b2 xdut.xlatch.q xdut.xlatch.qb
    let hi = (hi + v($net) + abs(hi - v($net)))/2
    let lo = (lo + v($net) - abs(lo - v($net)))/2
  end
  let spread = vecmax(hi - lo)
  if spread > $v18
    set v18 = "$&spread"
  end
end

let offset_before_na = $offset_before
let offset_after_na = abs(after)*1e9
let trim_code = $code
let max_v18_v = $v18
print offset_before_na offset_after_na trim_code max_v18_v
.endc
.end
