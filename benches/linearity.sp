* zarwatt linearity: 11 x 11 DC grid over +-10 uA
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames

* trim as the start-up search would: the code that best nulls the offset read at zero input
op
let offset = i(vmeas)
let trimmed = 32 - floor(offset/40e-9 + 0.5)
if trimmed > 63
  let trimmed = 63
end
if trimmed < 0
  let trimmed = 0
end
set trimmed = "$&trimmed"
echo "trim_code = $trimmed"
alterparam code=$trimmed
reset
dc iix -10u 10u 2u iiy -10u 10u 2u
let ix = i(vmx)
let iy = i(vmy)
let iout = i(vmeas)
wrdata linearity.txt ix iy iout
.endc
.end
